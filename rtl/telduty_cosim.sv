// Co-simulation top for ngspice's d_cosim
`timescale 1ps/1ps

// Icarus's bridge garbles ports wider than 32 bits, so the converter word comes in two halves.
// The register reset values are parameters, so a run starts from presets without bus cycles.
module telduty_cosim #(
  parameter int RATE         = 2,
  parameter int DUTY         = 32,
  parameter int PRESET_START = 0,
  parameter int BAND_PRESET  = 8,
  parameter int CODE_PRESET  = 32
) (
  input  logic [3:0]  control,
  input  logic [23:0] word_high,
  input  logic [23:0] word_low,
  output logic [23:0] outputs
);
  logic [1:0] power_on;
  logic       rst_n;
  logic       clk75, clr, sel, cp_preset, ldo_en, div_rst_n, flock, dlock, cal_fail, ready;
  logic [5:0] code;
  logic [3:0] band;
  logic [1:0] icp, div_sel;
  logic [7:0] reg_rdata;

  // Force one falling reset edge at 1 ps: the bridge may drive rst_n low before the flops
  // wait for it, and the reset synchroniser needs reference edges that come later
  initial begin
    power_on = 2'b01;
    #1 power_on = 2'b00;
    #1 power_on = 2'b10;
  end

  assign rst_n = power_on[1] ? control[2] : power_on[0];

  telduty_logic #(
    .RATE         (2'(RATE)),
    .DUTY         (6'(DUTY)),
    .PRESET_START (1'(PRESET_START)),
    .BAND_PRESET  (4'(BAND_PRESET)),
    .CODE_PRESET  (6'(CODE_PRESET))
  ) logic_core (
    .ref_clk   (control[3]),
    .rst_n     (rst_n),
    .wide      (control[1]),
    .fb        (control[0]),
    .word      ({word_high, word_low}),
    .reg_write (1'b0),
    .reg_addr  (3'd0),
    .reg_wdata (8'd0),
    .reg_rdata (reg_rdata),
    .clk75     (clk75),
    .clr       (clr),
    .sel       (sel),
    .code      (code),
    .band      (band),
    .icp       (icp),
    .div_sel   (div_sel),
    .cp_preset (cp_preset),
    .ldo_en    (ldo_en),
    .div_rst_n (div_rst_n),
    .flock     (flock),
    .dlock     (dlock),
    .cal_fail  (cal_fail),
    .ready     (ready)
  );

  assign outputs = {clk75, clr, sel, code, band, icp, div_sel, cp_preset, ldo_en, div_rst_n,
                    flock, dlock, cal_fail, ready};
endmodule
