Ring supply regulator
=====================

Design
------

The regulator (``blocks/ldo.sp``) drives the ring supply ``vring`` to the
loop filter voltage ``vctrl`` with unity gain. A two-stage amplifier compares
``vctrl`` with ``vring`` and drives the gate ``g`` of a PMOS pass device of
240 fins from ``vdd``. A bleed of 0.1 mA on ``vring`` gives the loop a
minimum load, because the ring draws only 7 to 36 uA at the bottom of the
control window.

The first stage has to accept inputs from 0.25 V to ``vdd`` - 0.15 V, which
at ss is 0.25 V to 0.515 V on a 0.665 V supply. No single pair covers that,
so a PMOS pair and an NMOS pair work side by side, each with its own current
mirror, and both mirrors drive the same output node ``x``. One PMOS tail of
0.6 mA feeds the PMOS pair. Above ``vref`` (0.52 ``vdd``) a PMOS current
switch takes the tail current and mirrors it into the tail of the NMOS pair,
so the input transconductance stays roughly constant across the window. The
input devices run in weak inversion at 0.56 uA per fin, where they give the
most transconductance per current. The tail current sets the thermal noise
of the pairs and their mirrors, about 3 nV/rtHz at ss, which is most of the
output noise.

The second stage is a PMOS common-source device with a current-source load
of 0.3 mA. A Miller capacitor of 1.2 pF with a 500 ohm series resistor from
``x`` to ``g`` sets the dominant pole. ``vring`` carries 0.5 pF of decoupling
inside the block. The feedback runs through a 2 ohm sense resistor ``Rs`` to
``fb``, which the testbench opens to measure the loop gain.

The pass device is sized for the ring's real current, 1.4 mA at most (ff, top
of the window), not for the 6 mA of the first sizing. At ss it delivers
0.65 mA within 0.15 V of ``vdd``. A smaller device also keeps ``g`` well below
``vdd`` at light load, so the second stage stays in saturation.

The bleed is an NMOS device that sinks 0.1 mA, mirrored from the filtered
tail bias. Its gate is fed from the mirror through 20 kOhm and coupled to
``vring`` through 1 pF, so above 8 MHz it behaves like a diode of 1.5 to
4 mS on ``vring``, while its DC current stays fixed over the window. The
conductance is what adds margin, because it keeps the output pole above the
crossover when the ring draws only microamperes (see Load and loop
stability).

A weak-inversion beta multiplier makes a bias current of 45 uA that rises
with temperature, so the weak-inversion gm of the amplifier stays nearly
constant over temperature. Both bias lines pass RC filters of 800 kOhm and
4 pF (50 kHz), because the core's noise would otherwise reach the output
through the tail and the second-stage load from 1 MHz up.

.. list-table:: Ports
   :header-rows: 1

   * - Port
     - Direction
     - Function
   * - ``vctrl``
     - in
     - Loop filter voltage, no DC current, 38 to 43 fF at 100 MHz
   * - ``en``
     - in
     - Enable, ``vdd`` level, high to regulate
   * - ``vring``
     - out
     - Ring supply, follows ``vctrl``
   * - ``vdd``, ``vss``
     - supply
     -

The regulator draws 1.08 to 1.15 mW from ``vdd`` besides the ring current,
bleed included, against 0.5 mW in the power budget. The difference buys the
input noise at 1 MHz, which the jitter budget now counts, because the loop's
crossover has moved down to about 8 MHz.

Enable and start-up
-------------------

While ``en`` is low, the bias core is held off, the pass gate is pulled to
``vdd`` and ``vring`` is discharged to ``vss`` by an NMOS device. The block
then draws 11 to 15 uW, mostly the ``vref`` divider and the leakage of the
pass device.

When ``en`` rises, the core starts through its kick device within a few
nanoseconds. The bias filters take 3.2 us, far too long for a start-up, so a
pulse of about 100 ns after enable (an RC delay of 750 kOhm and 0.2 pF and a
NAND gate) closes switches across both filter resistors. The core's 45 uA
charges the 4 pF capacitors within the pulse. The pass gate is held at
``vdd`` until the filtered NMOS bias reaches a quarter of its final current,
because a second stage running on a fraction of its current is unstable. The
swing of ``x`` is clamped about 0.15 V above its normal level by a PMOS device
whose gate ``vcl`` sits two PMOS diodes below ``vdd``. ``vcl`` starts at 0 V
and rises slowly on 2 pF, so early in the start-up the clamp holds ``x`` low
and paces the rise of ``vring``. You can expect ``vring`` within 10 mV of
``vctrl`` 20 to 80 ns after ``en`` rises, with no overshoot.

