// Ring oscillator and divider, behavioural
`include "disciplines.vams"
`include "constants.vams"

// Smooth logic level of a control input: 0 below half supply, 1 above
`define LEVEL(node) (0.5*(1 + tanh((V(node, vss) - 0.5*V(vdd, vss))/0.02)))

// Blend of two band scales by one bit
`define MIX(bit, low, high) ((1 - bit)*(low) + bit*(high))

module ring_osc(vring, vdd, vss, b3, b2, b1, b0, s1, s0, outp, outn, fb);
  inout vring, vdd, vss, b3, b2, b1, b0, s1, s0, outp, outn, fb;
  electrical vring, vdd, vss, b3, b2, b1, b0, s1, s0, outp, outn, fb, excess;

  // Tuning and supply current of the fitted band: f = f0 + f1 v + f2 v^2
  parameter real f0 = 0;
  parameter real f1 = 9e9;
  parameter real f2 = 0;
  parameter real i0 = 0;
  parameter real i1 = 0;
  parameter real i2 = 0;
  parameter real v_low = 0.3 from (0:inf);
  parameter real f_min = 1e6 from (0:inf);

  // Each band's frequency over the fitted band's, at one control voltage
  parameter real scale0 = 1;
  parameter real scale1 = 1;
  parameter real scale2 = 1;
  parameter real scale3 = 1;
  parameter real scale4 = 1;
  parameter real scale5 = 1;
  parameter real scale6 = 1;
  parameter real scale7 = 1;
  parameter real scale8 = 1;
  parameter real scale9 = 1;
  parameter real scale10 = 1;
  parameter real scale11 = 1;
  parameter real scale12 = 1;
  parameter real scale13 = 1;
  parameter real scale14 = 1;
  parameter real scale15 = 1;

  parameter real fnom = 3.6e9;
  parameter real duty = 0.5 from (0:1);
  parameter real edge_time = 10e-12 from (0:inf);
  parameter real fb_edge_time = 10e-12 from (0:inf);
  parameter real first_fb = 1e-9;
  parameter real fb_start = -1 from [-1:inf);
  parameter real rout = 100 from (0:inf);
`ifdef FB_STEP
  parameter real fb_step = 0 from [0:inf);
`endif

  real v, f, cycles, slope, offset, ring, divided, level, current, scale, ratio;
  real x0, x1, x2, x3, running;
`ifdef FB_STEP
  real past, ahead, remaining;
`endif

  analog begin
    v = V(vring, vss);
    x0 = `LEVEL(b0);
    x1 = `LEVEL(b1);
    x2 = `LEVEL(b2);
    x3 = `LEVEL(b3);
    scale = `MIX(x3,
      `MIX(x2, `MIX(x1, `MIX(x0, scale0, scale1), `MIX(x0, scale2, scale3)),
               `MIX(x1, `MIX(x0, scale4, scale5), `MIX(x0, scale6, scale7))),
      `MIX(x2, `MIX(x1, `MIX(x0, scale8, scale9), `MIX(x0, scale10, scale11)),
               `MIX(x1, `MIX(x0, scale12, scale13), `MIX(x0, scale14, scale15))));

    // Divider ratio: s1 s0 = 00, 01, 10 give 8, 10, 12
    ratio = 8 + 2*`LEVEL(s0) + 4*`LEVEL(s1);

    // Below the fitted range the ring slows to a crawl rather than running backwards
    f = scale*(f0 + f1*v + f2*v*v);
    f = 0.5*(f + sqrt(f*f + f_min*f_min));

    // Excess phase in cycles: only the departure from fnom is integrated, so it stays small in lock.
    // Nothing is integrated before fb_start, so fb starts as a divider released from reset would.
    running = ($abstime < fb_start) ? 0 : 1;
    V(excess, vss) <+ idt(running*(f - fnom), 0);
    cycles = fnom*($abstime - first_fb) + V(excess);

    // Outputs: tanh of a sine, slope from the 20-80 % edge time, offset from the duty
    slope = 1.3863/(`M_TWO_PI*fnom*edge_time);
    offset = slope*cos(`M_PI*duty);
    ring = tanh(slope*sin(`M_TWO_PI*cycles) - offset);
    level = V(vdd, vss);
    I(outp, vss) <+ (V(outp, vss) - 0.5*level*(1 + ring))/rout;
    I(outn, vss) <+ (V(outn, vss) - 0.5*level*(1 - ring))/rout;
    divided = tanh(1.3863*ratio/(`M_TWO_PI*fnom*fb_edge_time)*sin(`M_TWO_PI*cycles/ratio));

    // Hold fb low until fb_start, a quarter of its period ahead of its first edge, where it is low anyway
    if ($abstime < fb_start)
      divided = -1;
    I(fb, vss) <+ (V(fb, vss) - 0.5*level*(1 + divided))/rout;

`ifdef FB_STEP
    // With fb_step set, the steps close in on a point just past each rising fb edge, so that a
    // bridge that reads fb at time points sees the edge within fb_step of its crossing. Only the
    // cold start's image has it: with the bound in the image, even unset, the settling run's
    // time step collapsed at 57.7 ns (tt) and 46.1 ns (ff).
    if (fb_step > 0) begin
      past = cycles/ratio - floor(cycles/ratio);
      ahead = 0.5*fb_step*f/ratio;
      remaining = ((past < ahead) ? ahead - past : 1 - past + ahead)*ratio/f;
      $bound_step(max(0.5*remaining, 0.25*fb_step));
    end
`endif

    // Supply current of ring and level shifter; below the fitted range it falls to zero with v
    if (v > v_low)
      current = i0 + i1*v + i2*v*v;
    else
      current = (i0 + i1*v_low + i2*v_low*v_low)*v*abs(v)/(v_low*v_low);
    I(vring, vss) <+ current;
  end
endmodule
