// Phase-frequency detector, behavioural
`timescale 1ps/1fs

// A tri-state detector that acts only on its input edges, so the co-simulation never has to
// wake up on its own: UP and DN end at the later edge, without the reset pulse, and wide is
// set at that edge when the pulse was longer than WIDE_PS
module pfd_model #(
  parameter real WIDE_PS = 10.0
) (
  input  logic ref_clk,
  input  logic fb,
  input  logic clr,
  output logic up,
  output logic dn,
  output logic wide
);
  real started;

  initial begin
    up = 1'b0;
    dn = 1'b0;
    wide = 1'b0;
    started = 0.0;
  end

  always @(posedge ref_clk) begin
    if (dn) begin
      dn = 1'b0;
      if ($realtime - started > WIDE_PS) wide = 1'b1;
    end else if (!up) begin
      up = 1'b1;
      started = $realtime;
    end
  end

  always @(posedge fb) begin
    if (up) begin
      up = 1'b0;
      if ($realtime - started > WIDE_PS) wide = 1'b1;
    end else if (!dn) begin
      dn = 1'b1;
      started = $realtime;
    end
  end

  // Clear the flag on each clr edge
  always @(clr) wide = 1'b0;
endmodule
