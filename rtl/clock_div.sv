// Logic clock divider

module clock_div (
  input  logic ref_clk,
  input  logic rst_n,
  output logic clk75
);
  logic [1:0] phase;

  // Gray count 00 01 11 10, so each output is a flop and never glitches
  always_ff @(posedge ref_clk or negedge rst_n)
    if (!rst_n) phase <= 2'b00;
    else        phase <= {phase[0], ~phase[1]};

  assign clk75 = phase[1];
endmodule