Load and loop stability
-----------------------

The ring presents three things to the regulator: its mean supply current, the
slope of that current against ``vring`` (a conductance), and its switched
capacitance, the mean current divided by ``vring`` and the ring frequency. The
testbench measures all three with the transistor ring running on ``vring``.
The current hardly depends on the band, but the switched capacitance does.

.. list-table:: Ring as the load at tt, from ``signoff sim signoff/telduty.toml regulator --corner tt`` on commit 4f4c045 (schematic)
   :header-rows: 1

   * - ``vctrl``, V
     - Ring, mA
     - Slope, band 15 and band 0, mS
     - Switched capacitance, band 15 and band 0, fF
     - Ring frequency, band 15 and band 0, GHz
   * - 0.25
     - 0.016
     - 0.52, 0.50
     - 146, 620
     - 0.45, 0.105
   * - 0.35
     - 0.13
     - 2.06, 2.03
     - 184, 667
     - 2.06, 0.56
   * - 0.45
     - 0.41
     - 3.51, 3.68
     - 230, 751
     - 4.00, 1.22
   * - 0.55
     - 0.84
     - 4.78, 4.92
     - 274, 840
     - 5.53, 1.83

The loop crosses over where ``gm1 / Cc`` times the gain of the pass stage
(pass gm over the load conductance) reaches one. At the bottom of the window
the ring's own conductance is only 0.3 to 0.7 mS, so without the bleed's
conductance the output pole (the load conductance over the decoupling and
switched capacitance) moves down towards the crossover. The bleed's 1.5 to
4 mS holds it above, and the smaller pass device keeps the pass stage's gain
near one at the top of the window, where the crossover would otherwise move
towards the output pole. With the bleed's 1 pF returned to ``vss`` on a
patched copy of the block, so that the bleed is a plain current sink, the
loop-gain margin at the bottom of the ff window fell from 76 to 58 degrees and
the lowest margin at ff from 58.7 to 51.5 degrees (same command, ff).

Verification
------------

The testbench ``benches/ldo.py`` is a command bench. It works at four points
of the control window, 0.25 V, the start and middle of its upper two thirds,
and ``vdd`` - 0.15 V, and in bands 0 and 15, the extremes of capacitance.

At each point and band the regulator feeds the transistor ring, whose outputs
carry 5 fF each and whose level shifter runs from its own supply. ``vctrl``
comes from a source through 1 kOhm. The ring starts from alternating node
levels, and after it has settled ``vctrl`` steps up by 10 mV. Over whole
periods of the ring before and after the step the testbench takes the mean
ring current, the mean ``vring``, the ring frequency, the tracking error and
the regulator's power (the ``vdd`` current less the ring current, times
``vdd``). From these it derives the ring's slope and switched capacitance. The
overshoot of the step is read from ``vring`` averaged over an eighth of the
ring period, which removes the ripple of the eight node transitions of each
period. The overshoot gives the damping of a second-order loop and hence a phase margin.
A response without overshoot reads 76 degrees (critical damping), so the
step method cannot tell larger margins apart.

Each point's equivalent load (its mean current and slope about the measured
``vring``, and its switched capacitance as a capacitor to ground) then loads
the regulator alone for three small-signal analyses:

* the loop gain, with ``Rs`` opened to 1e15 ohm, ``fb`` driven through 1 F and
  held at its DC level through 1 kH from ``vring``; the margin is taken at the
  last frequency where the gain falls through one,
* the closed-loop bandwidth from ``vctrl`` to ``vring`` and the input
  capacitance at 100 MHz,
* the output noise density at ``vring`` from 1 MHz to 150 MHz by ``.noise``
  with the default sparse solver, so that the kit's BSIM-CMG model includes
  flicker noise. The equivalent load is noiseless, so the figure holds the
  regulator's own noise and leaves the ring's noise to the ring.

