Charge pump and loop filter
===========================

The charge pump in ``blocks/cp.sp`` is a current-steering design. Its UP and DN
sources stay on, and each pulse only steers a source from a dummy node to
vctrl, so the source nodes never swing and little charge is shared. The pump
current is Icp = V/(5R): a reference voltage V, near 0.28 of vdd, across five
units of the filter's own resistor. Icp times the filter's R is then V/5, about
40 mV at tt, whatever rfac does, and it follows vdd. The loop filter in
``blocks/lf.sp`` is R in series with C1, and C2, from vctrl to ground, with a
switch that shorts R while ``preset`` is high.

Ports
-----

Charge pump (``cp``):

======  =========  =====================================================
Port    Direction  Function
======  =========  =====================================================
up      input      steers the UP source to vctrl (0.34 fF at tt)
upb     input      steers it to the dummy (0.35 fF)
dn      input      steers the DN source to vctrl (0.23 fF)
dnb     input      steers it to the dummy (0.24 fF)
icp1    input      rate bit, two units
icp0    input      rate bit, one unit
preset  input      high pulls vctrl to 0.68 of vdd
vctrl   output     control voltage, loaded by the filter
vdd     supply     71 uA at tt between pulses, 0.35 mA more while preset is high
vss     ground
======  =========  =====================================================

Loop filter (``lf``):

======  =========  =====================================================
Port    Direction  Function
======  =========  =====================================================
vctrl   inout      control voltage, from the pump to the regulator
preset  input      high shorts R, so that the pump's preset reaches C1
vdd     supply     drives the switch's gate only
vss     ground
======  =========  =====================================================

Drive ``preset`` of both blocks from the same logic output. The filter's zero
node stays inside the filter as ``zero``, so you can probe it as
``xlf.zero``.

Operation
---------

Reference and rate code
  A divider (80 kOhm over 205 kOhm) sets vset 0.281 of vdd below the supply,
  196 mV at tt. A two-stage amplifier and a pmos follower hold the sense node
  at vset, with five 2.2 kOhm resistors from vdd to the sense node, so the
  follower carries V/(5R), 18 uA at tt, into an nmos diode of four units.
  Because V is a divider ratio of vdd and the sense resistors scale with the
  filter's, Icp times R does not depend on rfac. If you change the filter's
  ``r``, change the five sense resistors with it. The bench reads R from the
  filter's defaults, so ``icp_r_mv`` shows a mismatch between them.

  The amplifier's input pair has 32 fins a side and its loads 16 fins at
  160 nm, because a 40 mV reference from a small amplifier would carry some
  25 % offset. With V near 200 mV the threshold draws give about 2.5 % of V.

  Each side has six units: three always on, one switched by icp0 and two by
  icp1. Codes 0 to 3 (icp1, icp0) give 3 to 6 units, that is 0.75 to 1.5
  times the reference current. The logic drives code 1, four units, which is
  the nominal code for every rate. The other codes are a trim.

UP units and replica
  The DN units mirror the reference diode directly. The UP units take their
  bias from a replica of four pmos and four nmos units with steering switches
  of the main switches' size. An amplifier holds the replica's midpoint at
  vctrl, so every pmos unit matches its nmos unit at the present vctrl, even
  where the supply headroom of 0.15 V leaves the pmos sources soft. A 50 fF
  Miller capacitor between pbias and the replica midpoint keeps this loop
  stable. After vctrl steps across the whole window, the UP current settles
  within 1 % in 15 ns at tt and 27 ns at ss.

Dummy follower
  A five-transistor follower holds the dummy at vctrl, and 200 fF hold it
  through a pulse. Its tail of four bias units takes up a DC difference of a
  few microamperes between the UP and DN currents. When one side is held on
  for long, as in acquisition, the other side pulls the dummy to a rail, and
  the first pulses after that share some charge.

Preset
  While ``preset`` is high, a gated divider (64-fin pmos switch, 500 Ohm,
  1020 Ohm, 20-fin nmos switch) drives vctrl through a 64-fin pmos pass gate,
  and the filter's own 64-fin pmos switch shorts R, so C1 charges directly.
  Each divider switch drops in proportion to its resistor, so the level stays
  near 0.68 of vdd at every corner. While ``preset`` is low, the divider tap
  is parked on the dummy, so the open pass gate sees no voltage and leaks
  nothing into vctrl. The pass gates are pmos alone, with 0.45 V or more of
  gate drive at the preset level.

