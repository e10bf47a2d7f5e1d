// Start-up sequencer

module seq (
  input  logic       clk,
  input  logic       rst_n,
  input  logic       tick,
  input  logic       restart,
  input  logic       preset_start,
  input  logic       band_done,
  input  logic       flock,
  input  logic       dlock,
  output logic [2:0] state,
  output logic       ldo_en,
  output logic       cp_preset,
  output logic       ready,
  output logic       search_run,
  output logic       search_start,
  output logic       band_load,
  output logic       freq_run,
  output logic       duty_run,
  output logic       duty_start,
  output logic       duty_track
);
  localparam logic [2:0] START     = 3'd0;
  localparam logic [2:0] REGULATOR = 3'd1;
  localparam logic [2:0] SEARCH    = 3'd2;
  localparam logic [2:0] ACQUIRE   = 3'd3;
  localparam logic [2:0] DUTY      = 3'd4;
  localparam logic [2:0] READY     = 3'd5;

  // Steps of the regulator wait (200 ns) and of acquisition before the search runs again (2 us)
  localparam logic [3:0] REGULATOR_STEPS = 4'd15;
  localparam logic [7:0] ACQUIRE_STEPS   = 8'd150;

  logic [3:0] wait_count;
  logic [7:0] acquire_count;
  logic       from_presets;
  logic       preset_now;

  // A preset start leaves reset with the regulator on and the duty loop already tracking
  assign preset_now = state == START && preset_start;

  assign ldo_en     = state != START || preset_start;
  assign cp_preset  = state == REGULATOR || state == SEARCH;
  assign ready      = state == READY;
  assign search_run = state == SEARCH;
  assign freq_run   = state == ACQUIRE || state == DUTY || state == READY;
  assign duty_run   = preset_now || (state == ACQUIRE && from_presets) || state == DUTY || state == READY;
  assign duty_track = preset_now || from_presets;

  always_ff @(posedge clk or negedge rst_n)
    if (!rst_n) begin
      state         <= START;
      wait_count    <= '0;
      acquire_count <= '0;
      from_presets <= 1'b0;
      search_start <= 1'b0;
      band_load    <= 1'b0;
      duty_start   <= 1'b0;
    end else if (tick) begin
      search_start  <= 1'b0;
      band_load     <= 1'b0;
      duty_start    <= 1'b0;
      acquire_count <= state == ACQUIRE ? acquire_count + 8'd1 : 8'd0;

      if (restart && preset_start && state != START) begin
        // Start again from the presets
        state        <= ACQUIRE;
        from_presets <= 1'b1;
        band_load    <= 1'b1;
        duty_start   <= 1'b1;

      end else if (restart && state != START && state != REGULATOR) begin
        // Search again for the new rate; the regulator stays on
        state        <= SEARCH;
        from_presets <= 1'b0;
        search_start <= 1'b1;

      end else begin
        case (state)
          START:
            if (preset_start) begin
              state        <= ACQUIRE;
              from_presets <= 1'b1;
              band_load    <= 1'b1;
            end else begin
              state      <= REGULATOR;
              wait_count <= '0;
            end

          REGULATOR:
            if (wait_count == REGULATOR_STEPS - 4'd1) begin
              state        <= SEARCH;
              search_start <= 1'b1;
            end else begin
              wait_count <= wait_count + 4'd1;
            end

          // A search restarted on this step may still report the last one as done
          SEARCH:
            if (band_done && !search_start) state <= ACQUIRE;

          ACQUIRE:
            if (flock) begin
              state <= DUTY;
            end else if (acquire_count == ACQUIRE_STEPS - 8'd1) begin
              state        <= SEARCH;
              from_presets <= 1'b0;
              search_start <= 1'b1;
            end

          DUTY, READY:
            if (!flock) begin
              state        <= SEARCH;
              from_presets <= 1'b0;
              search_start <= 1'b1;
            end else begin
              state <= dlock ? READY : DUTY;
            end

          default:
            state <= START;
        endcase
      end
    end
endmodule