The margin at each point is the lower of the step's and the loop gain's, and
``pm_ring_deg`` is the lowest over all points. The step is the direct test: it
includes the ring's own dynamics, its frequency following ``vring`` and its
charge drawn edge by edge. It cannot resolve margins above 76 degrees, and at
ff it sees a crossover of several GHz through the ring's ripple. The loop gain
resolves those margins, and a large difference between the two would show
that the equivalent load misses something. Taking the lower of the two keeps
either method from passing a point that the other fails. The remaining runs
hold ``vctrl`` at ``vdd`` with band 15 running, which gives the
highest ``vring`` and ring frequency for the divider's bench, and start the
regulator from ``en`` at the top of the window with the ring's measured
current law and largest switched capacitance as its load.

Step timing
~~~~~~~~~~~

Each step run is timed from two quantities. The first is the regulator's
slowest time constant, that of the Miller capacitor and its series resistor,
0.6 ns at tt and scaled by ``rfac`` and ``cfac`` (0.86 ns at ss and 0.38 ns at
ff). After the ring starts and after the step, ``vring`` creeps towards its
level with this time constant. The window before the step opens four of them
after the start, which brings the tracking error within 0.1 mV of its settled
value, and the window after the step opens three of them after the step.

The second is the ring period that the testbench expects at the point and
band, from a table of the frequencies that it measured at each corner
(``EXPECTED_GHZ``). Each window lasts 1.65 expected periods, so that it holds
a whole period at any phase of the ring, also on a ring 10 % slower than
expected, and the means are taken over the whole periods inside it. The
largest time step is a fiftieth of the expected period, at most 25 ps at the
bottom of the window and 12.5 ps above it.

After each run the testbench measures the ring period from the median half
period of the whole run. If a window holds no whole period, or the time step
gives fewer than 45 steps a period, the run is repeated once with the timing of
the measured period. The testbench stops with an error if the repeat still
falls short, if a run holds fewer than three edges of the ring, and, before any
run, if a period needs a run longer than 80 ns or a time step below 1 ps. A run
that stops with a time step too small is repeated once at half the step. When
the ring or the regulator changes, you should copy the frequencies that the
testbench prints into the table, so that no run is repeated.

The operating point of each run is found by source stepping
(``gminsteps=0``). It takes about 300 iterations, against about 1,500 for the
default gmin stepping, and gives the same node voltages.

``tests/test_ldo_schedule.py`` checks the timing against known answers, and
checks that both windows hold a whole period at every phase of the ring. Each
of twelve faults put into a copy of the timing code made it fail, among them
windows of half the length, a doubled time step, swapped bands, swapped
settling times, an odd number of half periods kept in a window, and a missing
limit on the run's length or time step. On the testbench itself, with the
expected frequency a third of the way up the tt window in band 0 set three
times too high, the run was repeated with the measured period and gave the
same figures (a margin from the step of 69.6 degrees against 69.7). With the
expected frequency at the bottom of the window set 20 times too high, the run
held one edge of the ring and the testbench stopped, and set 50 times too low
or 1,000 times too high, it stopped before the run.

Results
~~~~~~~

.. list-table:: Results from ``signoff sim signoff/telduty.toml regulator --corner CORNER`` on commit 4f4c045 (schematic)
   :header-rows: 1

   * - Figure
     - Limit
     - tt
     - ss
     - ff
   * - ``pm_ring_deg``, margin with the ring as the load
     - at least 45
     - 69.7
     - 70.8
     - 59.2
   * - ``pm_step_deg``, from the step alone
     -
     - 69.7
     - 70.8
     - 68.2
   * - ``pm_ac_deg``, from the loop gain alone
     -
     - 77.0
     - 77.3
     - 59.2
   * - ``noise_max_nv``, 1 to 150 MHz, nV/rtHz
     - at most 4.3
     - 2.58
     - 3.51
     - 1.98
   * - ``noise_1m_nv``
     -
     - 2.58
     - 3.51
     - 1.98
   * - ``noise_10m_nv``
     -
     - 2.41
     - 3.11
     - 1.86
   * - ``noise_150m_nv``
     -
     - 2.56
     - 3.53
     - 1.91
   * - ``bw_min_mhz``, upper two thirds of the window
     - at least 100
     - 718
     - 245
     - 2836
   * - ``track_mv``
     - at most 10
     - 1.36
     - 2.98
     - 1.86
   * - ``startup_ns``
     - at most 200
     - 42.7
     - 79.8
     - 19.1
   * - ``power_uw``, bleed included
     -
     - 1085
     - 1140
     - 1149
   * - ``cin_ff``
     -
     - 39.1
     - 38.4
     - 42.7
   * - ``vring_max_v``, ``vctrl`` at ``vdd``, band 15
     -
     - 0.642
     - 0.600
     - 0.678
   * - ``ring_max_ghz``, at ``vring_max_v``
     -
     - 6.42
     - 4.68
     - 8.33

