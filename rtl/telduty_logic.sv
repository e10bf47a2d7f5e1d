// telduty control logic

module telduty_logic #(
  parameter logic [1:0] RATE         = 2'd2,
  parameter logic [5:0] DUTY         = 6'd32,
  parameter logic       PRESET_START = 1'b0,
  parameter logic [3:0] BAND_PRESET  = 4'd8,
  parameter logic [5:0] CODE_PRESET  = 6'd32
) (
  input  logic        ref_clk,
  input  logic        rst_n,
  input  logic        wide,
  input  logic        fb,
  input  logic [47:0] word,
  input  logic        reg_write,
  input  logic [2:0]  reg_addr,
  input  logic [7:0]  reg_wdata,
  output logic [7:0]  reg_rdata,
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
  output logic        cal_fail,
  output logic        ready
);
  logic       ref_rst_n;
  logic       step_clk;
  logic       tick;
  logic       stepped;
  logic [1:0] phase;
  logic [1:0] ratio;
  logic       wide_meta;
  logic       wide_seen;
  logic [5:0] duty;
  logic       preset_start;
  logic [3:0] band_preset;
  logic [5:0] code_preset;
  logic       restart;
  logic [2:0] state;
  logic       search_run;
  logic       search_start;
  logic       band_load;
  logic       band_done;
  logic       freq_run;
  logic       relock;
  logic       duty_run;
  logic       duty_start;
  logic       duty_track;
  logic       window_restart;
  logic       window_done;
  logic [7:0] window_count;
  logic       duty_active;
  logic       duty_restart;
  logic       update;
  logic       longer;
  logic       reached;
  logic       moved;
  logic       moved_up;

  // Release reset on the reference clock, which runs in reset
  reset_sync reset_release (
    .clk        (ref_clk),
    .rst_n      (rst_n),
    .rst_sync_n (ref_rst_n)
  );

  // Step the control logic on the falling reference edge, half a period from every fb edge in
  // lock and from every register write
  assign step_clk = ~ref_clk;

  clock_div divider (
    .clk     (step_clk),
    .rst_n   (ref_rst_n),
    .clk75   (clk75),
    .tick    (tick),
    .stepped (stepped),
    .phase   (phase)
  );

  // Toggle clr once a window, halfway between rising reference edges
  always_ff @(posedge step_clk or negedge ref_rst_n)
    if (!ref_rst_n) clr <= 1'b0;
    else if (tick)  clr <= ~clr;

  // Sample wide as its window closes, then resolve it for a whole step. A restart of
  // acquisition fills both flops as flagged, so that every clear window it counts is later.
  always_ff @(posedge step_clk or negedge ref_rst_n)
    if (!ref_rst_n) begin
      wide_meta <= 1'b1;
      wide_seen <= 1'b1;
    end else if (relock) begin
      wide_meta <= 1'b1;
      wide_seen <= 1'b1;
    end else if (tick) begin
      wide_meta <= wide;
      wide_seen <= wide_meta;
    end

  regs #(
    .RATE         (RATE),
    .DUTY         (DUTY),
    .PRESET_START (PRESET_START),
    .BAND_PRESET  (BAND_PRESET),
    .CODE_PRESET  (CODE_PRESET)
  ) registers (
    .clk          (ref_clk),
    .rst_n        (ref_rst_n),
    .write        (reg_write),
    .addr         (reg_addr),
    .wdata        (reg_wdata),
    .rdata        (reg_rdata),
    .stepped      (stepped),
    .status       ({state, ready, cal_fail, dlock, flock}),
    .band         (band),
    .code         (code),
    .ratio        (ratio),
    .duty         (duty),
    .preset_start (preset_start),
    .band_preset  (band_preset),
    .code_preset  (code_preset),
    .restart      (restart)
  );

  // Apply a new ratio at the step that takes the restart, with the lock flags cleared on it
  always_ff @(posedge step_clk or negedge ref_rst_n)
    if (!ref_rst_n)          div_sel <= RATE == 2'd0 ? 2'b00 : RATE == 2'd1 ? 2'b01 : 2'b10;
    else if (tick && restart) div_sel <= ratio;

  seq #(
    .ENABLE_RESET (PRESET_START)
  ) sequencer (
    .clk          (step_clk),
    .rst_n        (ref_rst_n),
    .tick         (tick),
    .restart      (restart),
    .preset_start (preset_start),
    .band_done    (band_done),
    .flock        (flock),
    .dlock        (dlock),
    .state        (state),
    .ldo_en       (ldo_en),
    .cp_preset    (cp_preset),
    .ready        (ready),
    .search_run   (search_run),
    .search_start (search_start),
    .band_load    (band_load),
    .freq_run     (freq_run),
    .relock       (relock),
    .duty_run     (duty_run),
    .duty_start   (duty_start),
    .duty_track   (duty_track)
  );

  fb_count counter (
    .fb      (fb),
    .clk     (step_clk),
    .rst_n   (ref_rst_n),
    .tick    (tick),
    .restart (window_restart),
    .done    (window_done),
    .count   (window_count)
  );

  band_search #(
    .BAND_RESET (BAND_PRESET)
  ) search (
    .clk            (step_clk),
    .rst_n          (ref_rst_n),
    .tick           (tick),
    .run            (search_run),
    .start          (search_start),
    .load_preset    (band_load),
    .band_preset    (band_preset),
    .window_done    (window_done),
    .window_count   (window_count),
    .band           (band),
    .window_restart (window_restart),
    .done           (band_done)
  );

  pwcl #(
    .CODE_RESET (CODE_PRESET)
  ) duty_loop (
    .clk         (step_clk),
    .rst_n       (ref_rst_n),
    .tick        (tick),
    .phase       (phase),
    .run         (duty_run),
    .start       (duty_start),
    .track_start (duty_track),
    .code_preset (code_preset),
    .duty        (duty),
    .word        (word),
    .hold        (dlock),
    .sel         (sel),
    .code        (code),
    .active      (duty_active),
    .restart     (duty_restart),
    .update      (update),
    .longer      (longer),
    .moved       (moved),
    .moved_up    (moved_up),
    .reached     (reached),
    .cal_fail    (cal_fail)
  );

  lock_det detector (
    .clk          (step_clk),
    .rst_n        (ref_rst_n),
    .tick         (tick),
    .freq_run     (freq_run),
    .relock       (relock),
    .wide_seen    (wide_seen),
    .window_done  (window_done),
    .window_count (window_count),
    .duty_clear   (duty_restart || cal_fail || !duty_active),
    .update       (update),
    .longer       (longer),
    .reached      (reached),
    .moved        (moved),
    .moved_up     (moved_up),
    .flock        (flock),
    .dlock        (dlock)
  );

  // No logic on these two: the pump runs at its nominal code at every rate, and the divider's
  // reset is the reset pin itself, so fb runs as soon as the ring does
  assign icp       = 2'b01;
  assign div_rst_n = rst_n;
endmodule
