Ring oscillator
===============

Design
------

The ring (``blocks/ring.sp``) is a four-stage pseudo-differential ring
supplied from the regulator output ``vring``. Each side of a stage is an
inverter, and an inverter pair crossed between the two sides of every stage
holds them complementary. Stage 0 is fed crossed from stage 3 (``n3`` drives
``p0`` and ``p3`` drives ``n0``), which closes the loop with a differential
inversion. The swing on the ring nodes is ``vring``, and a level shifter on
stage 3 gives full-swing outputs at ``vdd``.

Every device of the ring has a length of 40 nm to keep flicker noise down.

.. list-table:: Devices of one stage side
   :header-rows: 1

   * - Device
     - Fins
     - Purpose
   * - Main NMOS
     - 24
     - Sets the speed of the top band
   * - Main PMOS
     - 48
     - Twice the NMOS, near-equal edges
   * - Cross NMOS
     - 36
     - 1.5 times the main NMOS, removes the common-mode state
   * - Cross PMOS
     - 72
     - 1.5 times the main PMOS, removes the common-mode state

Bands
~~~~~

Each of the eight ring nodes carries seven linear capacitors (scaled by
``cfac``), each switched to ``vss`` by an NMOS device of 3 fins per fF, so
every switch time constant is about 2 ps. A low band bit adds its
capacitors, so code 15 is the fastest band and code 0 the slowest. Local
inverters at ``vdd`` drive the switches of the bits, and three NOR gates
decode the slow half (``b3`` low) for the added groups, so ``b3`` to ``b0``
remain static logic inputs.

.. list-table:: Band capacitors on each ring node
   :header-rows: 1

   * - Group
     - Switched in while
     - fF
   * - 0, 1, 2
     - ``b0``, ``b1``, ``b2`` low
     - 1.7, 3.4, 7.0
   * - 3
     - ``b3`` low
     - 15.1
   * - 03, 13, 23
     - ``b3`` and ``b0``, ``b1``, ``b2`` low
     - 2.1, 5.2, 10.7

In the fast half (codes 8 to 15) the band capacitance runs from 0 to 12.1 fF
in equal steps. In the slow half (codes 0 to 7) it runs from 15.1 to 45.2 fF,
and the three lower bits weigh 3.8, 8.6 and 17.7 fF. A band's frequency
follows the reciprocal of its node capacitance, so equal steps in
capacitance give large frequency steps where the capacitance is small. The
larger weights in the slow half keep the frequency steps there close to
those of the fast half.

Band plan
~~~~~~~~~

Band search presets ``vctrl`` to 0.68 ``vdd`` (0.476, 0.452 and 0.500 V at tt,
ss and ff) and takes, for each rate, the fastest band whose frequency at the
preset is at or below the rate, or band 0 if none is. The loop then raises
``vctrl`` until the band reaches the rate, so every lock lies at or above
the preset unless band 0 is already too fast. Two conditions fix the band
range:

* band 15 must reach 3.6 GHz below the top of the window at ss, where the
  ring is slowest (it runs at 3.30 GHz at the preset and 3.99 GHz at the
  top);
* band 0 must run at or below 2.4 GHz at the preset at ff, where the ring is
  fastest (2.39 GHz).

The band capacitors scale with ``cfac`` but the device capacitance does not,
so the same capacitance is a larger part of the node at ss than at ff. At
the preset the ranges of bands that bracket the rates barely overlap from
corner to corner. At ss they are bands 11 to 15, at tt 6 to 13 and at ff 0
to 6. Steps of 6 % at every corner cannot hold. A model of the ring fitted to
every band at three control voltages (0.1 % to 0.3 % error) shows that
bands stepped at 6 % at every corner in use leave band 0 at 3.14 GHz at the
preset at ff, and that 21 bands would be needed. With any 16 capacitance
values the largest step is at least 7.9 %. Plain binary weights give 16.6 %,
and the decode used here gives 9.9 % to 10.5 %.

Level shifter
~~~~~~~~~~~~~

The level shifter consists of two comparators with a PMOS input pair, an
NMOS mirror load and an always-on PMOS tail of up to 40 µA. The PMOS pair
works with the low common mode of the ring nodes, down to a swing of 0.25 V.
Comparator ``a`` is high while ``p3`` is high and comparator ``b`` while
``n3`` is high. Each is followed by an inverter and an output driver of 10 and
6 fins. A weak cross-coupled pair between the two inverters trims the skew
between the comparators.

