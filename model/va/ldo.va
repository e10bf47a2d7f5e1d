// Ring supply regulator, behavioural
`include "disciplines.vams"
`include "constants.vams"

module regulator(vctrl, en, vring, vdd, vss);
  inout vctrl, en, vring, vdd, vss;
  electrical vctrl, en, vring, vdd, vss, target;
  parameter real pole = 500e6 from (0:inf);
  parameter real rout = 5 from (0:inf);
  parameter real dropout = 0.03 from [0:inf);
  parameter real width = 0.03;

  real on, wanted, ceiling;

  analog begin
    // Follow vctrl through one pole while enabled, stopping short of vdd; the load's current comes from vdd
    on = 0.5*(1 + tanh((V(en, vss) - 0.5*V(vdd, vss))/width));
    ceiling = V(vdd, vss) - dropout;
    wanted = on*(V(vctrl, vss) - 0.5*(V(vctrl, vss) - ceiling + sqrt(pow(V(vctrl, vss) - ceiling, 2) + 1e-6)));
    I(target, vss) <+ 1e-3*(V(target, vss) - wanted);
    I(target, vss) <+ 1e-3/(`M_TWO_PI*pole)*ddt(V(target, vss));
    I(vdd, vring) <+ (V(target, vss) - V(vring, vss))/rout;
  end
endmodule
