Pulsewidth modulator and output buffer
======================================

Design
------

The modulator (``blocks/pwm.sp``) sets the duty of the ring clock with the
6-bit code M from the duty logic. The output is set by a rise path timed from
the input's rising edge and reset by a fall path timed from the input's
falling edge, so the code moves only the falling edge.

The fall path has three current-starved stages (``pwm_stage``). In each stage a
mirror nmos discharges the node ``x`` at a fixed current when the stage input
rises, and a mirror pmos charges it back when the input falls. Six capacitors
load ``x``, binary weighted from 0.25 fF to 8 fF (times ``cfac``), each with its
bottom plate tied to vss by an nmos switch of 2 fins per 0.25 fF. Bit k enables
the 2^k unit capacitor in all three stages, so a code step adds 0.75 fF to the
fall path. A disabled capacitor floats on its bottom plate, whose own
capacitor is 0.6 of the load, so every disabled load keeps the same fraction of
its value and the coarse steps equal the sums of the fine steps.

The stage current comes from a capacitor pump clocked by the input. Two 20 fF
capacitors are charged to vdd and emptied into a diode-connected nmos on
alternate half periods, which gives the diode a current of 2·C·(vdd − vbn)·f.
The stages mirror it three times. A code step therefore delays the falling
edge by a fixed fraction of the clock period, and the spread of ``cfac`` and of
the transistors largely cancels. The mean step is 1.15 ps at ff and 1.30 ps
at ss (table below), where an inverter driving the same kind of capacitor gave
2.6 times more delay per femtofarad at ss than at ff.

The rise path copies the fall path with a fixed 14 fF on each stage, which puts
code 32 near 50 % duty on the pin. Each path ends in a pulse generator three
inverter delays wide. The set pulse turns on an 8-fin pmos and the reset pulse a
4-fin nmos on ``out``, and a 1-fin keeper holds ``out`` in between. The rise and
fall paths share the pump, so the code reaches the rising edge only through the
bias, by up to 1.7 ps over a run at ff (``rise_span_ps``).

The output buffer (``blocks/obuf.sp``) is four inverters tapered by about
three (2/1, 6/3, 16/8 and 40/20 pmos/nmos fins). Its edges into the pin load
take 9 ps rising and 13 ps falling (20 % to 80 %, tt). The converter senses
``clk_out``, so the buffer's own duty error is corrected by the loop.

The modulator has 282 transistors (258 before the first bank's feedback, 201 before the code
check and second bank, 174 before the switched capacitors).

.. list-table:: Ports
   :header-rows: 1

   * - Port
     - Direction
     - Function
   * - ``in``
     - in
     - Ring clock after the level shifter, full ``vdd`` swing, about 0.5 fF
   * - ``m5`` to ``m0``
     - in
     - Code M, ``m5`` the MSB, a larger M gives a longer high time; each pin drives a 1-fin
       inverter, a 1-fin transmission gate and a 2-fin check transistor
   * - ``out``
     - out
     - Shaped clock to ``obuf``
   * - ``vdd``, ``vss``
     - supply
     -

Timing of a code change
-----------------------

The code passes two banks of six latches. The first bank follows the code pins
while the input is high and holds from two gate delays after the input's falling edge. Each of
its bits has a clocked inverter from ``k`` back to ``h``, which is off while the bank follows
and on while it holds. The pair then regenerates, so a bit caught mid-swing is pushed to a rail
before the check ends. The second bank is dynamic. From
then until ``z1`` (the first output of the rise path) falls, about one stage delay later, a
check node ``ok`` is discharged by any bit whose live value differs from the held one. ``ok``
is precharged while the first bank follows, and when ``z1`` falls it is cut off from the
check, so it keeps its value for the rest of the cycle. The second bank copies the first
while the input is low, from one gate delay after ``z1`` falls, and only if ``ok`` is still
high. Its outputs drive the lines ``e5`` to ``e0`` into the stage latches, which are as
before: a stage takes its lines only while its ``x`` is below about 0.15 V, so its switches
change only between its loaded falling edge and its next rise.