.. list-table:: Ports
   :header-rows: 1

   * - Port
     - Direction
     - Function
   * - ``vring``
     - supply
     - Ring supply from the regulator, 0.25 V to ``vdd`` - 0.15 V
   * - ``b3`` to ``b0``
     - in
     - Band code at ``vdd`` levels, static, 15 is the fastest band
   * - ``outp``
     - out
     - Clock at ``vdd`` swing, in phase with ``p3``
   * - ``outn``
     - out
     - Complement of ``outp``
   * - ``vdd``, ``vss``
     - supply
     - Level shifter and band decode

The ring contains 130 transistors.

Operation
---------

The frequency rises with ``vring`` and with the band code. Kvco/f of a
supply-regulated ring is set by the overdrive of its devices, not by its
bands, so it falls as ``vctrl`` rises. Every lock lies in the upper third of
the control window, from 0.25 V + 2/3 (``vdd`` - 0.40 V) to ``vdd`` - 0.15 V,
between 26 mV and 45 mV from its ends, with Kvco/f from 3.1 /V to 4.2 /V. For
each rate the largest Kvco/f over the three corners is at most 1.31 times the
smallest.

The ring current from ``vring`` depends on ``vring`` and the corner but hardly
on the band, because each band's frequency scales inversely with its
capacitance. With the locks in the upper third, the ring draws more at lock
than it did at mid-window (0.31 mA at tt at the 3.6 GHz lock before).

.. list-table:: Ring current from ``vring``, mA, any band (schematic, ring testbench)
   :header-rows: 1

   * - Corner
     - 0.25 V
     - Preset
     - Top of the window
     - 3.6 GHz lock
   * - tt
     - 0.016
     - 0.51
     - 0.84
     - 0.51
   * - ss
     - 0.037
     - 0.36
     - 0.54
     - 0.43
   * - ff
     - 0.007
     - 0.81
     - 1.41
     - 0.93

At the 3.6 GHz lock the ring and level shifter take 0.41 mW at tt, 0.32 mW
at ss and 0.76 mW at ff from their supplies. With the divider and the
modulator's inputs on ``outp``, the output swings from ``vss`` to ``vdd``
with 20 % to 80 % rise times of 10.1 ps (tt), 15.3 ps (ss) and 7.0 ps (ff)
and a duty cycle of 50.6 % to 51.3 %.

A band change kicks ``vring`` through the charge on the switched bottom
plates, and the regulator takes up to 1 ns at ss to recover to 0.2 %. This
matters only during band search.

Common-mode state
-----------------

The four stages with crossed feedback form a loop of eight inverters, and a
state in which both sides of every stage are equal and alternate from stage
to stage is consistent around it. In that state the cross inverter of each
node sees its own voltage at its input, so it acts as a diode-connected
inverter load on the main inverter. The common-mode loop is then a chain of
four stages, each a main inverter loaded by such a diode. If the slope of
that stage's DC transfer curve is below 1 everywhere, the chain is a
contraction and its only equilibrium has all nodes at the same middle level,
so the latched state does not exist.

With cross inverters 1.5 times the main inverters, the largest slope is
0.96 (ff, ``vring`` 0.30 V), and it is below 1 at every ``vring`` from
0.1 V to 0.6 V at all three corners. With equal sizes the slope reaches
1.02 at ss and 1.05 at ff, and a latched state can exist. Against equal
sizes, the stronger cross-coupling costs about a quarter of the top frequency
of the unloaded ring.

At the remaining equilibrium each cross-coupled pair is biased at its trip
point with a loop gain well above 1, so any difference between the sides
grows. In simulation it grows with a time constant of about 50 ps once
``vring`` is above 0.33 V and about 0.4 ns at 0.23 V (tt, band 0). A
perfectly symmetric simulation leaves the middle level only through
numerical noise of about 10 pV. In silicon the threshold mismatch (15 mV
sigma for one fin) is many orders of magnitude larger than this.

Verification
------------

The testbench ``benches/ring.py`` drives the ring through the regulator
(``blocks/ldo.sp``), with ``vctrl`` from a source through 1 kΩ and band bits
with 20 ps edges through 1 kΩ. ``outp`` carries the modulator's two input
inverters (2 and 2 fins, 1 fF each), 2 fF of routing and the divider's
clock input, and ``outn`` carries the same loads. The regulator is enabled in
the operating point, so no run waits for its own start-up. The load supply
ramps up in the first 100 ps, because the divider's flops find no operating
point at ff.

