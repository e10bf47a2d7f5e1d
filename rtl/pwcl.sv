// Pulsewidth control loop

module pwcl #(
  parameter logic [5:0] CODE_RESET = 6'd32
) (
  input  logic        clk,
  input  logic        rst_n,
  input  logic        tick,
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
  output logic        cal_fail
);
  typedef enum logic [1:0] {IDLE, SEARCH, TRACK} mode_t;

  mode_t       mode;
  logic        low_phase;
  logic [5:0]  high_count;
  logic [5:0]  count;
  logic [2:0]  sar_bit;
  logic [5:0]  duty_seen;
  logic [1:0]  push_run;
  logic        last_push;
  logic        off_by_count;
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
  assign low_term  = 12'(count) * 12'(duty);
  assign longer    = high_term <= low_term;
  assign at_end    = longer ? (code == 6'd63) : (code == 6'd0);

  // In hold a comparison pushes only when it is off by a count or more, so the code stays still
  assign off_by_count = (high_term >= low_term + 12'd64) || (low_term >= high_term + 12'd64);

  assign moved_up = last_push;
  assign active   = mode != IDLE;

  // Strobes of this step for the lock detector; only tracking comparisons count as updates
  assign begin_run = run && (mode == IDLE || start);
  assign new_duty  = run && mode != IDLE && duty != duty_seen;
  assign restart   = begin_run || new_duty;
  assign update    = run && mode == TRACK && !start && !new_duty && low_phase;

  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      mode       <= IDLE;
      low_phase  <= 1'b0;
      sel        <= 1'b1;
      code       <= CODE_RESET;
      high_count <= '0;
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
        sel       <= 1'b1;
        low_phase <= 1'b0;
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
        sel       <= 1'b0;
        low_phase <= 1'b0;
        push_run  <= '0;
        end_run   <= '0;
        cal_fail  <= 1'b0;

      end else if (!low_phase) begin
        // Read the high phase, then time the low phase
        high_count <= count;
        sel        <= 1'b1;
        low_phase  <= 1'b1;

      end else begin
        sel       <= 1'b0;
        low_phase <= 1'b0;

        if (mode == SEARCH) begin
          // Keep or drop the trial bit, then try the next one
          code[sar_bit] <= longer;
          if (sar_bit == 3'd0) mode <= TRACK;
          else begin
            code[sar_bit - 3'd1] <= 1'b1;
            sar_bit <= sar_bit - 3'd1;
          end

        end else begin
          // Count pushes past either end
          if (at_end && (!hold || off_by_count)) begin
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