A code that the first bank caught with some bits old and some new differs from the pins once
they settle, so it is never copied, and the stages keep the code they had. The first bank
takes the settled code in the next high phase. The lines into the stages therefore carry only
codes that the pins held, whatever the phase of the change. The first bank opens only after
the second has shut, so no path runs from the pins to the stages.

The second bank changes the lines about one stage delay after the input falls. The last stage
has closed by then (at ss its ``x`` rises past 0.15 V 0.43 of a period after the input's rising
edge at codes 15 and 16, and the code sweep shows no disturbance up to code 63), and the first
stage closes only after the next rising edge, so no stage samples a moving line.

.. list-table:: Where a code change lands (phases from the input's rising edge)
   :header-rows: 1

   * - Change arrives
     - Falling edge with the new code
   * - while the input is high (0 to 0.5)
     - the next cycle
   * - in the check, from the first bank's closing until ``z1`` falls (about 0.52 to 0.65 at
       tt, 0.67 to 0.75 at ss, both at commit 26e22e6)
     - rejected, taken in the next high phase, so two cycles later
   * - while the input is low after ``z1`` falls
     - two cycles later

The old bank held from the input's rising edge, so a change in the input's low phase now
lands one cycle later than before. In the runs at all three corners no falling edge took an
intermediate code, and the rising edge does not move with the code beyond the bias effect
above.

