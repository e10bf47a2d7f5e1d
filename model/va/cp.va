// Charge pump, behavioural
`include "disciplines.vams"

module charge_pump(up, dn, vctrl, vdd, vss);
  inout up, dn, vctrl, vdd, vss;
  electrical up, dn, vctrl, vdd, vss;
  parameter real icp = 7.5e-6;
  parameter real width = 0.03;

  real on_up, on_dn, half;

  analog begin
    half = 0.5*V(vdd, vss);
    on_up = 0.5*(1 + tanh((V(up, vss) - half)/width));
    on_dn = 0.5*(1 + tanh((V(dn, vss) - half)/width));
    I(vctrl, vss) <+ icp*(on_dn - on_up);
  end
endmodule
