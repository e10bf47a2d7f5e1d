Charge pump and loop filter
===========================

The charge pump in ``blocks/cp.sp`` is a current-steering design. Its UP and DN
sources stay on, and each pulse only steers a source from a dummy node to
vctrl, so the source nodes never swing and no charge is shared. The loop filter
in ``blocks/lf.sp`` is R in series with C1, and C2, from vctrl to ground.

Ports
-----

======  =========  =====================================================
Port    Direction  Function
======  =========  =====================================================
up      input      steers the UP source to vctrl (about 0.12 fF)
upb     input      steers it to the dummy (about 0.13 fF)
dn      input      steers the DN source to vctrl (about 0.10 fF)
dnb     input      steers it to the dummy (about 0.10 fF)
icp1    input      rate bit, two units
icp0    input      rate bit, one unit
preset  input      high pulls vctrl to mid-window
vctrl   output     control voltage, loaded by the filter
vdd     supply
vss     ground
======  =========  =====================================================

Operation
---------

A unit current is the voltage across ``Rsense`` (102 kOhm, an rfac resistor
like the filter's) set by a divider on vdd. A symmetrical amplifier and a pmos
follower hold the sense node at 15/56 of vdd below the supply, and the
follower's current feeds the nmos reference diode directly. Because the divider
is a ratio and ``Rsense`` scales with the filter resistor, Icp times R does not
depend on rfac, but it is proportional to vdd.

Each side has six units: three always on, one switched by icp0 and two by icp1.
The code (icp1, icp0) = 0 to 3 gives 3 to 6 units, that is 0.75 to 1.5 times
I0. The rate switches sit at the supply end of each unit, and the always-on
units carry identical switches, so every unit sees the same drop.

The DN units mirror the reference directly. The UP units get their bias from a
replica branch (one pmos unit, one nmos unit and their switches) whose midpoint
an amplifier holds at vctrl. The pmos units then match the nmos units at the
present vctrl, even where the supply headroom of 0.15 V leaves the pmos sources
soft. A 50 fF Miller capacitor across the pmos unit stabilises this loop.

A five-transistor follower holds the dummy node at vctrl. Its input pair is
nmos and works down to 0.25 V. A 100 fF capacitor holds the dummy through a
pulse.

While ``preset`` is high, a gated divider (2.9 kOhm over 4 kOhm) drives vctrl
through a pass gate to about (0.25 + vdd - 0.15)/2. While it is low, the divider
tap is parked on the dummy so that the open pass gate leaks nothing.

The filter's values are parameters of the subcircuit (``r=10k c1=12p c2=0.27p``),
each scaled by rfac or cfac.

Figures
-------

From ``signoff sim signoff/telduty.toml chargepump``:

===============================  ========================  ========================  ==========================
Figure                           tt                        ss                        ff
===============================  ========================  ========================  ==========================
icp_ua, codes 0 to 3             5.62, 7.48, 9.33, 11.18   4.49, 5.96, 7.43, 8.89    7.37, 9.82, 12.26, 14.69
icp_r_mv, rfac 0.8, 1.0, 1.2     74.4, 74.8, 75.2          70.7, 71.4, 71.8          78.6, 78.9, 79.2
mismatch_pct                     0.59                      2.43                      0.15
icp_vdd_sens                     1.07                      1.06                      1.06
preset_v                         0.400                     0.375                     0.423
preset_ns                        556                       793                       358
preset_vctrl_ns                  317                       456                       202
glitch_mv                        0.085                     0.052                     0.079
===============================  ========================  ========================  ==========================

``mismatch_pct`` is the worst UP and DN difference over vctrl from 0.25 V to
vdd - 0.15 V at every code. ``icp_vdd_sens`` is the relative change of Icp per
relative change of vdd. ``preset_ns`` counts from preset until both vctrl and
C1 stay within 10 mV of ``preset_v``, and ``preset_vctrl_ns`` until vctrl alone
does. ``glitch_mv`` is the peak-to-peak ripple on vctrl with equal UP and DN
pulses of 25 and 40 ps at 300 MHz.

Testbench
---------

``benches/cp.sp`` holds two pumps. The first has static inputs and a source on
vctrl, for the DC sweeps at every code, the supply sensitivity and Icp times R
at three values of rfac. The second is driven by pulses through kit inverters
and loaded by the filter, for the preset run from an empty filter and the
ripple runs. It reads the input capacitance from the charge on a rising edge.
A run takes under half a CPU minute at each corner.

Every node of this bench has 10 GOhm to ground (``rshunt``). Without it the
operating point fails at ff, where vctrl and the amplifier nodes see only
femtoamperes.

Design failures
---------------

Reference amplifier out of range
  The first reference had the resistor to ground, an nmos follower and a
  five-transistor pmos-input amplifier. The amplifier's output could not rise
  above its tail node (0.41 V), short of the follower's gate voltage, so the
  sense node sat at 147 mV instead of 187.5 mV. The resistor moved to the supply with
  a pmos follower, and a symmetrical nmos-input amplifier now swings free of its
  input level. This also removed one current mirror.

Mismatch at ss, code 3
  At vctrl = 0.5 V, UP was 9.7 % below DN. The main steering switch carried six
  units and the replica switch one, so the main pmos units had less headroom
  than the replica. The main steering switches now have four fins and the
  replica switches one.

Replica loop ringing
  The replica loop has two high-impedance nodes, pbias and the replica
  midpoint. With a 200 fF capacitor on pbias it rang for more than 10 ns after
  a step at the bottom of the window. A 50 fF Miller capacitor between the two
  nodes, with no capacitor on pbias, settles it in 5 ns (10 ns at ss).

Preset leakage at hot
  With preset low, the divider tap floated near vdd through the open top
  switch, and the pass gate leaked 12 nA into vctrl at ss. That is a static
  phase offset of about 6 ps. The tap is now parked on the dummy, and the
  leakage is a fraction of a nanoampere.

Preset level low
  The drops across the divider's switches put the first preset at 0.363 V
  instead of 0.40 V at tt. Wider switches and a 2.9 kOhm top resistor give
  0.400 V.

Preset slower than 100 ns
  C1 charges through the filter's own R, and R times C1 is 120 ns at tt and
  173 ns at ss. vctrl comes within 10 mV of the target after 320 ns at tt, and
  C1 after 560 ns (790 ns at ss). A stronger driver cannot
  shorten this. Only a preset switch across R inside the filter could, and the
  filter has no preset port.
