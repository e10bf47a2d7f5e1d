// Frequency and duty lock detectors

module lock_det (
  input  logic       clk,
  input  logic       rst_n,
  input  logic       tick,
  input  logic       freq_run,
  input  logic       relock,
  input  logic       wide_seen,
  input  logic       window_done,
  input  logic [7:0] window_count,
  input  logic       duty_clear,
  input  logic       update,
  input  logic       longer,
  input  logic       reached,
  input  logic       moved,
  input  logic       moved_up,
  output logic       flock,
  output logic       dlock
);
  logic [2:0] clear_run;
  logic [4:0] wide_run;
  logic       first_window;
  logic [1:0] strict_windows;
  logic       count_miss;
  logic [7:0] count_error;
  logic       judged;
  logic       gain;
  logic       lose_by_wide;
  logic       lose_by_count;
  logic [2:0] reversals;
  logic       held_run;
  logic       last_lengthen;
  logic       have_last;

  // Frequency lock after 4 clear windows (16 reference cycles), loss after 16 set windows
  assign gain         = !wide_seen && clear_run == 3'd3;
  assign lose_by_wide = wide_seen && wide_run == 5'd15;

  // Loss by count: the window in flight at lock is not judged, the next two must count
  // exactly 32, and after that an error of 2 in two windows running loses lock
  assign count_error   = window_count > 8'd32 ? window_count - 8'd32 : 8'd32 - window_count;
  assign judged        = flock && window_done && !first_window;
  assign lose_by_count = judged && (strict_windows != 2'd0 ? count_error != 8'd0
                                                           : count_error >= 8'd2 && count_miss);

  always_ff @(posedge clk or negedge rst_n)
    if (!rst_n) begin
      clear_run      <= '0;
      wide_run       <= '0;
      flock          <= 1'b0;
      first_window   <= 1'b1;
      strict_windows <= 2'd2;
      count_miss     <= 1'b0;
    end else if (tick) begin
      if (!freq_run || relock) begin
        clear_run <= '0;
        wide_run  <= '0;
        flock     <= 1'b0;
      end else begin
        if (wide_seen) begin
          clear_run <= '0;
          if (wide_run != 5'd16) wide_run <= wide_run + 5'd1;
        end else begin
          wide_run <= '0;
          if (clear_run != 3'd4) clear_run <= clear_run + 3'd1;
        end
        flock <= flock ? !(lose_by_wide || lose_by_count) : gain;
      end

      if (!flock) begin
        first_window   <= 1'b1;
        strict_windows <= 2'd2;
        count_miss     <= 1'b0;
      end else if (window_done) begin
        if (first_window)                first_window   <= 1'b0;
        else if (strict_windows != 2'd0) strict_windows <= strict_windows - 2'd1;
        else                             count_miss     <= count_error >= 8'd2;
      end
    end

  // Duty lock after 4 reversals in tracking, or at an end of the code on a push under half a
  // count; lost on a new code, a calibration failure or a drift
  always_ff @(posedge clk or negedge rst_n)
    if (!rst_n) begin
      reversals     <= '0;
      held_run      <= 1'b0;
      last_lengthen <= 1'b0;
      have_last     <= 1'b0;
      dlock         <= 1'b0;
    end else if (tick) begin
      if (duty_clear) begin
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
        if (reached) dlock <= 1'b1;
        if (have_last && longer != last_lengthen) begin
          if (reversals == 3'd3) dlock <= 1'b1;
          reversals <= reversals + 3'd1;
        end
      end
    end
endmodule
