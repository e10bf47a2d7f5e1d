// Charge pump, behavioural
`include "disciplines.vams"

module charge_pump(up, dn, preset, vctrl, vdd, vss);
  inout up, dn, preset, vctrl, vdd, vss;
  electrical up, dn, preset, vctrl, vdd, vss;
  parameter real icp = 7.5e-6;
  parameter real v_preset = 0.4;
  parameter real r_preset = 2.5e3 from (0:inf);
  parameter real width = 0.03;

  real half, on_up, on_dn, on_preset;

  analog begin
    half = 0.5*V(vdd, vss);
    on_up = 0.5*(1 + tanh((V(up, vss) - half)/width));
    on_dn = 0.5*(1 + tanh((V(dn, vss) - half)/width));
    on_preset = 0.5*(1 + tanh((V(preset, vss) - half)/width));
    I(vctrl, vss) <+ icp*(on_dn - on_up) + on_preset*(V(vctrl, vss) - v_preset)/r_preset;
  end
endmodule
