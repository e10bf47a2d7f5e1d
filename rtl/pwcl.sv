// Pulsewidth control loop

module pwcl #(
  parameter logic [5:0] CODE_RESET = 6'd32
) (
  input  logic        clk,
  input  logic        rst_n,
  input  logic        tick,
  input  logic [1:0]  phase,
  input  logic        run,
  input  logic        start,
  input  logic        track_start,
  input  logic [5:0]  code_preset,
  input  logic [5:0]  duty,
  input  logic [47:0] word,
  input  logic        hold,
  output logic        sel,
  output logic [5:0]  code,
  output logic        active,
  output logic        restart,
  output logic        update,
  output logic        longer,
  output logic        moved,
  output logic        moved_up,
  output logic        reached,
  output logic        cal_fail
);
  typedef enum logic [1:0] {IDLE, SEARCH, TRACK} mode_t;

  mode_t       mode;
  logic [5:0]  high_count;
  logic [5:0]  low_count;
  logic [5:0]  count;
  logic [2:0]  sar_bit;
  logic [5:0]  duty_seen;
  logic [1:0]  push_run;
  logic        last_push;
  logic        off_by_count;
  logic        off_by_half;
  logic [11:0] push;
  logic [3:0]  end_run;
  logic [11:0] high_term;
  logic [11:0] low_term;
  logic        at_end;
  logic        begin_run;
  logic        new_duty;

  // Count the thermometer word
  always_comb begin
    count = '0;
    for (int i = 0; i < 48; i++) count = count + 6'(word[i]);
  end

  // Compare H*(64 - D) with L*D; a tie lengthens so the code always dithers
  assign high_term = 12'(high_count) * (12'd64 - 12'(duty));
  assign low_term  = 12'(low_count) * 12'(duty);
  assign longer    = high_term <= low_term;
  assign push      = longer ? low_term - high_term : high_term - low_term;
  assign at_end    = longer ? (code == 6'd63) : (code == 6'd0);

  // One count is 64 in these units. In hold a comparison pushes only when it is off by a count
  // or more, and at an end only a push of half a count or more counts toward cal_fail.
  assign off_by_count = push >= 12'd64;
  assign off_by_half  = push >= 12'd32;

  assign moved_up = last_push;
  assign active   = mode != IDLE;

  // Strobes of this step for the lock detector; only tracking comparisons count as updates
  assign begin_run = run && (mode == IDLE || start);
  assign new_duty  = run && mode != IDLE && duty != duty_seen;
  assign restart   = begin_run || new_duty;
  assign update    = run && mode == TRACK && !start && !new_duty;
  assign reached   = update && at_end && !off_by_half;

  // Both phases within each step: sel falls on the step and rises two reference cycles later.
  // Each word is taken one reference cycle before the sel edge that clears it.
  always_ff @(posedge clk or negedge rst_n)
    if (!rst_n) begin
      sel        <= 1'b1;
      high_count <= '0;
      low_count  <= '0;
    end else begin
      if (tick) sel <= !run;
      else if (phase == 2'b10 && mode != IDLE) sel <= 1'b1;
      if (phase == 2'b11) high_count <= count;
      if (phase == 2'b00) low_count  <= count;
    end

  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      mode       <= IDLE;
      code       <= CODE_RESET;
      sar_bit    <= 3'd5;
      duty_seen  <= 6'd32;
      push_run   <= '0;
      last_push  <= 1'b0;
      end_run    <= '0;
      moved      <= 1'b0;
      cal_fail   <= 1'b0;
    end else if (tick) begin
      moved <= 1'b0;

      if (!run) begin
        // Wait with the preset code; sel is high so the first window opens on an edge
        mode      <= IDLE;
        code      <= code_preset;
        duty_seen <= duty;
        push_run  <= '0;
        end_run   <= '0;
        cal_fail  <= 1'b0;

      end else if (restart) begin
        // Search from the middle, or track from the preset code
        if (begin_run && track_start) begin
          mode <= TRACK;
          code <= code_preset;
        end else begin
          mode <= SEARCH;
          code <= 6'd32;
        end
        duty_seen <= duty;
        sar_bit   <= 3'd5;
        push_run  <= '0;
        end_run   <= '0;
        cal_fail  <= 1'b0;

      end else begin
        if (mode == SEARCH) begin
          // Keep or drop the trial bit, then try the next one
          code[sar_bit] <= longer;
          if (sar_bit == 3'd0) mode <= TRACK;
          else begin
            code[sar_bit - 3'd1] <= 1'b1;
            sar_bit <= sar_bit - 3'd1;
          end

        end else begin
          // Count pushes of half a count or more past either end; less counts as reached
          if (at_end && off_by_half) begin
            if (end_run != 4'd15) end_run <= end_run + 4'd1;
            if (end_run >= 4'd7) cal_fail <= 1'b1;
          end else begin
            end_run  <= '0;
            cal_fail <= 1'b0;
          end

          if (!hold) begin
            push_run <= '0;
            if (!at_end) code <= longer ? code + 6'd1 : code - 6'd1;
          end else if (!off_by_count) begin
            push_run <= '0;
          end else begin
            // Held: move only after four pushes the same way
            last_push <= longer;
            if (push_run != 2'd0 && longer != last_push) push_run <= 2'd1;
            else push_run <= push_run + 2'd1;
            if (longer == last_push && push_run == 2'd3) begin
              push_run <= '0;
              if (!at_end) begin
                code  <= longer ? code + 6'd1 : code - 6'd1;
                moved <= 1'b1;
              end
            end
          end
        end
      end
    end
  end
endmodule
