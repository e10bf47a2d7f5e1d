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
fb      input      divided feedback, up to 1.21 GHz (ff)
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

From ``signoff sim signoff/telduty.toml pfd --corner CORNER``, schematic, with
the charge pump as the load:

==================  ======  ======  ======  ==========================================
Figure              tt      ss      ff      Meaning
==================  ======  ======  ======  ==========================================
reset_pulse_ps      35.2    47.8    27.1    UP width at zero phase error
min_pulse_ps        33.3    45.2    25.9    narrowest UP or DN pulse, every case
updn_mismatch_ps    0.61    0.96    0.61    DN width minus UP width at zero phase error
wide_lag_ps         9.5     16.5    5.7     phase error that sets ``wide``, fb late
wide_lead_ps        9.5     15.5    5.7     phase error that sets ``wide``, fb early
clear_pulse_ps      19.4    27.6    13.9    shortest clear pulse after a clr edge
skew_ps             2.1     2.7     1.9     worst edge offset between up and upb, dn and dnb
delay_ps            17.1    21.9    13.3    input edge to UP or DN, both at vdd/2
fb_max_ghz          0.952   0.715   1.206   feedback rate of the fb_max_ok run
CPU, s              78      79      80      the whole bench, all its runs
==================  ======  ======  ======  ==========================================

CPU is the user and system time of ``signoff sim`` on the shared machine.
At every corner ``wide_fast_ok``, ``wide_clear_ok``, ``wide_set_ok``,
``clr_ok`` and ``fb_max_ok`` are 1. The thresholds are read to 0.47 ps. They
follow gate delay and spread from 5.7 ps at ff to 16.5 ps at ss, so
their rows allow 5 to 20 ps. Below 5 ps the flag could be set by the phase
error left in lock, and the 5 ps cases must leave it clear. Above 20 ps,
twice the nominal 10 ps, a loop with a larger phase error would be taken as
locked.

Testbench
---------

``benches/pfd.py`` drives ref, fb and clr from PWL sources through 1 kOhm,
2 fF and two kit inverters, and loads the outputs with the real charge pump at
code 1 and vctrl held mid-window. It makes these runs:

* the ring and its regulator in band 15 with vctrl at ``vdd``, for the
  ring's top frequency (as in the divider's note), from which
  fb_max = 1.1 times that frequency over 8;
* the operating point of the reset detector with every input low, which the
  later runs take as nodesets;
* one run of phase errors of -300, -20, -5, 0, +5, +20 and +300 ps, one edge
  pair each. ``wide`` is read 0.3 ns after the later edge (0.55 reference
  periods after the first edge in the +20 ps case, so the flag must hold as
  long as the logic needs), then a clr edge, rising and falling in turn, must
  clear it within 0.2 ns;
* five bisection runs for the two thresholds, each with a lagging pair and
  then a leading pair. The phase cases set the first bracket, 5 to 20 ps when
  the 5 ps cases leave the flag clear and the 20 ps cases set it;
* feedback 3 % fast for four reference cycles, starting with DN set by a
  feedback edge 3.19 ns ahead of the first reference edge, as 33 cycles into
  a run from zero phase error. The cycle slip, where a feedback edge falls
  inside the reset pulse, lies inside the window. ``wide_fast_ok`` needs DN
  to outlast UP in every reference cycle and ``wide`` set 0.3 ns after the
  window's last reference edge;
* feedback at fb_max against the reference for four reference cycles, clr
  every cycle. ``fb_max_ok`` needs DN to outlast UP in cycles 3 and 4 and
  ``wide`` set at the reads after them.

The timing runs take fixed 3 ps trapezoidal steps. Against 1 ps steps they
read the reset pulse 0.5 ps long and the delay 0.2 ps long (tt). The two
feedback runs only read logic levels and take 5 ps gear steps. A run that
stops with the time step too small is repeated once on 3 ps gear steps.

To show that the feedback checks can fail, the ref and fb ports were swapped
on a copy of the block, which swaps UP and DN. The bench gave
``wide_fast_ok = 0`` and ``fb_max_ok = 0`` (DN minus UP of -2.64 ns in a
cycle at 0.95 GHz, tt) and exited with 1. The flag thresholds and the
clear checks passed, because the swap keeps the detector symmetrical.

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
  node now carries a wire or load capacitance, and the two long runs take gear
  steps.

Ringing charge reading
  The charge read through an ideal vctrl source rang, and the detector gain
  from the charges at +-5 ps came out 35 % low. A 100 Ohm, 1 pF network in
  front of the source damped it, and it stays as the vctrl load.

Time step too small on long steps
  Trapezoidal and gear steps of 6 ps or more, and trapezoidal steps of 5 ps
  in the 3 % fast run, stopped at ff with the time step too small during a
  reset. ngspice's default charge tolerance (10 fC) lies
  above every charge in the detector, so its truncation check never shortens a
  step and the step size alone sets the accuracy. A tolerance of 0.03 fC let
  the step follow the edges, but the runs cost more CPU than fixed steps, so
  the bench keeps fixed steps and repeats a failed run on shorter ones.

Bench cost
  The first bench took 284 CPU seconds at tt. Most of it went to 109 ns of
  3 % fast feedback on 5 ps steps and to 19 operating points, each about a
  second of gmin stepping. The fast feedback now covers the one window that
  holds the cycle slip, the phase cases share one run, each threshold run
  bisects both sides, and nodesets from one operating point let every later
  run converge at once.

Offset and gain from the pump's charge
  The first bench read the detector gain and static offset from the charge
  into vctrl over a whole reference cycle. With the phase cases in one run,
  the window shrinks to about 0.5 ns, which leaves out the pump's slow
  settling and moved the offset by 2 ps, so the figures were dropped. The
  detector's own share is ``updn_mismatch_ps``, and the pump's current and
  matching are the charge pump bench's.

Threshold at twice the wire load (open)
  With 0.3 fF on every local net the ``wide`` threshold rose from 16.5 to
  25.9 ps at ss, above the row's 20 ps, so the ±20 ps cases no longer set
  ``wide`` (``wide_set_ok`` = 0). It rose from 9.9 to 15.6 ps at tt and from
  6.2 to 9.5 ps at ff. The eight inverters of the sampling delay each gain
  the same wire, and the three gates of the reset path gain less. A sampling
  delay built from as many stages as the reset path, each a long-channel
  delay cell, would track the reset pulse under any wire load. It has not
  been tried (Wire-load report, Analysis).

Ring's top frequency at ss and -40 C
  At the crossing of ss devices and -40 C (0.665 V) the bench stopped before
  its first case, because the run that measures the ring's top frequency
  (ring, regulator and filter with ``vctrl`` at the supply, shared with the
  divider bench) found no operating point at ``vctrl``. That run now puts a
  1 GOhm shunt on every node, as the ring bench does, and starts. With the
  passives 20 % low as well it needs a nodeset of ``vctrl`` at the supply
  and ``vring`` 50 mV below it, which it now has. At the crossing the ring
  tops out at 6.20 GHz with ``vring`` at 0.619 V, and every row of the bench
  is met (``wide_lag_ps`` and ``wide_lead_ps`` 8.5 ps, ``fb_max_ok`` = 1 at
  0.853 GHz). At ss the top frequency moved from 4.6710 to 4.6713 GHz and
  every other figure stayed the same (``signoff sim signoff/telduty.toml pfd
  --corner ss`` on 5f61fe3 and on cdad631, schematic). The case is kept as
  the row ``pfd_fb_max_cold``, which costs 68 CPU seconds.