The check needs the code bits to settle within the time from the first bank's closing to the
fall of ``z1`` (about 35 ps at tt), which the logic's flops meet by far. It needs each held
bit to reach a rail before ``z1`` falls, which the feedback provides (see "First bank
closing slowly at ss"). It also assumes that the code does not change twice within a period,
which the logic's 75 MHz update guarantees
(48 periods at 3.6 GHz): a change that arrives just as ``z1`` falls can leave ``ok`` part-way
and copy part of the held code, which is harmless only when the held code equals the last one
copied.

Testbench
---------

``benches/modulator.py`` drives ``in`` at 3.6 GHz from a trapezoid with 20 ps edges through
an RC of 5 kΩ and 2 fF and a kit inverter pair, with a 20-fin gate for the divider's input.
It loads ``clk_out`` with ``cload`` and a 4-fin inverter. Each code bit comes from a PWL
source with 20 ps edges through the same RC, straight into the modulator's pins. The
supplies ramp from zero in 10 ps, and the first 11 periods let the pump settle (at ss the
rising edge is still 0.3 ps early at the eighth period).

The code sweep steps through all 64 codes, one period each, each change 0.2 of a period after
the source's rising edge, while the first bank follows, and takes each code's settled edges
from the period after its change. The phase sweep then takes the pairs 31 and 32, 15 and 16,
47 and 48, 7 and 8, 32 and 48, and 0 and 63. In each of 8 periods it moves the pair up at one
phase, (j + (k + 0.5)/6)/8 of a period after the source's rising edge for pair k, and back down
half a period later, so that every phase sees both directions. The six pairs together try the
period every 5.8 ps. Each pair first holds its low code for a cycle. The code bank samples
once a period, so a change is tested against the sampling instant that follows it. Every
falling edge of the phase sweep is checked against the interval between the pair's settled
edges (``land_excess_ps``). Edge times are taken against the input's rising edge at half
supply, and output edges are paired with the input cycle that starts them.

Run it with ``signoff sim signoff/telduty.toml modulator --corner tt``. The run has 143 periods
at a 2 ps step, which is both the ceiling and the print step.

The step and the sources were chosen by the runs below, all on the design before the code
check. The whole runs used the bench of commit 2660f60 through signoff, or its deck with only
the ``tran`` line changed. The 30-period runs and the stops used its working versions with 8
settle periods, run with the corner's parameters set as signoff sets them.

.. list-table:: Step ceiling against cost and accuracy
   :header-rows: 1

   * - Run
     - Result
   * - 2 ps, tt, ss and ff
     - ran through, 188, 170 and 195 s of CPU time
   * - 4 ps and 6 ps, tt and ss, 30 periods
     - ran through at 0.81 and 0.61 s a period, against 1.4 s at 2 ps
   * - 1 ps, same decks, tt and ff
     - 284 and 342 s; against 2 ps, ``step_ps_max`` 1.435 and 1.872 ps (2 ps: 1.470 and
       1.885), ``step_ps_min`` 0.911 and 0.714 ps (0.884 and 0.592), ``range_ps`` 75.11 and
       72.29 ps (75.10 and 72.17), ``rise_step_ps`` 0.436 and 1.102 ps (0.417 and 1.127),
       duty range 35.58 to 62.48 % and 38.11 to 63.61 % (35.63 to 62.52 and 38.15 to 63.60)
   * - 4 ps, tt
     - 118 s, but the code sweep's steps spread from 0.74 to 1.89 ps (0.91 to 1.44 ps at 1 ps)
   * - 6 ps, ss
     - 80 s, steps from 0.67 to 2.27 ps (0.95 to 1.59 ps at 2 ps)
   * - 6 ps, tt
     - stopped 55 ps into the run
   * - 3 and 4 ps, ff
     - stopped after 1.3 and 1.7 ns

At ff, straight sources, the earlier squared sine, Gear integration, ``xmu`` from 0.1 to 0.3,
``reltol`` 1e-4 and ``itl4`` from 3 to 6 all stopped at 2 to 4 ps. A ``chgtol`` of 1e-18 or
1e-17 let the truncation error set the step and ran at a 4 ps ceiling, but took 344 and 421
points a period, more than a 1 ps ceiling (281).

Bench cost
~~~~~~~~~~

A block bench may take 2 CPU minutes a corner in CI. The bench needs 64 sampled periods for the
codes and, with two changes a period, 48 for the phase sweep, and a step of 2 ps or less to
keep the steps within a tenth of a picosecond. The table gives its cost at commit c38704c
(``signoff sim signoff/telduty.toml modulator --corner CORNER``, schematic), run beside the
converter bench on the shared machine with five or six of its eight cores busy.

.. list-table:: Cost of the bench at commit c38704c
   :header-rows: 1

   * - Corner
     - tt
     - ss
     - ff
   * - Accepted steps
     - 22,598
     - 22,598
     - 22,598
   * - Newton iterations
     - 83,419
     - 78,428
     - 86,250
   * - CPU time of the bench
     - 123.9 s
     - 96.4 s
     - 101.2 s

Every corner takes the same steps, because the ceiling and the sources' breakpoints set all of
them. A period takes 139 steps at the 2 ps ceiling, about 11 more for the four corners of the
clock and about 7 more for each code change, since ngspice restarts with a short step after
every breakpoint. The 10 periods before the sweep take 1,513 steps, the code sweep's 64 periods
10,041, the phase sweep's 66 periods 10,592 and the last 3 periods 451. Nearly all of the time is
spent in the kit model (112 of 124 s at tt), at about 4 to 5 µs for one transistor in one
iteration. In CI on commit 504758a, whose modulator bench is the same, it took 3.9 to 4.5 CPU
minutes a corner (design review, R26), so an iteration there took about twice as long.

To take 2 CPU minutes in CI the bench would need about half of these iterations, and the
schedule cannot give that. With the settling periods and the held periods before each pair
the run cannot be much shorter than 130 periods, some 20,500 steps at 2 ps, 9 % fewer than
today. The ceiling cannot be raised. A 2.5 ps ceiling (the bench of c38704c with only ``STEP``
changed, not committed) took 18,682 steps and 71,739 iterations at tt, 14 % fewer, but moved
single falling edges of the code sweep by up to 0.44 ps, ``step_ps_min`` from 0.90 to 0.81 ps,
``step_ps_max`` from 1.55 to 1.62 ps and ``delay_ps`` by 0.3 ps. At ff it stopped at 24.2 ns
with "timestep too small" at ``srcrc``. Behavioural sources, which set no breakpoints, cost
more in the converter's runs (see the converter's note, Bench cost).

Cold start
----------

