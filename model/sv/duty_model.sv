// Modulator and converter, behavioural
`timescale 1ps/1fs

// The word is a function of sel and the code alone, so it follows them at once: the logic reads
// it on the clk75 edge that also moves sel, before sel moves
module duty_model #(
  parameter real CELL_PS = 6.4,
  parameter real STEP_PS = 1.54,
  parameter real OFFSET_PS = 0.0
) (
  input  logic        fb,
  input  logic [1:0]  div_sel,
  input  logic [5:0]  code,
  input  logic        sel,
  output logic [47:0] word
);
  real fb_last, fb_period, period, high;
  integer count;

  initial begin
    fb_last = 0.0;
    fb_period = 0.0;
  end

  // Output period from the last fb period and the divider ratio
  always @(posedge fb) begin
    fb_period = $realtime - fb_last;
    fb_last = $realtime;
  end

  always @* begin
    period = fb_period / (div_sel == 2'b00 ? 8.0 : div_sel == 2'b01 ? 10.0 : 12.0);
    high = period / 2.0 + OFFSET_PS + STEP_PS * ($itor(code) - 32.0);
    count = $rtoi((sel ? period - high : high) / CELL_PS);
    if (count < 0) count = 0;
    if (count > 48) count = 48;
    word = count == 0 ? '0 : ({48{1'b1}} >> (48 - count));
  end
endmodule
