// Behavioural loop around the control logic
`timescale 1ps/1fs

module telduty_model #(
  parameter real WIDE_PS = 10.0,
  parameter real PHASE_OFFSET_PS = 0.0,
  parameter real PHASE_JITTER_PS = 0.0,
  parameter integer PHASE_SEED = 1,
  parameter real CELL_PS = 6.4,
  parameter real MOD_STEP_PS = 1.54,
  parameter real OFFSET_PS = 0.0,
  parameter integer RATE = 2,
  parameter integer DUTY = 32,
  parameter integer PRESET_START = 0,
  parameter integer BAND_PRESET = 8,
  parameter integer CODE_PRESET = 32
) (
  input  logic [2:0]  inputs,
  output logic [21:0] outputs
);
  logic        ref_clk, rst_n, fb, up, dn, wide;
  logic        clk75, clr, sel, cp_preset, ldo_en, div_rst_n, flock, dlock, cal_fail, ready;
  logic [47:0] word;
  logic [5:0]  code;
  logic [3:0]  band;
  logic [1:0]  icp, div_sel;
  logic [7:0]  reg_rdata;

  assign {ref_clk, rst_n, fb} = inputs;

  pfd_model #(.WIDE_PS(WIDE_PS), .OFFSET_PS(PHASE_OFFSET_PS), .JITTER_PS(PHASE_JITTER_PS),
              .SEED(PHASE_SEED)) detector (
    .ref_clk(ref_clk), .fb(fb), .clr(clr), .up(up), .dn(dn), .wide(wide));

  duty_model #(.CELL_PS(CELL_PS), .STEP_PS(MOD_STEP_PS), .OFFSET_PS(OFFSET_PS)) duty_path (
    .fb(fb), .div_sel(div_sel), .code(code), .sel(sel), .word(word));

  telduty_logic #(
    .RATE         (2'(RATE)),
    .DUTY         (6'(DUTY)),
    .PRESET_START (1'(PRESET_START)),
    .BAND_PRESET  (4'(BAND_PRESET)),
    .CODE_PRESET  (6'(CODE_PRESET))
  ) logic_core (
    .ref_clk   (ref_clk),
    .rst_n     (rst_n),
    .wide      (wide),
    .fb        (fb),
    .word      (word),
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

  assign outputs = {up, dn, band, div_sel, cp_preset, ldo_en, flock, dlock, cal_fail,
                    code, clk75, wide, sel};
endmodule