Filter
  The defaults are ``r=2.2k c1=47p c2=0.8p``, each scaled by rfac or cfac.
  The zero sits at 1.54 MHz, and C1/C2 is 59. The loop model reads C1 and C2
  from the subcircuit line.

Figures
-------

From ``signoff sim signoff/telduty.toml chargepump --corner CORNER``, on the
schematic:

============================  ========================  ========================  ========================
Figure                        tt                        ss                        ff
============================  ========================  ========================  ========================
icp_ua, codes 0 to 3          13.6, 18.2, 22.7, 27.2    10.8, 14.3, 17.9, 21.4    17.9, 23.9, 29.8, 35.8
icp_r_mv, rfac 0.8, 1.0, 1.2  39.8, 40.0, 40.1          37.5, 37.7, 37.9          42.1, 42.2, 42.4
mismatch_pct                  0.44                      2.81                      0.15
preset_v                      0.477                     0.451                     0.502
preset_err_mv                 +0.74                     −1.22                     +2.13
preset_ns                     208                       329                       123
vctrl_max_v                   0.700                     0.664                     0.735
vctrl_min_v                   0.000                     0.000                     0.000
glitch_mv                     0.122                     0.084                     0.179
offset_pct                    2.56                      2.76                      2.40
icp_sigma_pct                 6.3                       5.4                       7.2
updn_sigma_pct                8.4                       7.0                       9.7
track_ns                      15.2                      27.0                      10.3
idle_leak_na                  0.41                      0.34                      0.45
supply_ua                     70.7                      56.2                      93.2
============================  ========================  ========================  ========================

The rows of ``signoff/telduty.toml`` hold ``icp_r_mv`` to 36 to 44 mV,
``mismatch_pct`` to 10 %, ``preset_err_abs_mv`` to 10 mV and ``preset_ns``
to 500 ns.

=================  ============================================================
Figure             Meaning
=================  ============================================================
icp_ua             mean of UP and DN at mid-window, each code
icp_r_mv           Icp times the filter's R at code 1, mid-window, for three rfac
mismatch_pct       worst UP and DN difference over vctrl from 0.25 V to
                   vdd − 0.15 V, every code, % of their mean
preset_v           vctrl at the end of the preset run from 0 V
preset_err_mv      preset_v minus 0.68 of vdd
preset_ns          time from preset until vctrl and the zero node stay within
                   5 mV of preset_v, the worse of the starts from 0 V and from
                   vdd − 0.15 V
vctrl_max_v        vctrl that the pump holds with UP on into the filter alone
vctrl_min_v        the same with DN on
glitch_mv          peak-to-peak ripple on vctrl with equal UP and DN pulses of
                   25 and 40 ps at 300 MHz
offset_pct         rms error of V over 16 threshold draws, % of V
icp_sigma_pct      rms error of Icp over the same draws
updn_sigma_pct     rms UP and DN difference over the same draws, mid-window
track_ns           time for UP or DN to settle within 1 % after vctrl steps
                   across the window
idle_leak_na       largest current into vctrl over the window with the pump
                   idle and preset low, the bench's shunts included
supply_ua          supply current of one pump and filter between pulses
=================  ============================================================

The pump takes vctrl to the supply with UP held on, and to ground with DN held
on, so the divider and detector must work up to the ring's frequency with
vctrl at vdd, or something must clamp vctrl or vring.

Most of ``idle_leak_na`` comes from the bench's 10 GOhm shunts. Without them,
the idle current into vctrl stayed below 0.2 nA in a scratch deck at each
corner, a static phase offset of 0.04 ps.

The draws estimate sigma from 16 samples, so each spread is known to about
±18 %. The UP and DN difference of 8 % rms gives a static phase offset of
about 3 ps rms with the detector's 34 ps reset pulse.

Testbench
---------

``benches/cp.py`` runs seven ngspice decks at each corner, one after the
other:

- UP and DN at each code on a swept vctrl, an idle pump with its filter on
  the same sweep for the leakage, and two pumps with UP or DN held on into a
  filter alone for the limits;
- UP and DN at code 1 at mid-window for rfac 0.8, 1.0 and 1.2;
- preset from an empty filter and from vdd − 0.15 V;
- equal UP and DN pulses into the filter from kit inverters behind a 1 kOhm
  source, which also give the input capacitance from the charge on a rising
  edge;
- vctrl stepped across the window and back with UP or DN on;
- two decks, each with 8 pumps with threshold draws (sigma 15 mV over the
  square root of the fins, fixed seed) and one without, every pump once with
  UP on and once with DN on.

