// Generic gate cells for the logic's gate-level run
`timescale 1ps/100fs

// Combinational cells switch at once, so a glitch of the flops' outputs reaches the ports

module \$_BUF_ (input A, output Y);
  assign Y = A;
endmodule

module \$_NOT_ (input A, output Y);
  assign Y = ~A;
endmodule

module \$_AND_ (input A, B, output Y);
  assign Y = A & B;
endmodule

module \$_NAND_ (input A, B, output Y);
  assign Y = ~(A & B);
endmodule

module \$_OR_ (input A, B, output Y);
  assign Y = A | B;
endmodule

module \$_NOR_ (input A, B, output Y);
  assign Y = ~(A | B);
endmodule

module \$_XOR_ (input A, B, output Y);
  assign Y = A ^ B;
endmodule

module \$_XNOR_ (input A, B, output Y);
  assign Y = ~(A ^ B);
endmodule

module \$_ANDNOT_ (input A, B, output Y);
  assign Y = A & ~B;
endmodule

module \$_ORNOT_ (input A, B, output Y);
  assign Y = A | ~B;
endmodule

module \$_MUX_ (input A, B, S, output Y);
  assign Y = S ? B : A;
endmodule

module \$_NMUX_ (input A, B, S, output Y);
  assign Y = ~(S ? B : A);
endmodule

module \$_AOI3_ (input A, B, C, output Y);
  assign Y = ~((A & B) | C);
endmodule

module \$_OAI3_ (input A, B, C, output Y);
  assign Y = ~((A | B) & C);
endmodule

module \$_AOI4_ (input A, B, C, D, output Y);
  assign Y = ~((A & B) | (C & D));
endmodule

module \$_OAI4_ (input A, B, C, D, output Y);
  assign Y = ~((A | B) & (C | D));
endmodule

// Flops: the output rises 30 ps and falls 10 ps after the clock, so bits that change together
// cross at different times, as a decode of them would see on silicon

module \$_DFF_N_ (input D, C, output Q);
  reg q;
  assign #(30, 10) Q = q;
  always @(negedge C) q <= D;
endmodule

module \$_DFFE_NN_ (input D, C, E, output Q);
  reg q;
  assign #(30, 10) Q = q;
  always @(negedge C) if (!E) q <= D;
endmodule

module \$_DFFE_NP_ (input D, C, E, output Q);
  reg q;
  assign #(30, 10) Q = q;
  always @(negedge C) if (E) q <= D;
endmodule

module \$_DFF_NN0_ (input D, C, R, output Q);
  reg q;
  assign #(30, 10) Q = q;
  always @(negedge C or negedge R) if (!R) q <= 1'b0; else q <= D;
endmodule

module \$_DFFE_NN0N_ (input D, C, R, E, output Q);
  reg q;
  assign #(30, 10) Q = q;
  always @(negedge C or negedge R) if (!R) q <= 1'b0; else if (!E) q <= D;
endmodule

module \$_DFFE_NN0P_ (input D, C, R, E, output Q);
  reg q;
  assign #(30, 10) Q = q;
  always @(negedge C or negedge R) if (!R) q <= 1'b0; else if (E) q <= D;
endmodule

module \$_DFF_NN1_ (input D, C, R, output Q);
  reg q;
  assign #(30, 10) Q = q;
  always @(negedge C or negedge R) if (!R) q <= 1'b1; else q <= D;
endmodule

module \$_DFFE_NN1N_ (input D, C, R, E, output Q);
  reg q;
  assign #(30, 10) Q = q;
  always @(negedge C or negedge R) if (!R) q <= 1'b1; else if (!E) q <= D;
endmodule

module \$_DFFE_NN1P_ (input D, C, R, E, output Q);
  reg q;
  assign #(30, 10) Q = q;
  always @(negedge C or negedge R) if (!R) q <= 1'b1; else if (E) q <= D;
endmodule

module \$_DFF_NP0_ (input D, C, R, output Q);
  reg q;
  assign #(30, 10) Q = q;
  always @(negedge C or posedge R) if (R) q <= 1'b0; else q <= D;
endmodule

module \$_DFFE_NP0N_ (input D, C, R, E, output Q);
  reg q;
  assign #(30, 10) Q = q;
  always @(negedge C or posedge R) if (R) q <= 1'b0; else if (!E) q <= D;
endmodule

module \$_DFFE_NP0P_ (input D, C, R, E, output Q);
  reg q;
  assign #(30, 10) Q = q;
  always @(negedge C or posedge R) if (R) q <= 1'b0; else if (E) q <= D;
endmodule

module \$_DFF_NP1_ (input D, C, R, output Q);
  reg q;
  assign #(30, 10) Q = q;
  always @(negedge C or posedge R) if (R) q <= 1'b1; else q <= D;
endmodule

module \$_DFFE_NP1N_ (input D, C, R, E, output Q);
  reg q;
  assign #(30, 10) Q = q;
  always @(negedge C or posedge R) if (R) q <= 1'b1; else if (!E) q <= D;
endmodule

module \$_DFFE_NP1P_ (input D, C, R, E, output Q);
  reg q;
  assign #(30, 10) Q = q;
  always @(negedge C or posedge R) if (R) q <= 1'b1; else if (E) q <= D;
endmodule

module \$_DFF_P_ (input D, C, output Q);
  reg q;
  assign #(30, 10) Q = q;
  always @(posedge C) q <= D;
endmodule

module \$_DFFE_PN_ (input D, C, E, output Q);
  reg q;
  assign #(30, 10) Q = q;
  always @(posedge C) if (!E) q <= D;
endmodule

module \$_DFFE_PP_ (input D, C, E, output Q);
  reg q;
  assign #(30, 10) Q = q;
  always @(posedge C) if (E) q <= D;
endmodule

module \$_DFF_PN0_ (input D, C, R, output Q);
  reg q;
  assign #(30, 10) Q = q;
  always @(posedge C or negedge R) if (!R) q <= 1'b0; else q <= D;
endmodule

module \$_DFFE_PN0N_ (input D, C, R, E, output Q);
  reg q;
  assign #(30, 10) Q = q;
  always @(posedge C or negedge R) if (!R) q <= 1'b0; else if (!E) q <= D;
endmodule

module \$_DFFE_PN0P_ (input D, C, R, E, output Q);
  reg q;
  assign #(30, 10) Q = q;
  always @(posedge C or negedge R) if (!R) q <= 1'b0; else if (E) q <= D;
endmodule

module \$_DFF_PN1_ (input D, C, R, output Q);
  reg q;
  assign #(30, 10) Q = q;
  always @(posedge C or negedge R) if (!R) q <= 1'b1; else q <= D;
endmodule

module \$_DFFE_PN1N_ (input D, C, R, E, output Q);
  reg q;
  assign #(30, 10) Q = q;
  always @(posedge C or negedge R) if (!R) q <= 1'b1; else if (!E) q <= D;
endmodule

module \$_DFFE_PN1P_ (input D, C, R, E, output Q);
  reg q;
  assign #(30, 10) Q = q;
  always @(posedge C or negedge R) if (!R) q <= 1'b1; else if (E) q <= D;
endmodule

module \$_DFF_PP0_ (input D, C, R, output Q);
  reg q;
  assign #(30, 10) Q = q;
  always @(posedge C or posedge R) if (R) q <= 1'b0; else q <= D;
endmodule

module \$_DFFE_PP0N_ (input D, C, R, E, output Q);
  reg q;
  assign #(30, 10) Q = q;
  always @(posedge C or posedge R) if (R) q <= 1'b0; else if (!E) q <= D;
endmodule

module \$_DFFE_PP0P_ (input D, C, R, E, output Q);
  reg q;
  assign #(30, 10) Q = q;
  always @(posedge C or posedge R) if (R) q <= 1'b0; else if (E) q <= D;
endmodule

module \$_DFF_PP1_ (input D, C, R, output Q);
  reg q;
  assign #(30, 10) Q = q;
  always @(posedge C or posedge R) if (R) q <= 1'b1; else q <= D;
endmodule

module \$_DFFE_PP1N_ (input D, C, R, E, output Q);
  reg q;
  assign #(30, 10) Q = q;
  always @(posedge C or posedge R) if (R) q <= 1'b1; else if (!E) q <= D;
endmodule

module \$_DFFE_PP1P_ (input D, C, R, E, output Q);
  reg q;
  assign #(30, 10) Q = q;
  always @(posedge C or posedge R) if (R) q <= 1'b1; else if (E) q <= D;
endmodule