The lowest margin at ff is at two thirds of the window with band 15, where the
loop crosses over at 5.5 GHz. There the step reads 71.5 degrees, because the
average over an eighth of the 5.5 GHz ring period also smooths a response of
that speed, and the loop gain's 59.2 degrees is the figure. The noise is largest at 1 MHz at the bottom of
the ss window, and is set there by the thermal noise of the input pairs and
their mirrors. The regulator contains 54 transistors.

Timing and cost
~~~~~~~~~~~~~~~

The table compares the figures of the rows before and after the step timing
followed the ring period. The old figures come from
``signoff sim signoff/telduty.toml regulator --corner CORNER`` on commit
a415c7f, the new ones from the same command on commit 4f4c045, both on the
schematic. The settled reference is a copy of the testbench of commit ca81371
with 8 ns of settling before the step and 6 ns after it, windows of five half
periods, 80 steps a period and a largest step of 12.5 ps, run by hand with the
corner's settings. It is not part of the sign-off.

.. list-table:: Figures of the rows before and after the step timing followed the ring period (schematic)
   :header-rows: 1

   * - Figure
     - Corner
     - a415c7f
     - 4f4c045
     - Settled reference
   * - ``pm_ring_deg``
     - tt
     - 69.4
     - 69.7
     - 69.2
   * - ``pm_ring_deg``
     - ss
     - 71.0
     - 70.8
     - 70.4
   * - ``pm_ring_deg``
     - ff
     - 59.5
     - 59.2
     - 59.2
   * - ``noise_max_nv``
     - tt
     - 2.580
     - 2.580
     - 2.580
   * - ``noise_max_nv``
     - ss
     - 3.514
     - 3.514
     - 3.514
   * - ``noise_max_nv``
     - ff
     - 1.982
     - 1.982
     - 1.982
   * - ``bw_min_mhz``
     - tt
     - 717.5
     - 717.5
     - 724.4
   * - ``bw_min_mhz``
     - ss
     - 242.9
     - 244.9
     - 243.6
   * - ``bw_min_mhz``
     - ff
     - 2836
     - 2836
     - 2836
   * - ``track_mv``
     - tt
     - 1.367
     - 1.363
     - 1.358
   * - ``track_mv``
     - ss
     - 1.946
     - 2.979
     - 3.061
   * - ``track_mv``
     - ff
     - 1.868
     - 1.863
     - 1.858
   * - ``startup_ns``
     - tt
     - 42.67
     - 42.67
     - 42.72
   * - ``startup_ns``
     - ss
     - 79.78
     - 79.83
     - 79.88
   * - ``startup_ns``
     - ff
     - 19.13
     - 19.13
     - 19.13
   * - Bench CPU time, s
     - tt
     - 96.4
     - 64.6
     - 247
   * - Bench CPU time, s
     - ss
     - 90.0
     - 68.9
     - 195
   * - Bench CPU time, s
     - ff
     - 115.9
     - 63.2
     - 333

The margin from the step moves by up to 1.4 degrees with the timing of the run
alone: a third of the way up the ss window in band 0 it reads 72.0 degrees here
and 70.7 degrees in the reference, at the same largest step. Margins within a
degree of each other therefore agree, and every ``pm_ring_deg`` above lies
within 0.5 degrees of the reference. The noise does not depend on the timing.
The bandwidth at the top of the window follows the ring's slope there, which
moves by 1.5 % with the placement of the windows (4.70 to 4.84 mS at tt in the
reference run), so bandwidths within 3 % agree, and the new figures lie within
1 % of the reference. ``track_mv`` at ss rose by 1.03 mV, because the old
figure was read before ``vring`` had settled (see Design failures). It now lies
within 0.1 mV of the reference at every corner. The start-up run did not
change.