In the draws, the side that is not measured is steered nowhere rather than
into the dummy. A deck of 8 draws with a collapsed dummy took 33 s and then
failed to find an operating point at ff, and 32 draws in one deck took 57 s.
The bench costs 46 to 52 CPU seconds a corner. Every node has 10 GOhm to ground
(``rshunt``), without which the operating point fails at ff, where vctrl and
the amplifier nodes see only femtoamperes.

Run ``python3 -m unittest discover -s tests`` for the tests of the bench's
measurements in ``tests/test_cp_bench.py``.

Planted faults
--------------

Two ``[[fault]]`` entries of ``signoff/telduty.toml`` plant a slip in this
block on a copy of the project, and ``signoff run`` must see the named row
fail. Each patch under ``tests/faults/`` says in its first lines that it is a
deliberate test bug.

``lf_ripple_cap.patch`` writes the filter's ``c2`` default as 8p instead of
0.8p. C1/C2 falls to 5.9 and the ripple pole moves down near the crossover.
The entry names ``phase_margin``, so it reruns the loop bench at each corner.
The figures below come from ``signoff sim signoff/telduty.toml loop --corner
CORNER`` on copies of commit 5f61fe3, clean and with the patch (model, from
block runs on the schematic).

.. list-table:: Loop bench with the ripple capacitor at 8 pF, N = 8, 10, 12
   :header-rows: 1

   * - Figure
     - tt
     - ss
     - ff
   * - ``pm_deg``, clean (limit 50)
     - 68.8, 68.8, 68.6
     - 70.3, 70.3, 70.3
     - 65.4, 64.9, 64.4
   * - ``pm_deg``, with the patch
     - 41.9, 42.0, 43.4
     - 41.4, 42.2, 43.2
     - 43.4, 43.9, 44.2
   * - ``bw_mhz``, clean (limit 6 to 24)
     - 11.25, 11.24, 9.74
     - 8.81, 8.17, 7.46
     - 12.63, 11.58, 10.82
   * - ``bw_mhz``, with the patch
     - 10.57, 10.57, 9.52
     - 8.08, 7.68, 7.20
     - 12.58, 11.69, 11.01
   * - Bench CPU with the patch, s
     - 161
     - 164
     - 156

The bandwidth stays inside its limits and every cold start still locks, so
only the margin shows this slip. The pump bench, run the same way with the
patch, meets its rows at tt and ss (``preset_ns`` 228 and 363 ns against 208
and 329 ns clean). At ff its preset run stopped 2.75 ns after the preset edge
with the time step too small on the bench's ``preset`` node, so the bench
failed there without a figure. A copy with ``c1`` at 4.7p instead of 47p did
the same at tt. The preset deck is therefore sensitive to the filter's values
in a way that the clean filter does not show.

``cp_rate_gate.patch`` gives the fourth UP rate switch its gate from icp0
instead of icp0_b, as on the DN side. UP then has one unit more than DN at
even codes and one fewer at odd codes. The entry names
``chargepump_match``. With the patch, ``icp_r_mv`` also falls below its
limit of 36 mV at tt and ss, because the mean of UP and DN at code 1 drops by
one eighth. The figures below come from ``signoff sim
signoff/telduty.toml chargepump --corner CORNER`` on the same copies
(schematic).

.. list-table:: Pump bench with the UP rate switch on icp0
   :header-rows: 1

   * - Figure
     - tt
     - ss
     - ff
   * - ``mismatch_pct``, clean (limit 10)
     - 0.44
     - 2.81
     - 0.15
   * - ``mismatch_pct``, with the patch
     - 28.5
     - 30.3
     - 28.5
   * - ``icp_r_mv``, clean (limit 36 to 44)
     - 39.8, 40.0, 40.1
     - 37.5, 37.7, 37.9
     - 42.1, 42.2, 42.4
   * - ``icp_r_mv``, with the patch
     - 34.8, 35.0, 35.1
     - 32.9, 33.1, 33.2
     - 36.8, 37.0, 37.1
   * - Bench CPU with the patch, s
     - 37
     - 36
     - 34

In ``signoff run signoff/telduty.toml --only faults -j 2``, started on
commit 9fb5b86, the copy with ``lf_ripple_cap.patch`` failed
``phase_margin`` at 41.4 to 44.2° over the three corners (528 s), and the copy
with ``cp_rate_gate.patch`` failed ``chargepump_match`` at 28.5 to 30.3 %
(103 s). That command also starts a clean run of the whole spec check,
``wholeloop`` included. It was stopped after 57 minutes, during ``wholeloop``
at ss, so the faults check itself gave no verdict.

