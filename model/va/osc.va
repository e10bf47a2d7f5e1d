// Ring oscillator and divider, behavioural
`include "disciplines.vams"
`include "constants.vams"

module ring_osc(vring, vdd, vss, outp, outn, fb);
  inout vring, vdd, vss, outp, outn, fb;
  electrical vring, vdd, vss, outp, outn, fb, excess;

  // Tuning and supply current, fitted to the transistor ring: f = f0 + f1 v + f2 v^2
  parameter real f0 = 0;
  parameter real f1 = 9e9;
  parameter real f2 = 0;
  parameter real i0 = 0;
  parameter real i1 = 0;
  parameter real i2 = 0;
  parameter real v_low = 0.3 from (0:inf);
  parameter real fnom = 3.6e9;
  parameter real ratio = 12 from [1:inf);
  parameter real duty = 0.5 from (0:1);
  parameter real edge_time = 10e-12 from (0:inf);
  parameter real fb_edge_time = 10e-12 from (0:inf);
  parameter real first_fb = 1e-9;
  parameter real rout = 100 from (0:inf);

  real v, f, cycles, slope, offset, ring, divided, level, current;

  analog begin
    v = V(vring, vss);
    f = f0 + f1*v + f2*v*v;

    // Excess phase in cycles: only the departure from fnom is integrated, so it stays small
    V(excess, vss) <+ idt(f - fnom, 0);
    cycles = fnom*($abstime - first_fb) + V(excess);

    // Outputs: tanh of a sine, slope from the 20-80 % edge time, offset from the duty
    slope = 1.3863/(`M_TWO_PI*fnom*edge_time);
    offset = slope*cos(`M_PI*duty);
    ring = tanh(slope*sin(`M_TWO_PI*cycles) - offset);
    level = V(vdd, vss);
    I(outp, vss) <+ (V(outp, vss) - 0.5*level*(1 + ring))/rout;
    I(outn, vss) <+ (V(outn, vss) - 0.5*level*(1 - ring))/rout;
    divided = tanh(1.3863*ratio/(`M_TWO_PI*fnom*fb_edge_time)*sin(`M_TWO_PI*cycles/ratio));
    I(fb, vss) <+ (V(fb, vss) - 0.5*level*(1 + divided))/rout;

    // Supply current of ring and level shifter; below the fitted range it falls to zero with v
    if (v > v_low)
      current = i0 + i1*v + i2*v*v;
    else
      current = (i0 + i1*v_low + i2*v_low*v_low)*v*abs(v)/(v_low*v_low);
    I(vring, vss) <+ current;
  end
endmodule
