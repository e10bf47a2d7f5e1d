// Logic clock divider

module clock_div (
  input  logic       clk,
  input  logic       rst_n,
  output logic       clk75,
  output logic       tick,
  output logic       stepped,
  output logic [1:0] phase
);
  // Gray count 01 11 10 00, so each output is a flop and never glitches. The count leaves
  // reset at 01, so clk75 rises on the first edge after release.
  always_ff @(posedge clk or negedge rst_n)
    if (!rst_n) phase <= 2'b01;
    else        phase <= {phase[0], ~phase[1]};

  assign clk75   = phase[1];
  assign tick    = phase == 2'b01;
  assign stepped = phase == 2'b11;
endmodule