The CPU times are those that the testbench prints at its end. The new ones were
taken with a load average of 3 to 5 on the 8 cores, and repeated runs of the
same timing gave 62 to 65 s at tt, 62 to 69 s at ss and 63 to 75 s at ff. The
old testbench, run by hand at tt under the same load, took 96.5 s. Of the
saving, about 20 s a corner comes from source stepping, which finds each
operating point in about 300 iterations instead of 1,500, and the rest from
windows of whole periods at each point's own period and from the first run at
the bottom of the window no longer stopping at a 50 ps step.

Design failures
---------------

Bias noise at 150 MHz
~~~~~~~~~~~~~~~~~~~~~

The first version gave 20 nV/rtHz at 150 MHz at ss, almost all from the bias
core through the second-stage current source, where the loop gain is too low
to suppress it. RC filters of about 20 ns on both bias lines removed it.

Start-up limit cycle
~~~~~~~~~~~~~~~~~~~~

At start-up ``vring`` overshot to 0.64 V at tt and then oscillated for
tens of nanoseconds. ``x`` sat at ``vdd`` while ``vring`` was low, and its
fall through the Miller capacitor kicked the pass gate on harder each time
``vring`` reached ``vctrl``. A clamp on ``x`` fixed it.

Clamp reference
~~~~~~~~~~~~~~~

A clamp referenced to a fraction of ``vdd`` leaked at ss, where the PMOS
threshold is low, and shifted the tracking by 11 mV, while at ff it clamped
too late. The reference is now two weak-inversion PMOS diodes below ``vdd``,
which follows the PMOS threshold as the second stage does.

Oscillation while the bias settles
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

With 2 pF bias filters the loop oscillated during start-up, because the
second stage ran on a fraction of its current and its pole fell below the
crossover. The pass gate is now held off until the filtered bias reaches a
quarter of its current.

Tail starved at high vctrl
~~~~~~~~~~~~~~~~~~~~~~~~~~

At ff the PMOS tail had only 60 mV across it at the top of the window and
delivered 156 uA instead of about 200 uA, which raised the noise. A wider
current switch and a tail at half the density keep it saturated.

Overshoot at light load
~~~~~~~~~~~~~~~~~~~~~~~

With a light load the start-up overshot ``vdd`` - 0.1 V by up to 50 mV at
ff, because nothing pulled ``vring`` back once the pass device had turned on.
A slower rise of the clamp reference (2 pF on ``vcl``) now paces the
start-up.

Bias noise at 1 MHz
~~~~~~~~~~~~~~~~~~~

With the noise measured from 1 MHz, the 20 ns filters were no longer enough:
at the bottom of the ss window the core's devices and the filter resistors
gave 7 to 9 nV/rtHz at 1 MHz. The first stage's gain at ss is only about 9,
because neither pair has much drain headroom at its end of the window, so
noise at the second stage's load and in the tail reaches the output. Filters
of 400 kOhm and 4 pF (100 kHz) took the noise at that point to 3.5 nV/rtHz.
The clamp reference and the bleed mirror were moved to the filtered lines,
and the ``vref`` filter grew from 0.2 pF to 2 pF, because noise on ``vref``
moves the split between the pairs.

Input noise
~~~~~~~~~~~

With the bias filtered, the pairs and mirrors at a 0.2 mA tail still gave
5 nV/rtHz at ss. A tail of 0.6 mA brings this near 3 nV/rtHz. Denser input
devices (300 or 200 fins instead of 533) would give the pairs more drain
headroom, but raised the noise to 3.9 and 4.5 nV/rtHz, because they lose more
gm per current than the stage gains.

Start-up with slow filters
~~~~~~~~~~~~~~~~~~~~~~~~~~

With 1.6 us bias filters the regulator had not started 300 ns after enable.
Switches across the filter resistors now close for about 100 ns after
enable. The core's current went from 15 uA to 45 uA, so that it charges the
filter capacitors within that pulse, and the kick device from 1 to 8 fins.

