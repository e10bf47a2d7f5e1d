// Start-up sequencer

module seq #(
  parameter logic ENABLE_RESET = 1'b0
) (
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
  output logic       relock,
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

  logic [2:0] next_state;
  logic [3:0] wait_count;
  logic [7:0] acquire_count;
  logic       from_presets;
  logic       next_presets;
  logic       next_search;
  logic       next_load;
  logic       next_duty;
  logic       preset_now;

  // A preset start leaves reset with the regulator on and the duty loop already tracking
  assign preset_now = state == START && preset_start;

  assign search_run = state == SEARCH;
  assign freq_run   = state == ACQUIRE || state == DUTY || state == READY;
  assign duty_run   = preset_now || (state == ACQUIRE && from_presets) || state == DUTY || state == READY;
  assign duty_track = preset_now || from_presets;

  // Every restart of acquisition clears frequency lock, its windows and the time-out
  assign relock = tick && (next_search || next_load);

  // Next state
  always_comb begin
    next_state   = state;
    next_presets = from_presets;
    next_search  = 1'b0;
    next_load    = 1'b0;
    next_duty    = 1'b0;

    if (restart && preset_start && state != START) begin
      // Start again from the presets
      next_state   = ACQUIRE;
      next_presets = 1'b1;
      next_load    = 1'b1;
      next_duty    = 1'b1;

    end else if (restart && state != START && state != REGULATOR) begin
      // Search again for the new rate; the regulator stays on
      next_state   = SEARCH;
      next_presets = 1'b0;
      next_search  = 1'b1;

    end else begin
      case (state)
        START:
          if (preset_start) begin
            next_state   = ACQUIRE;
            next_presets = 1'b1;
            next_load    = 1'b1;
          end else begin
            next_state = REGULATOR;
          end

        REGULATOR:
          if (wait_count == REGULATOR_STEPS - 4'd1) begin
            next_state  = SEARCH;
            next_search = 1'b1;
          end

        // A search restarted on this step may still report the last one as done
        SEARCH:
          if (band_done && !search_start) next_state = ACQUIRE;

        ACQUIRE:
          if (flock) begin
            next_state = DUTY;
          end else if (acquire_count == ACQUIRE_STEPS - 8'd1) begin
            next_state   = SEARCH;
            next_presets = 1'b0;
            next_search  = 1'b1;
          end

        DUTY, READY:
          if (!flock) begin
            next_state   = SEARCH;
            next_presets = 1'b0;
            next_search  = 1'b1;
          end else begin
            next_state = dlock ? READY : DUTY;
          end

        default:
          next_state = START;
      endcase
    end
  end

  // Registers, and the outputs that leave for the analog blocks
  always_ff @(posedge clk or negedge rst_n)
    if (!rst_n) begin
      state         <= START;
      wait_count    <= '0;
      acquire_count <= '0;
      from_presets  <= 1'b0;
      search_start  <= 1'b0;
      band_load     <= 1'b0;
      duty_start    <= 1'b0;
      cp_preset     <= 1'b0;
      ldo_en        <= ENABLE_RESET;
      ready         <= 1'b0;
    end else if (tick) begin
      state         <= next_state;
      wait_count    <= state == REGULATOR ? wait_count + 4'd1 : 4'd0;
      acquire_count <= state == ACQUIRE && !relock ? acquire_count + 8'd1 : 8'd0;
      from_presets  <= next_presets;
      search_start  <= next_search;
      band_load     <= next_load;
      duty_start    <= next_duty;
      cp_preset     <= next_state == REGULATOR || next_state == SEARCH;
      ldo_en        <= next_state != START;
      ready         <= next_state == READY;
    end
endmodule