``tests/cases/startup.sp`` runs the modulator, the output buffer and the
converter together for 20 ns from a ``uic`` start with vdd at full from time
zero, the code stepping and jumping every 2.5 ns and ``sel`` toggling every
1.2 ns, with the settling run's integration (trapezoidal, KLU, 4 ps ceiling).
Run it with ``signoff sim signoff/telduty.toml startup --corner ff``. No row uses
it, so CI does not run it.

The results come from ``signoff sim signoff/telduty.toml startup --corner CORNER``
on the schematic, tt and ss at commit 26e22e6 and ff on the design before the code check.

.. list-table:: Cold start, 20 ns
   :header-rows: 1

   * - Corner
     - Result
   * - tt
     - ran the 20 ns, last falling edge of ``clk_out`` at 19.79 ns, 235 s of analysis
   * - ss
     - ran the 20 ns, last falling edge at 19.83 ns, 186 s of analysis
   * - ff
     - stopped 86 ps after the start with "time step too small" at a node of the
       deck's own select driver, as the converter's chain first propagated

The ff stop is described in the converter's note. A variant of the deck whose
inputs came through resistors ran the whole 20 ns at ff with a 3 ps ceiling.

Results
-------

The figures come from the schematic, from ``signoff sim signoff/telduty.toml modulator
--corner CORNER`` at commit 2ed820a (2 ps step), run at ss first and then tt and ff side by side.
The CPU time is ngspice's analysis time and depends on the load of the machine. The
bench at commit 26e22e6, before the first bank's feedback, took 218 to 262 s.

.. list-table:: Bench figures at 3.6 GHz
   :header-rows: 1

   * - Figure
     - tt
     - ss
     - ff
   * - ``step_ps_min`` to ``step_ps_max``
     - 0.90 to 1.55
     - 1.02 to 1.53
     - 0.63 to 1.83
   * - ``step_ps_mean``
     - 1.19
     - 1.30
     - 1.15
   * - ``step_pct``
     - 0.60
     - 0.56
     - 0.71
   * - ``range_ps`` (below and above code 32)
     - 75.1 (39.8, 35.2)
     - 82.0 (45.4, 36.6)
     - 72.3 (35.8, 36.5)
   * - ``duty_min_pct`` to ``duty_max_pct``
     - 35.9 to 62.8
     - 33.8 to 63.4
     - 38.1 to 63.7
   * - ``duty_mid_pct``
     - 50.0
     - 50.1
     - 50.6
   * - ``rise_step_ps``
     - 0.57
     - 0.73
     - 1.06
   * - ``land_excess_ps``
     - 0.23
     - 0.23
     - 0.37
   * - ``delay_ps``, rising edge
     - 189
     - 232
     - 159
   * - ``power_uw``, modulator and buffer
     - 390
     - 375
     - 408
   * - CPU time of ngspice
     - 265 s
     - 277 s
     - 272 s

The same design was checked at 1 ps against 2 ps on the bench's deck of the commit before the
last bench change (each pair started without the held cycle), with only the ``tran`` line
changed. The 2 ps figures are in brackets.

.. list-table:: 1 ps against 2 ps, same deck
   :header-rows: 1

   * - Figure
     - tt
     - ss
     - ff
   * - ``step_ps_min`` to ``step_ps_max``
     - 0.91 to 1.55 (0.86 to 1.49)
     - 1.02 to 1.56 (1.00 to 1.59)
     - 0.73 to 1.82 (0.68 to 1.89)
   * - ``range_ps``
     - 75.14 (75.02)
     - 81.96 (81.91)
     - 72.35 (72.34)
   * - ``duty_min_pct`` to ``duty_max_pct``
     - 35.60 to 62.57 (35.63 to 62.57)
     - 33.43 to 63.07 (33.47 to 63.09)
     - 37.97 to 63.54 (38.03 to 63.60)
   * - ``rise_step_ps``
     - 0.53 (0.50)
     - 0.44 (0.43)
     - 1.08 (1.08)
   * - ``land_excess_ps``
     - 0.32 (0.43)
     - 0.27 (0.34)
     - 0.57 (0.67)
   * - CPU time of ngspice
     - 366 s (225 s)
     - 330 s (228 s)
     - 365 s (223 s)

