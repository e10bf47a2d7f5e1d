// telduty control logic

module telduty_logic (
  input  logic        ref_clk,
  input  logic        rst_n,
  input  logic        wide,
  input  logic [47:0] word,
  input  logic [5:0]  duty,
  input  logic [1:0]  rate,
  input  logic [3:0]  band_preset,
  input  logic [5:0]  code_preset,
  input  logic        fast_start,
  output logic        clk75,
  output logic        clr,
  output logic        sel,
  output logic [5:0]  code,
  output logic [3:0]  band,
  output logic [1:0]  icp,
  output logic [1:0]  div_sel,
  output logic        cp_preset,
  output logic        ldo_en,
  output logic        div_rst_n,
  output logic        flock,
  output logic        dlock,
  output logic        cal_fail
);
  logic wide_meta;
  logic wide_seen;
  logic duty_enable;
  logic update;
  logic longer;
  logic moved;
  logic moved_up;
  logic restart;

  clock_div divider (
    .ref_clk (ref_clk),
    .rst_n   (rst_n),
    .clk75   (clk75)
  );

  // Sample wide once a window, then toggle clr so the PFD starts the next one
  always_ff @(posedge clk75 or negedge rst_n) begin
    if (!rst_n) begin
      wide_meta <= 1'b1;
      wide_seen <= 1'b1;
      clr       <= 1'b0;
    end else begin
      wide_meta <= wide;
      wide_seen <= wide_meta;
      clr       <= ~clr;
    end
  end

  // Start the duty loop at frequency lock, or at once from presets
  always_ff @(posedge clk75 or negedge rst_n)
    if (!rst_n)     duty_enable <= 1'b0;
    else if (flock) duty_enable <= 1'b1;

  pwcl duty_loop (
    .clk         (clk75),
    .rst_n       (rst_n),
    .enable      (fast_start || duty_enable),
    .track_start (fast_start),
    .code_preset (code_preset),
    .duty        (duty),
    .word        (word),
    .hold        (dlock),
    .sel         (sel),
    .code        (code),
    .update      (update),
    .longer      (longer),
    .moved       (moved),
    .moved_up    (moved_up),
    .restart     (restart),
    .cal_fail    (cal_fail)
  );

  lock_det detector (
    .clk       (clk75),
    .rst_n     (rst_n),
    .wide_seen (wide_seen),
    .update    (update),
    .longer    (longer),
    .moved     (moved),
    .moved_up  (moved_up),
    .restart   (restart),
    .cal_fail  (cal_fail),
    .flock     (flock),
    .dlock     (dlock)
  );

  // Rate decode: N = 8, 10, 12; the charge pump runs at its nominal code at every rate
  always_comb begin
    case (rate)
      2'd0:    div_sel = 2'b00;
      2'd1:    div_sel = 2'b01;
      default: div_sel = 2'b10;
    endcase
  end

  // The regulator stays on: this logic has no power-down sequence
  assign icp       = 2'b01;
  assign band      = band_preset;
  assign cp_preset = 1'b0;
  assign ldo_en    = 1'b1;
  assign div_rst_n = rst_n;
endmodule