Enable-edge time step
~~~~~~~~~~~~~~~~~~~~~

The first pulse generator, a NOR gate of 20 nm devices, stopped the start-up
run at the 1 ns enable edge with a time step too small at ``vctrl``. A NAND
gate of 40 nm devices runs. With the control driven through 100 ohm, the
start-up run at ss also stopped at that edge with a largest time step of
100 ps, and runs at 50 ps.

Light ring load
~~~~~~~~~~~~~~~

The ring draws far less than the 0.5 to 6 mA assumed, so a pass device of
1000 fins ran in weak inversion, its gate sat within 0.1 V of ``vdd`` at light
load, and the second stage left saturation. The loop gain at the bottom of the
ss window was 22, and with the ring's switched capacitance as the load the
margin was 26 degrees at ff. A pass device of 240 fins keeps the gate near
0.44 V at light load. At 360 fins the margin at ff fell to 42 degrees.

Bleed without conductance
~~~~~~~~~~~~~~~~~~~~~~~~~

In a trial on the earlier sizing with the ring's equivalent load, an ideal
0.1 mA current sink as the bleed left the margin at the bottom of the window
at 31 to 34 degrees. It raises the pass device's gm without adding load
conductance, so the output pole stays below the crossover. An ideal sink that
behaves like a diode of 3.5 mS gave 74 degrees or more, which is why the
bleed's gate is coupled to ``vring``.

Compensation
~~~~~~~~~~~~

With the larger tail the series resistor of the Miller capacitor decides
the margin. At 250 ohm the zero sat above the crossover and the margin was
29 to 44 degrees. At 1 kOhm the flat gain above the zero moved the ff
crossover past the output pole (18 degrees). 500 ohm with 1.2 pF gives 66
degrees or more with the equivalent load.

Spurious crossover in the opened loop
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

At one point at ss the opened loop showed a gain above one up to 3.2 GHz,
although the closed-loop response at the same point gave a crossover near
670 MHz, and the node voltages of the two runs agreed. The cause was not
found. The testbench takes the crossover where the gain falls through one
for the last time.

Closed-loop estimate of the loop gain
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

The first testbench also took a margin from the closed loop as H / (1 - H).
The closed-loop gain is 1.0125 at low frequency (the pair switch adds a
common-mode path), so 1 - H is negative and the estimate is meaningless. The
step response with the running ring replaced it as the second method.

Time step with the ring running
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

With a largest step of 10 ps at 5.8 GHz (tt) and 5 ps at 7.7 GHz (ff) the
step response showed 27 % and 12 % overshoot, where 2 ps gave 0.0 % and
0.7 %. The ripple sampled at 17 to 26 steps a period no longer repeats every
eighth of a period, so the averaging leaves it in. The testbench now keeps 40
or more steps a period.

Operating point with a stiff control input
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

With ``vctrl`` driven through 100 ohm and 0.27 pF, a copy of the regulator
with a 250 ohm zero resistor failed to find the operating point of the
transient at the top of the ff window, with the ring's nodes held at their
starting levels (time step too small at ``vctrl``). Through 1 kOhm, as in the
ring's testbench, the same run starts.

Floating tail node at ff
~~~~~~~~~~~~~~~~~~~~~~~~

At ff a transient stopped with a time step too small. With the current
switch off, the NMOS tail node ``sn`` floated up to ``vdd``. A 2 uA keeper
holds it.

Windows too short for the retuned band 0
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

The step windows were set for the ring's first bands. Once the bands were
retuned, band 0 at ss ran near 0.4 GHz a third of the way up the window, and
the 1.7 ns window after the step held one edge of the last stage where the
testbench needs two, so the bench stopped at ss (CI on commit ad79906). The
windows were then lengthened by hand, and since commit ca81371 every window
follows the ring period expected at its point (see Step timing).

Operating point with the retuned ring at ff
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

With the retuned ring as the load, the operating point at ff failed at the
first upper point (time step too small at ``vctrl``, CI on commit ad79906).
The testbench now puts a 1 GOhm shunt on every node (``rshunt``), as the
closed-loop decks do, and the run starts.

Tracking read before vring settled
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