At 2 ps the largest step is within 0.08 ps of the 1 ps run and the range within 0.12 ps, but
``land_excess_ps`` carries about 0.1 ps of noise from the step. In these decks the first edge of
each pair followed a long jump, which put up to 0.67 ps on ``land_excess_ps`` at ff (see the
last design failure). No 1 ps run of the final deck was made.

``modulator_land`` is met at every corner. At commit 26e22e6 it was 0.24, 1.73 and 0.27 ps at
tt, ss and ff, and the ss figure came from a toggle of 15 and 16 that the first bank caught
part-way (see "First bank closing slowly at ss"). The feedback moved ``rise_step_ps`` at ss from
0.47 to 0.73 ps, within its limit of 2 ps. ``duty_range_high`` (at least 65 %) is missed at
every corner, and ``duty_range_low`` (at most 35 %) is met only at ss, as at commit 26e22e6,
where ``duty_min_pct`` was 35.6 % at tt and 38.0 % at ff. The coarse steps at ff are the largest, because the wire load on each bottom plate does not
scale with ``cfac`` as the plate capacitors do.

The check was made to fail on a copy of the block with the check's foot transistor held off,
so that ``ok`` never falls and every held code is copied. The bench's deck of commit 26e22e6 at
tt, with only the block swapped, then gave ``land_excess_ps`` 18.8 ps (a toggle of 31 and 32).
With the pairs' phases not yet offset, the same copy had passed at 0.18 ps, because the 8 phases
fell either side of the first bank's closing. A one-off deck toggling 31 and 32, and 15 and 16,
every period at phases 0.50 to 0.54 of a period after the input's rising edge, in 1.4 ps steps,
put edges up to 35 ps outside with the copy and at most 0.17 ps outside with the block (tt,
2 ps).

Design failures
---------------

Switched capacitors behind an inverter
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

The first cut put linear capacitors behind switches on the 2-fin inverters of
the previous design. In a test deck of one stage, a capacitor added 8.9 ps/fF at
ss and 3.4 ps/fF at ff, a spread of 2.6 from the devices and ``cfac`` together.
With 63 steps, a range of 66 ps at ff then needs steps of 2.7 ps at ss, above the
2.5 ps that the duty budget allows. Longer switches hid part of each capacitor
at ss and cut the spread to about 1.9, but the steps then varied with the code
by up to a factor of 1.7. The stages are now current-starved from the
clock-driven pump.

Pump with nmos transfer switches
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

With nmos switches alone emptying the pump capacitors into vbn, the gate drive
at ss (vdd − vbn, about 0.3 V) was too low to finish the transfer, and the
pump gave 7.6 µA at ss against 16.7 µA at ff. Each transfer switch is now an
nmos and pmos pair.

Code sampled by each stage
~~~~~~~~~~~~~~~~~~~~~~~~~~

With the stage latches fed straight from the code inputs, each stage closed
while a slow code edge was still passing, and a change within about 30 ps of
any of the three closings gave a mixed load in that stage. A step from 31 to 32
then moved one falling edge 12 ps outside the two codes' edges (tt). The code
bank now feeds the stages, so only its own closing can catch a changing code.

Bank open from the input's falling edge
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

The bank was first open for the whole low phase of the input. At ss and high
codes the last stage closes after the input has fallen, so a change just
after the input's falling edge reached that stage while it closed, and a toggle
of 31 and 32 gave one falling edge 13 ps outside the two codes' edges. The bank
now also waits for the last stage's ``x`` to rise.

When a change waited for the bank, the bank's opening came right behind the last
stage's own closing, so at high codes the last stage could still catch the lines
moving. With changes 0.2 of a period after the source's rising edge, the sweep's
steps at ss ranged from −1.5 to 3.7 ps above code 30. The bank now waits two
more inverter delays.

Window opening at the trip point
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

The stage latches were first opened by ``y``, as soon as ``x`` crossed half
supply. A capacitor disabled while ``x`` was still near 0.35 V kept that
voltage on its floating plate, which then fell below vss with ``x`` and clamped
through the switch. The steps at the coarse transitions came out 0.75 to 0.9 ps
larger than the fine ones (tt). The window now opens below about 0.15 V, and at
tt the coarse steps are within the spread of the fine ones.