The divider (``blocks/div.sp``, N = 12, ``fb`` into an inverter of 2 fins)
sits on ``outp`` in one run. Its 20 nm internal nodes need a 2.5 ps time step
at ff, so the other runs put an inverter of 7 fins at 40 nm into 2 fF in its
place. At tt this inverter draws the level shifter's current within 1 % of the
divider's, gives ``outp`` the same 20 % to 80 % edges within 0.1 ps, and
leaves the ring frequency within 0.002 % of its value with the divider.

The testbench makes six runs, all with a 5 ps time-step ceiling except the
bottom of the window (10 ps) and the divider run (2.5 ps):

#. Two start-up runs hold the ring in the common-mode state (sides equal,
   0.25 V and 0 V alternating from stage to stage, no kick) in bands 0 and
   15 and ramp ``vctrl`` from 0.25 V to the top of the window in 2 ns. Each
   must show two full-swing output edges after 3.2 ns, or the testbench
   prints ``startup_ok = 0`` and exits with an error. The last nanosecond
   gives both bands at the top of the window.
#. One run measures bands 15 and 0 at 0.25 V.
#. The band search steps every band at the preset in Gray order and measures
   half a period of each.
#. The tuning run climbs the chosen bands through the middle of the span
   above the preset and the top of the window (and the bottom of the upper
   third when a lock lies below the preset), a whole period each. The lock
   point and Kvco/f of each rate come from a parabola in log frequency
   through the three points around the crossing, which include the band's
   point at the preset.
#. The divider run holds the 3.6 GHz lock band at its lock point with the
   divider on ``outp``. Its frequency must lie within 1 % of 3.6 GHz
   (``divider_check_pct``), and it gives the output edges, duty and
   currents at that lock.

Each window starts after a settling time that depends on the highest band
bit that changes (0.25 ns to 0.6 ns, 1 ns for several bits) or on a control
step (0.8 ns). These times are for tt, and they scale by 1.1 at ss and 0.6
at ff, where the regulator recovers slower and faster. At 0.25 V the settling
is 3.5 ns at tt, 5 ns at ss and 2.5 ns at ff. The search and bottom windows
are sized from a guess of the band frequencies that lies below every corner
of the process, and a run is repeated with longer windows if one holds too
few stage flips.

The frequency of a window comes from the crossings of the two sides of all
four stages, since four successive crossings make half a period. ``f_low``
is band 0 at 0.25 V, ``f_high`` band 15 at the top of the window.
``overlap_pct`` is a lower bound of the least overlap of adjacent bands:
with the bands in order, bands b and b + 1 overlap by at least
(f_top(0) - f_low(15)) / (f_top(0) - f_low(0)) of the lower band's span.
``band_step_pct`` is the largest step at the preset between adjacent bands
that bracket a rate from 2.4 GHz to 3.6 GHz. ``lock_margin_mv`` is the
distance of the lock to the nearer end of the upper third, negative outside.

The loop bench calls ``tune(corner, rates)`` from ``benches/ring.py``, the
same function that the testbench uses. It returns every band's frequency at
the preset and, for each rate, the band, the lock point, Kvco and Kvco/f and
the tuning points (``vctrl``, ``vring``, frequency, ring current) of the
chosen band. It costs 29 to 37 CPU seconds a corner.

The settling times were checked once against runs with three times the
settling (at ss, 3.3 times). The band frequencies at the preset agree within
0.5 % at tt and ff and 1.0 % at ss, Kvco/f within 1.2 % at tt and ff and 2.8 %
at ss, and the lock points within 0.3 mV. At 0.25 V band 0 at ss reads 2 %
below its value after 12 ns of settling. The 5 ps ceiling was checked once
against 2.5 ps at ff: the band frequencies at the preset agree within 0.33 %,
Kvco/f within 0.2 % and the lock points within 0.1 mV.

The testbench catches a ring whose band capacitors are all 30 % smaller: at
ff the 2.4 GHz lock then falls to 0.457 V, 16.8 mV below the upper third,
with Kvco/f 5.5 /V. A ring without its cross inverters stays in the
common-mode state and gives ``startup_ok = 0``.

Results
-------

The figures come from ``signoff sim signoff/telduty.toml ring --corner C`` on
the schematic. The CPU time is the user time of the whole command.

