// Co-simulation wrapper for ngspice's d_cosim
`timescale 1ps/1ps

// Icarus's bridge garbles ports wider than 32 bits, so the converter word comes in two halves
module telduty_cosim (
  input  logic [2:0]  control,
  input  logic [23:0] word_high,
  input  logic [23:0] word_low,
  output logic [22:0] outputs
);
  logic [5:0] duty;
  logic [1:0] rate;
  logic [3:0] band_preset;
  logic [5:0] code_preset;
  logic       fast_start;
  logic       clk75, clr, sel, cp_preset, ldo_en, div_rst_n, flock, dlock, cal_fail;
  logic [5:0] code;
  logic [3:0] band;
  logic [1:0] icp, div_sel;
  logic       power_on;

  // Power-on reset: an edge at time zero, so the flops reset although rst_n starts low
  initial begin
    power_on = 1'b0;
    #1 power_on = 1'b1;
  end

  // Take the register presets from the command line
  initial begin
    int value;
    duty = 6'd32;
    rate = 2'd2;
    band_preset = 4'd8;
    code_preset = 6'd32;
    fast_start = 1'b0;
    if ($value$plusargs("duty=%d", value)) duty = 6'(value);
    if ($value$plusargs("rate=%d", value)) rate = 2'(value);
    if ($value$plusargs("band=%d", value)) band_preset = 4'(value);
    if ($value$plusargs("code=%d", value)) code_preset = 6'(value);
    if ($value$plusargs("fast_start=%d", value)) fast_start = value != 0;
  end

  telduty_logic logic_core (
    .ref_clk     (control[2]),
    .rst_n       (control[1] && power_on),
    .wide        (control[0]),
    .word        ({word_high, word_low}),
    .duty        (duty),
    .rate        (rate),
    .band_preset (band_preset),
    .code_preset (code_preset),
    .fast_start  (fast_start),
    .clk75       (clk75),
    .clr         (clr),
    .sel         (sel),
    .code        (code),
    .band        (band),
    .icp         (icp),
    .div_sel     (div_sel),
    .cp_preset   (cp_preset),
    .ldo_en      (ldo_en),
    .div_rst_n   (div_rst_n),
    .flock       (flock),
    .dlock       (dlock),
    .cal_fail    (cal_fail)
  );

  assign outputs = {clk75, clr, sel, code, band, icp, div_sel, cp_preset, ldo_en, div_rst_n,
                    flock, dlock, cal_fail};
endmodule
