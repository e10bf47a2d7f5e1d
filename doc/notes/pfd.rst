Phase-frequency detector
========================

The detector in ``blocks/pfd.sp`` compares the reference with the divided
feedback and drives the current-steering charge pump with complementary UP and
DN pulses. It also raises the sticky flag ``wide`` when the phase error exceeds
about 10 ps, which the logic uses for frequency lock and loss of lock.

Ports
-----

======  =========  ==================================================
Port    Direction  Function
======  =========  ==================================================
ref     input      reference clock, 300 MHz
fb      input      divided feedback, up to 700 MHz
clr     input      each edge clears ``wide``
up      output     UP to the charge pump
upb     output     complement of UP, edges aligned with it
dn      output     DN to the charge pump
dnb     output     complement of DN, edges aligned with it
wide    output     sticky flag, set by a phase error beyond the threshold
vdd     supply
vss     ground
======  =========  ==================================================

The ref and fb pins load the driver with about 0.3 fF, and clr with 0.24 fF
(tt).

Operation
---------

Two dynamic flops with the data input tied high are clocked by ref and fb. A
flop arms while its clock is low and sets on the rising edge. The clock
transistor sits next to the output node, so arming cannot share charge with it.
When both outputs are set, a NOR gate, one 50 nm delay cell and a driver reset
both flops. Every UP and DN pulse therefore lasts at least the reset pulse, and
the detector has no dead zone.

The outputs to the charge pump are taken from the flop node through a pass gate
and one inverter (up, dn) and through two inverters (upb, dnb). The pass gate
stands in for the missing inversion, which keeps the complementary edges within
3 ps of each other.

UP is sampled at ``ref_late`` and DN at ``fb_late``. Each is its clock delayed by
eight inverters of the kind used in the reset path, so the sampling instant
follows the reset pulse over the corners. A sample that is still high means the
output outlasted the reset pulse by about 10 ps. The two samplers are flops with
D = sample or flag, so a one stays until it is cleared, and ``wide`` is their OR.
You need both samplers: when the feedback leads, both outputs have reset by the
time the late reference arrives, and only the late feedback sees the long DN
pulse.

Each edge of ``clr``, rising or falling, produces a short pulse (clr XOR clr
delayed by four inverters) that clears both flags. Toggle clr once per logic
clock, right after the logic has sampled ``wide``. An event whose sampling
instant falls inside the clear pulse is lost.

Figures
-------

From ``signoff sim signoff/telduty.toml pfd``, with the charge pump as the load:

==================  ======  ======  ======  ==========================================
Figure              tt      ss      ff      Meaning
==================  ======  ======  ======  ==========================================
reset_pulse_ps      35.3    47.9    27.2    UP width at zero phase error
min_pulse_ps        33.3    45.2    26.0    narrowest UP or DN pulse, every case
wide_lag_ps         9.7     16.6    5.9     phase error that sets ``wide``, fb late
wide_lead_ps        9.1     15.9    5.9     phase error that sets ``wide``, fb early
clear_pulse_ps      32.1    46.1    23.2    clear pulse after a clr edge
skew_ps             2.1     2.7     1.9     worst edge offset between up and upb, dn and dnb
spo_ps              -1.2    -2.5    0.5     phase error with zero net charge, code 1
pd_gain_ua          8.23    6.40    10.82   net charge per cycle over phase error
==================  ======  ======  ======  ==========================================

At every corner ``wide_fast_ok``, ``wide_clear_ok``, ``wide_set_ok``, ``clr_ok``
and ``fb700_ok`` are 1. The thresholds scale with gate delay, so they spread
from 6 ps at ff to 17 ps at ss.

Testbench
---------

``benches/pfd.sp`` drives ref, fb and clr from pulse sources through 1 kOhm,
2 fF and two kit inverters, and loads the outputs with the real charge pump at
code 1 and vctrl held mid-window. Each case starts from a reset detector:

* phase errors of -300, -20, -5, 0, +5, +20 and +300 ps over two reference
  cycles, with a clr edge between them;
* a bisection of six runs on each side for the ``wide`` thresholds;
* feedback 3 % fast for 33 reference cycles with clr toggling every four cycles
  (``wide_fast_ok`` needs ``wide`` in all eight windows);
* feedback at 700 MHz for three reference cycles (``fb700_ok`` needs DN to
  dominate).

A run takes about 3 CPU minutes at each corner. Against 0.5 ps steps, 5 ps
steps read the reset pulse 0.8 ps long and 2 ps steps 0.1 ps long (tt), so the
timing cases use 3 ps steps.

Design failures
---------------

Wide set at zero phase error
  With six delay cells the late reference came 4 ps before UP fell, so
  ``wide`` set at any positive error. The sampling delay has to cover the
  clock-to-UP delay and the sampler's setup as well as the reset pulse. The
  chain now has eight cells, three of them at 50 nm and one at 60 nm.

Minimum pulse below 25 ps at ff
  With the charge pump as the load the narrowest pulse at ff was 23.2 ps. The
  stack change below and a 50 nm first reset delay cell (40 nm before) give
  26.0 ps, and the sampling chain was lengthened by the same amount.

Floating flag node above the supply
  The sampler's output node floated while its clock was low, and the rising
  ``wide`` lifted it 0.14 V above vdd through the NAND gate's gate-drain
  capacitance. The run also stalled there. A weak 60 nm keeper now holds the
  node, and the clearing pmos was doubled to overcome it.

Charge sharing on arming
  With the clock transistor at the bottom of the stack, arming connected the
  output node to the discharged stack node, and at ff the node sagged to
  0.63 V. Putting the clock transistor next to the output removed the sag. A
  full keeper was tried first but added 7 ps to the clock-to-UP delay.

Simulation stalls
  ngspice stalled (timestep too small) at bench nodes that had no capacitance
  besides the device's own, and with 5 ps trapezoidal steps at ff. Every bench
  node now carries a wire or load capacitance. The timing cases use 3 ps steps,
  and the two long runs use damped integration (``xmu=0.3``) with 5 ps steps,
  because they only read logic levels.

Ringing charge reading
  The charge read through an ideal vctrl source rang, and the detector gain
  from the charges at +-5 ps came out 35 % low. A 100 Ohm, 1 pF network in front of the source
  damps it.
