// Frequency and duty lock detectors

module lock_det (
  input  logic clk,
  input  logic rst_n,
  input  logic wide_seen,
  input  logic update,
  input  logic longer,
  input  logic moved,
  input  logic moved_up,
  input  logic restart,
  input  logic cal_fail,
  output logic flock,
  output logic dlock
);
  logic [2:0] clear_run;
  logic [4:0] wide_run;
  logic [2:0] reversals;
  logic       held_run;
  logic       last_lengthen;
  logic       have_last;

  // Frequency lock after 4 clear windows (16 reference cycles); loss after 16 set windows
  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      clear_run <= '0;
      wide_run  <= '0;
      flock     <= 1'b0;
    end else if (wide_seen) begin
      clear_run <= '0;
      if (wide_run != 5'd16) wide_run <= wide_run + 5'd1;
      if (wide_run == 5'd15) flock <= 1'b0;
    end else begin
      wide_run <= '0;
      if (clear_run != 3'd4) clear_run <= clear_run + 3'd1;
      if (clear_run == 3'd3) flock <= 1'b1;
    end
  end

  // Duty lock after 4 reversals; lost on a new code, a calibration failure or a drift
  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      reversals     <= '0;
      held_run      <= 1'b0;
      last_lengthen <= 1'b0;
      have_last     <= 1'b0;
      dlock         <= 1'b0;
    end else if (restart || cal_fail) begin
      reversals <= '0;
      held_run  <= 1'b0;
      have_last <= 1'b0;
      dlock     <= 1'b0;
    end else if (moved) begin
      // Two held moves the same way mean the duty is leaving the code
      last_lengthen <= moved_up;
      held_run      <= 1'b1;
      if (held_run && moved_up == last_lengthen) begin
        dlock     <= 1'b0;
        reversals <= '0;
        held_run  <= 1'b0;
        have_last <= 1'b0;
      end
    end else if (update && !dlock) begin
      last_lengthen <= longer;
      have_last     <= 1'b1;
      held_run      <= 1'b0;
      if (have_last && longer != last_lengthen) begin
        if (reversals == 3'd3) dlock <= 1'b1;
        reversals <= reversals + 3'd1;
      end
    end
  end
endmodule