Pump ripple
~~~~~~~~~~~

With 50 fF on vbn, vbn rippled by 47 mV each half period, and a later falling
edge saw a lower current. The steps rose from 1.1 ps at low codes to 1.5 ps and
fell to 0.85 ps at high codes (tt, 4 ps ceiling). Each bias node now carries
100 fF, and the steps at tt lie between 0.91 and 1.45 ps.

One bank for the code
~~~~~~~~~~~~~~~~~~~~~

With a single bank that held from the input's rising edge, a change that arrived while the
bank closed was held with some bits old and some new, and the mixed code set one whole cycle.
In the 2 ps bench at commit 2660f60 a toggle of 31 and 32 put a falling edge 24.7 ps outside
the two codes' edges at tt (30.2 ps in the same deck at 1 ps). The code is now checked
against the pins after the first bank holds and passed on by a second bank only if it
matched.

Check frozen at its foot
~~~~~~~~~~~~~~~~~~~~~~~~

The transistor that ends the check first sat between the check's common source and vss. A
mismatch after ``z1`` fell then still shared the charge of ``ok`` with the discharged source
node, ``ok`` dropped part-way and the second bank copied part of a code. A toggle of 31 and 32
0.73 of a period after the input's rising edge gave a falling edge 13.9 ps outside (tt, 2 ps
step, one-off deck). The transistor now cuts ``ok`` off from the check at the top.

First bank clocked from the fall path
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

The first bank's clock first came from ``f2`` through two inverters. ``f2`` drives the first
stage's switches and is slow, so at ss the bank held only 51 ps after the input fell, 19 ps
before ``z1`` fell. A change half a period into the cycle was caught part-way, ``ok`` was still
falling when the second bank opened, and a falling edge landed 19.5 ps outside (ss, bench).
The first bank is now shut by ``f0`` through a NOR gate that also keeps it shut until the
second bank has shut, and the check's transistors have two fins.

First bank closing slowly at ss
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

At ss the first bank shut slowly: ``cbb`` rose from 0.62 to 0.70 of a period after the
input's rising edge, about 50 ps after the input fell, because the NOR's 1-fin nmos and the
2/1-fin inverter after it drove 12 latch gates, the precharge and the 4-fin foot. A code change
at 0.56 of a period, whose bits at the pins take about 50 ps to swing through the bench's RC,
was then held with every bit near mid-supply (0.33 V and 0.42 V against 0.665 V). Held bits
near mid-supply drive the check only weakly, so ``ok`` had fallen only to 0.39 V when ``z1``
froze it. The second bank then copied the held levels, and the falling edge came 1.73 ps before
the old code's edge (ss, commit 26e22e6, 15 to 16 at the pins and back).

The NOR's nmos on ``f0`` now has 3 fins and the inverter to ``cbb`` 6/3 fins, and each bit of
the first bank has a clocked inverter from ``k`` back to ``h``, so a held bit regenerates to a
rail while the check runs. Either rail is safe, because a bit that settles to the old value is a
mismatch that discharges ``ok`` fully, and a bit that settles to the new value matches.
``land_excess_ps`` at ss fell to 0.23 ps (commit 2ed820a, results table). The bench saves only
``in``, ``clk_out`` and the supply current, so the new closing time of the bank was not measured.

The first cut used a plain weak inverter (1 fin, 40 nm) from ``k`` to ``h`` and drivers of 2 and
4/2 fins. In the bench (``signoff sim``, schematic, that block uncommitted) it gave 0.17 ps at ss
and 0.27 ps at tt, but at ff every code came out as code 0 (``range_ps`` 0.07 ps). A copy of the
bench's ff deck cut to 4.6 ns and saving the first bank's nodes, run with ngspice alone, showed
why: the inverter held ``h`` against the pin, which through the bench's 5 kΩ rose only to 0.53 V
while ``h`` stayed at 0.29 V, so the bank never took a 1. The feedback is now clocked, so it
never fights the pin. In the same cut deck with the clocked feedback, ``h0`` followed the pin
and ``e0`` took each change of the sweep.