The windows before the step opened 0.6 ns after the ring started at the upper
points, while ``vring`` still crept towards its level with the 0.86 ns time
constant of the Miller zero at ss. ``track_mv`` at ss read 1.95 mV where a run
with 8 ns of settling gives 3.06 mV. The window now opens four of these time
constants after the start, and the testbench reads 2.98 mV.

Slope over a single half period
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

With windows of a single half period and 40 steps a period, the means over
the two halves of a period alternated by about 2 uA at the top of the tt
window. The slope read there was 4.95 mS against 4.75 mS in the settled
reference run, and ``bw_min_mhz`` at tt fell from 718 to 683 MHz. Windows of
whole periods gave 4.88 mS, and whole periods at 50 steps a period 4.77 mS,
which is the timing now used.

Time step at ff above the bottom of the window
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

At ff the step run a third of the way up the window in band 0 stopped with a
time step too small at ``vctrl`` at a largest step of 25 ps (at 0.57 ns) and of
20 ps (at 4.6 ns), and ran at 17 ps. The cause lies in the kit's
gate-tunnelling model at -40 C rather than in the regulator, since a plain
chain of kit inverters stops in the same way (not rerun here). The points above
the bottom of the window now run at 12.5 ps or less.

Ring far slower than expected at ss and -40 C
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

The step runs take their timing from the ring frequencies expected at the
corner. With ss devices at -40 C (0.665 V) band 0 runs at 23 MHz at the
bottom of the window instead of the 170 MHz expected at ss, so the first run
held one ring edge in 25.5 ns and the bench stopped. A run with fewer than
three edges is now repeated for a period of twice its length, and runs may
last 240 ns instead of 80 ns. The path is not taken at the three corners.

Disabled operating point at ss and -40 C
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

At the same crossing the small-signal deck's last operating point, with the
regulator disabled, failed in gmin and source stepping (``xreg.enb``). The
deck now sets 1 GOhm node shunts (``option rshunt``) just before that
operating point, after every small-signal analysis, so the analyses are
unchanged. At ss every figure of the bench stayed the same, and only the
printed disabled supply power moved from 12.3 to 12.4 uW (``signoff sim
signoff/telduty.toml regulator --corner ss`` on 5f61fe3 and on e438e17,
schematic). With ss devices at -40 C the bench then reads a phase margin of
69.6 degrees, 2.48 nV/rtHz, 762 MHz, 0.50 mV tracking and a 60.3 ns start-up
(on cdad631, 141 CPU seconds).

Noise at 1 MHz with low passives
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

With ss devices and R and C 20 % low (125 C, 0.665 V) the noise at 1 MHz at
the top of the window was 4.45 nV/rtHz, so ``regulator_noise`` was missed.
The bias filters of 400 kOhm and 4 pF then have their corner at 156 kHz
instead of 69 kHz at ss, and let more of the core's noise through. The same
small-signal deck with only the filters at their ss values gave 3.71 nV/rtHz.
The filter resistors are now 800 kOhm (50 kHz at tt, 78 kHz with both
passives low), and the crossing reads 3.95 nV/rtHz at the same point (on
cdad631, 40 CPU seconds). The case is kept as the row
``regulator_noise_low_rc``.

At ss the rows moved by less than 1 %: phase margin 70.83 to 70.82 degrees,
noise 3.514 to 3.515 nV/rtHz, bandwidth 244.9 to 243.4 MHz, tracking 2.979
to 2.970 mV and start-up 79.83 to 79.88 ns (``signoff sim
signoff/telduty.toml regulator --corner ss`` on 5f61fe3 and on cdad631,
schematic). The supply power moved from 1140 to 1134 uW as well. The likely
cause, not checked further, is the gate leakage of the filtered devices,
which drops twice as much across the larger resistors. Against the figures
of commit 4f4c045 in the table above, tt and ff moved as little: at tt 69.7
degrees, 2.553 nV/rtHz (2.580), 712.8 MHz (717.5), 1.376 mV (1.363) and
42.72 ns (42.67), at ff 59.31 degrees (59.2), 1.963 nV/rtHz (1.982), 2826 MHz
(2836), 1.863 mV and 19.13 ns (``signoff sim signoff/telduty.toml regulator
--corner CORNER`` on 4daaeec, schematic).

