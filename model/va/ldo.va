// Ring supply regulator, behavioural
`include "disciplines.vams"
`include "constants.vams"

module regulator(vctrl, vring, vdd, vss);
  inout vctrl, vring, vdd, vss;
  electrical vctrl, vring, vdd, vss, target;
  parameter real pole = 500e6 from (0:inf);
  parameter real rout = 5 from (0:inf);

  analog begin
    // Follow vctrl through one pole; the load current comes from vdd
    I(target, vss) <+ 1e-3*(V(target, vss) - V(vctrl, vss));
    I(target, vss) <+ 1e-3/(`M_TWO_PI*pole)*ddt(V(target, vss));
    I(vdd, vring) <+ (V(target, vss) - V(vring, vss))/rout;
  end
endmodule