Design failures
---------------

Reference amplifier out of range
  The first reference had the resistor to ground, an nmos follower and a
  five-transistor pmos-input amplifier. The amplifier's output could not rise
  above its tail node (0.41 V), short of the follower's gate voltage, so the
  sense node sat at 147 mV instead of 187.5 mV. The resistor moved to the
  supply with a pmos follower, driven by an amplifier whose output swings free
  of its input level.

Reference offset with three mirrors
  A symmetrical amplifier with a 16-fin pair and 8-fin mirrors left 4.6 % rms
  offset of V in 30 draws of the reference alone at tt (scratch deck). Its
  three mirrors gave more than its input pair, because at these currents they
  sit in weak inversion like the pair. The two-stage amplifier has one mirror,
  and its input pair has 32 fins: 2.4 % in 30 draws the same way.

Mismatch at ss, code 3
  In the first pump, UP was 9.7 % below DN at vctrl = 0.5 V. The main steering
  switch carried six units and the replica switch one, so the main pmos units
  had less headroom than the replica. The steering switches were sized for
  equal drops at the nominal code, which the retuned pump keeps (10 fins for
  four units in both).

Replica loop ringing
  The replica loop has two high-impedance nodes, pbias and the replica
  midpoint. With a 200 fF capacitor on pbias it rang for more than 10 ns after
  a step at the bottom of the window. A 50 fF Miller capacitor between the two
  nodes, with no capacitor on pbias, settles it.

UP and DN spread under mismatch
  With a one-unit replica and units at 80 nm, the first 16 draws at tt
  (``signoff sim``) gave 14.6 % rms UP and DN difference and 8.2 % rms Icp
  spread, mostly from the replica's single units. The replica now has four
  units, and every unit and the reference diode have twice the fins at
  160 nm: 8.4 % and 6.3 %. Units at 320 nm gained only another 1 % in a
  scratch run and slowed the replica loop.

Icp times R near its upper limit at ff
  With V at 2/7 of vdd, Icp times R was 43.0 mV at ff, because the DN units
  sit at a higher drain voltage than their diode. V is now 0.281 of vdd, which
  centres the figure at 40 mV at tt.

Preset through R
  The first pump charged C1 through the filter's R, and R times C1 is 103 ns
  at tt and 149 ns at ss with the retuned filter. A preset from 0 V that way
  left the zero node still moving by 1.3 mV in the last 100 ns of an 800 ns
  run at tt. A stronger driver cannot shorten this, so the filter now has a
  switch across R.

Preset level low
  The first retuned divider (300 Ohm over 640 Ohm, 32-fin and 24-fin switches)
  put the preset at 0.432 V instead of 0.476 V at tt, because each switch
  dropped about 0.12 V against resistors of different size. Each switch now
  drops in proportion to its resistor, and the level is within 2.2 mV of 0.68
  of vdd at every corner.

Preset leakage
  In the first pump, with preset low the divider tap floated near vdd through
  the open top switch, and the pass gate leaked 12 nA into vctrl at ss. The
  tap is now parked on the dummy. In the retuned pump, nmos halves on the pass
  gate and the filter's switch raised the idle current into vctrl to 0.15 nA
  at the top of the window at tt (scratch deck), against 0.03 nA with pmos
  alone. They were removed, at the cost of a slower start from 0 V at ss
  (329 ns instead of 290 ns).

Preset run stopped with ff devices and high passives
  With ff devices at -40 C (0.735 V) and R and C 20 % high the preset run
  stopped 0.9 ns after the preset edge with the time step too small at
  ``preset``, at its 2 ns ceiling. A run that stops so is now repeated at a
  0.5 ns ceiling, which runs through (3.8 CPU seconds for the deck alone,
  23.5 at 0.1 ns), and the three corners keep their first run. At the
  crossing the bench then reads Icp times R 42.1 to 42.4 mV, 0.19 %
  mismatch, a preset 1.14 mV off and settled in 228 ns (``signoff sim
  signoff/telduty.toml chargepump --corner ff --at rfac=1.2 --at cfac=1.2``
  on 2f87d73, schematic, 47 CPU seconds). The case is kept as the row
  ``chargepump_preset_time_high_rc``.