.. list-table:: Ring testbench, schematic
   :header-rows: 1

   * - Figure
     - tt
     - ss
     - ff
   * - f_low, GHz
     - 0.103
     - 0.174
     - 0.057
   * - f_high, GHz
     - 5.52
     - 3.99
     - 7.45
   * - Overlap, at least, %
     - 79.6
     - 26.3
     - 95.1
   * - 2.4 GHz: band, lock, Kvco/f
     - 6, 0.484 V, 4.17 /V
     - 11, 0.463 V, 3.53 /V
     - 0, 0.501 V, 4.21 /V
   * - 3.0 GHz: band, lock, Kvco/f
     - 9, 0.478 V, 4.06 /V
     - 13, 0.478 V, 3.31 /V
     - 3, 0.513 V, 3.87 /V
   * - 3.6 GHz: band, lock, Kvco/f
     - 12, 0.477 V, 4.01 /V
     - 15, 0.478 V, 3.07 /V
     - 5, 0.518 V, 3.57 /V
   * - Least lock margin, mV
     - 26.7
     - 36.1
     - 27.4
   * - Largest band step in use, %
     - 10.5
     - 9.9
     - 10.5
   * - Divider run, % from 3.6 GHz
     - +0.20
     - -0.10
     - +0.08
   * - Testbench CPU, s
     - 77
     - 76
     - 74
   * - Band search and tuning CPU, s
     - 36
     - 37
     - 29

.. list-table:: Bands at the preset, GHz (schematic, ring testbench)
   :header-rows: 1

   * - Band
     - tt
     - ss
     - ff
   * - 0
     - 1.385
     - 0.854
     - 2.390
   * - 1
     - 1.461
     - 0.903
     - 2.499
   * - 2
     - 1.599
     - 0.998
     - 2.704
   * - 3
     - 1.699
     - 1.068
     - 2.850
   * - 4
     - 1.912
     - 1.217
     - 3.149
   * - 5
     - 2.068
     - 1.337
     - 3.358
   * - 6
     - 2.317
     - 1.506
     - 3.689
   * - 7
     - 2.557
     - 1.687
     - 3.969
   * - 8
     - 2.827
     - 1.899
     - 4.319
   * - 9
     - 2.971
     - 2.020
     - 4.490
   * - 10
     - 3.150
     - 2.168
     - 4.691
   * - 11
     - 3.326
     - 2.311
     - 4.891
   * - 12
     - 3.589
     - 2.529
     - 5.183
   * - 13
     - 3.832
     - 2.741
     - 5.422
   * - 14
     - 4.127
     - 3.005
     - 5.720
   * - 15
     - 4.430
     - 3.302
     - 6.011

The CPU times vary by about 10 % with the load on the machine.

Design failures
---------------

Ring latched without cross-coupling
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

A first ring of plain inverter pairs stayed static from a start with only
stage 0 set, at 0.40 V and 0.55 V. Without cross-coupling the eight
inverters form a single even loop, which latches. The cross inverters tie
the two sides of each stage together.

Equal cross-coupling left a common-mode state
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

With cross inverters equal to the main inverters, the common-mode stage
slope exceeded 1 (1.10 for an early sizing), and a half-circuit held at ff
and 0.25 V kept an alternating pattern for 60 ns. Cross inverters 1.5 times
the main ones bring the slope below 1 at every supply and corner.

Top band short of 3.6 GHz at ss
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

The first sizing gave 3.76 GHz for band 15 at the top of the ss window, too
close to 3.6 GHz. The drive was raised against the fixed load of the level
shifter, switches and wiring, which brought it to 4.19 GHz.

Locks at mid-window had a high Kvco/f
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

With the band search preset to the middle of the window, the locks sat 0 to
20 mV above it, where the devices have only 0.1 V to 0.15 V of overdrive and
Kvco/f was 5.6 /V to 7.5 /V. A MOS varactor on every node moved Kvco/f
between 0.35 V and 0.40 V from 7.7 /V to only 7.2 /V. Source resistors in
every inverter brought it from 6.6 /V to 4.9 /V but cost 45 % of the top
frequency at tt. Neither was kept. The preset at 0.68 ``vdd`` with the bands
retuned for it gives 3.1 /V to 4.2 /V.

Band 0 above 2.4 GHz at ff
~~~~~~~~~~~~~~~~~~~~~~~~~~

