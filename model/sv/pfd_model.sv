// Phase-frequency detector, behavioural
`timescale 1ps/1fs

// A tri-state detector that acts only on its input edges, so the co-simulation never has to
// wake up on its own: UP and DN end at the later edge, without the reset pulse, and wide is
// set at that edge when the pulse was longer than WIDE_PS.
//
// OFFSET_PS and JITTER_PS add the in-lock errors of the circuit to what wide judges, never to
// UP and DN: the circuit's pump balances its own static offset, and its jitter is already the
// closed loop's output. The per-cycle error is drawn from a fixed seed.
module pfd_model #(
  parameter real    WIDE_PS   = 10.0,
  parameter real    OFFSET_PS = 0.0,
  parameter real    JITTER_PS = 0.0,
  parameter integer SEED      = 1
) (
  input  logic ref_clk,
  input  logic fb,
  input  logic clr,
  output logic up,
  output logic dn,
  output logic wide
);
  real started;
  integer seed, jitter_fs;

  initial begin
    up = 1'b0;
    dn = 1'b0;
    wide = 1'b0;
    started = 0.0;
    seed = SEED;
    jitter_fs = $rtoi(JITTER_PS * 1000.0 + 0.5);
  end

  // Judge one pulse, positive when fb lags the reference
  task judge(input real lag);
    real error;
    begin
      error = lag + OFFSET_PS;
      if (jitter_fs > 0) error = error + 1.0e-3 * $dist_normal(seed, 0, jitter_fs);
      if (error > WIDE_PS || error < -WIDE_PS) wide = 1'b1;
    end
  endtask

  always @(posedge ref_clk) begin
    if (dn) begin
      dn = 1'b0;
      judge(started - $realtime);
    end else if (!up) begin
      up = 1'b1;
      started = $realtime;
    end
  end

  always @(posedge fb) begin
    if (up) begin
      up = 1'b0;
      judge($realtime - started);
    end else if (!dn) begin
      dn = 1'b1;
      started = $realtime;
    end
  end

  // Clear the flag on each clr edge
  always @(clr) wide = 1'b0;
endmodule