Simulation at ff
~~~~~~~~~~~~~~~~

At ff, ngspice stopped with "time step too small" at 2, 3 and 4 ps ceilings, a few hundred
picoseconds after the start, at nodes of ordinary inverters (the bench's own driver included).
The kit model causes it, not the modulator: a chain of kit inverters stops the same way at
-40 C, and runs with the gate current model turned off in a diagnostic copy of the model file.
The kit model may not change. With the sources through an RC of 10 ps and the print step equal
to the ceiling, the bench runs through at ff at 2 ps, and stops at 3 and 4 ps (also at tt at 6
ps). The options that were tried are listed under Testbench.

The bench at a 1 ps ceiling cost 373 to 460 s of CPU time a corner. At 2 ps it costs 220 to 280 s
in CI, and 96 to 124 s on a machine with fewer busy cores, still above the 2 CPU minutes that a
block bench may take in CI (see Bench cost).

Bench phase sweep out of order
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

In the first version of the two-changes-a-period sweep, the last change of each pair came after
the next pair's first change, and ngspice took the PWL with times out of order. A unit test of
the schedule caught it. Of the runs above, only the 4 ps run at tt and the 6 ps run at ss
had that schedule, and only their code sweeps are quoted. Each pair now also holds
its low code for one cycle before its first change, because the first edge after a long jump
(15 to 47) landed 0.67 ps before the settled edge at ff and was counted against the pair.

Twice the wire load (open)
~~~~~~~~~~~~~~~~~~~~~~~~~~

With 0.3 fF on every local net the step from code 31 to 32 grew to 3.39 ps at tt (1.55 ps at
0.15 fF), and ``step_ps_max`` reached 2.66 ps at ss and 3.62 ps at ff, above the 2.5 ps row,
while the smallest fine step fell from 0.90 to 0.65 ps at tt. The wire on each bottom plate is
the same for every bit, so the small bits keep a larger share of their value when disabled,
and the coarse steps exceed the sums of the fine ones. Bits built from 2^k unit capacitors,
each with its own switch and bottom plate, would keep the bank binary under any wire load.

At ss a toggle of 31 and 32 put one falling edge at code 63's edge, 34.7 ps outside
(``land_excess_ps``). The second bank copied a mixed code, the hazard of the first bank closing
slowly at ss above, so the held bits no longer regenerate before ``z1`` ends the check. Neither
change has been tried (Wire-load report, Analysis).

A mixed code passed with ss devices and low passives (open)
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

With ss devices and R and C 20 % low (125 C, 0.665 V) ``land_excess_ps`` is
31 ps, so ``modulator_land`` is missed (``signoff sim signoff/telduty.toml
modulator --corner ss --at rfac=0.8 --at cfac=0.8`` on 25e6037, schematic).
In the toggles of 31 and 32, one falling edge landed at 391.19 ps, the
settled edge of code 63, against 358.35 and 360.19 ps for 31 and 32. A copy
of the deck that saves the retiming nodes and stops after that cycle showed
the sequence, with phases counted from the input's rising edge. In the cycle
before, the change back to 31 crossed mid-supply at the pins at 0.576 of a
period, 30 ps before the first bank shut (``cbb`` rising at 0.625). The bank
caught bit 5 at 0.40 V and bit 4 at 0.41 V, and their clocked inverters
brought both to 1 only by 0.75, so the bank held 63. Driven by these
mid-supply bits, the check took ``ok`` only from 0.66 V to 0.35 V before
``z1`` froze it at 0.72. The enable gate took 0.35 V as high, the second
bank opened at 0.90 and copied 63, and the next falling edge came at code
63. This is the failure of "First bank closing slowly at ss" again, at a
corner where the regeneration is slower than the check window. The fix is
open. Raising the enable gate's threshold for ``ok`` alone (its pmos on
``ok`` from 1 to 4 fins, one-off copy of the deck) left the edge at 391.19
ps, so faster regeneration of the held bits, or a check window that lasts
until they have settled, is the next thing to try.