With 30 fF of binary band capacitance, band 0 ran at 2.71 GHz at the bottom
of the upper third at ff (0.473 V), so the 2.4 GHz lock fell below it. The
band capacitance grew to 45 fF, which puts band 0 at 2.39 GHz at the preset.

Binary bands stepped coarsely
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

With binary weights spanning that range, the fitted model gave at best a
16.6 % step between bands in use, because the fast corner uses the slow
bands, where an equal step in capacitance is a small step in frequency, and
the slow corner the fast bands, where it is large. The decoded slow half
brings the steps to 9.9 % to 10.5 %. A fourth decoded group (``b2`` and
``b1`` low) would give about 9.5 % for eight more switches and one more gate,
and was left out to keep the testbench within its CPU budget.

Switch parasitics slowed the top band
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

Seven switch groups in place of four add off-state drain capacitance to
every node. Band 15 at the top of the window fell from 4.19 GHz to 3.99 GHz at
ss and from 5.77 GHz to 5.52 GHz at tt. It still reaches 3.6 GHz 37 mV below
the top at ss.

Time step with the divider on the output
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

With the divider on ``outp`` every run stopped with "timestep too small" at
ff with a 4 ps or 5 ps ceiling, and once at tt, at an edge of the level
shifter's outputs. A 2.5 ps ceiling runs, but costs about 4 CPU seconds per
simulated nanosecond at ff, which would put the testbench at several times
its budget. An
inverter of 11 fins at 20 nm into 1 fF, the divider's clock fins as one gate,
stalled the same way. The equivalent inverter at 40 nm into 2 fF runs at
5 ps, and the divider itself stays in one short run at 2.5 ps.

Larger time steps lost accuracy
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

A 7.5 ps ceiling put band 14 at ff 2.6 % below a 2.5 ps run, and a 10 ps or
20 ps ceiling stopped with "timestep too small". A charge tolerance of
1e-16 C let the step control work on the femtofarad nodes, but took more
time points than the 5 ps ceiling. The testbench stays at 5 ps, and 10 ps at
0.25 V.

Band changes disturbed the measurement
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

The switched bottom plates kick ``vring`` at each band change, and at ss the
regulator takes about 1 ns to bring the frequency back within 0.2 %. At
0.25 V it takes several nanoseconds: with 2 ns of settling band 0 at ss read
0.195 GHz against 0.174 GHz after 5 ns. The testbench steps the bands in Gray
order, settles by the highest bit that changes, and scales the settling by
process.

Operating point with the rebuilt regulator at ff
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

Once the ring's testbench ran with the rebuilt regulator (bleed, wider pass
device), the operating point of the bottom run (bands 0 and 15 at 0.25 V)
failed at ff with a time step too small at ``vctrl``, at 10 ps and at 5 ps
(CI on commit ad79906). The
testbench now puts a 1 GOhm shunt on every node (``rshunt``), as the
closed-loop decks do, and the run starts; a nodeset of vctrl and vring at
0.25 V started it as well.

Bottom of the window at ss and -40 C
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

At the crossing of ss devices and -40 C (0.665 V) band 0 runs at 23.4 MHz at
the bottom of the window. The bottom run's windows were sized first from the
ss guess and then from a guess of 35 MHz (band 0) to 150 MHz (band 15), and
the second window held four stage flips of the five it needs, so the bench
stopped. The second guess is now 12 MHz to 60 MHz. Only a repeated bottom run
uses it, so the three corners, where the first guess holds, are unchanged.

Kvco/f above 5 /V at ss and -40 C
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

At the same crossing Kvco/f at the three lock points is 5.65, 5.87 and
5.15 /V (bands 10, 13 and 14 at 0.459, 0.453 and 0.467 V), against at most
3.53 /V at ss (125 C), so ``ring_kvco`` is missed. Cold ss devices have the
highest thresholds, which leaves the least overdrive at the lock points, and
the frequency then moves more steeply with ``vring``. The loop bench at the
same crossing still gives a bandwidth of 13.6 to 16.0 MHz and a phase margin
of 68.0 degrees or more, inside their rows, because Icp times R times Kvco/f
reaches 0.221 V/V against the 0.21 planned. Lowering Kvco/f there would need
lock points higher in the window, and so a new band plan, which is left
open. The other rows are met there: range 0.0234 to 4.80 GHz, overlap
91.0 %, lock margin 26.1 mV or more, start-up in both bands
(``signoff sim signoff/telduty.toml ring --corner ss --at temp=-40`` on
80b68f3, schematic, 115 CPU seconds).

