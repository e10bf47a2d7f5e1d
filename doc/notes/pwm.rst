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
the transistors largely cancels. The mean step is 1.15 ps at ff and 1.29 ps
at ss (table below), where an inverter driving the same kind of capacitor gave
2.6 times more delay per femtofarad at ss than at ff.

The rise path copies the fall path with a fixed 14 fF on each stage, which puts
code 32 near 50 % duty on the pin. Each path ends in a pulse generator three
inverter delays wide. The set pulse turns on an 8-fin pmos and the reset pulse a
4-fin nmos on ``out``, and a 1-fin keeper holds ``out`` in between. The rise and
fall paths share the pump, so the code reaches the rising edge only through the
bias, by up to 0.9 ps.

The output buffer (``blocks/obuf.sp``) is four inverters tapered by about
three (2/1, 6/3, 16/8 and 40/20 pmos/nmos fins). Its edges into the pin load
take 9 ps rising and 13 ps falling (20 % to 80 %, tt). The converter senses
``clk_out``, so the buffer's own duty error is corrected by the loop.

The modulator has 201 transistors (174 before the switched capacitors).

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
     - Code M, ``m5`` the MSB, a larger M gives a longer high time, one 1-fin inverter each
   * - ``out``
     - out
     - Shaped clock to ``obuf``
   * - ``vdd``, ``vss``
     - supply
     -

Timing of a code change
-----------------------

The code passes a bank of six dynamic latches that is open while the input is
low and the last stage's ``x`` is high, two inverter delays late. It holds from
the input's rising edge, or from shortly after the last stage's loaded falling
edge if that comes first. Its outputs feed a latch in each stage, open while
that stage's ``x`` is below about 0.15 V, which a skewed inverter (8-fin pmos
against a 2-fin, 60 nm nmos) detects. A stage's switches therefore change only between its loaded falling
edge and its next rise, when no edge is in the stage and a switch shares no
charge with ``x``. The bank opens only after the last stage has closed and
closes before the first stage closes, so no stage samples a changing line.

A code that arrives while the bank is shut waits for it to open and then
reaches every stage for the next cycle. A code that arrives while the bank is
open also reaches every stage for the next cycle. So the falling edge moves to
the new code in the cycle after the change, and the rising edge stays where it
is.

Note that the bank is a sampler of an asynchronous bus. A change that arrives
while the bank closes can be held with some bits old and some new, and the
mixed code then sets one whole cycle. The bank closes at the input's rising
edge or just after the last stage's loaded falling edge, whichever comes
first, so where this window lies depends on the code and the corner. A one-off
run of the bench's deck at tt toggled 31 and 32 every two periods, the change
stepped by 2.2 ps from 37 ps before to 17 ps after the input's rising edge.
Changes from 6 ps before to 8 ps after that edge put one falling edge outside
the two codes' edges, by up to 39 ps (codes 0 and 63 held for a cycle), and
every other change landed within 0.1 ps. This window is the open part of the
design (``modulator_land`` in ``signoff/pending``).

Testbench
---------

``benches/modulator.py`` drives ``in`` at 3.6 GHz from a sine squared by a kit
inverter pair, with a 20-fin gate for the divider's input. It loads ``clk_out``
with ``cload`` and a 4-fin inverter. Each code bit comes from a PWL source with
20 ps edges through an inverter pair. The supplies ramp from zero in 10 ps, and
the first 12 periods let the pump settle.

The code sweep steps through all 64 codes, one period each, each change 0.2 of
a period after the source's rising edge, while the bank is shut, and takes each
code's settled edges from the period after its change. The phase sweep then
toggles 31 and 32, 15 and 16, 47 and 48, 7 and 8, 32 and 48, and 0 and 63, every
period, at 8 phases ((j + 0.5)/8 of a period after the source's rising edge),
both ways. Every
falling edge of the phase sweep is checked against the interval between the
pair's settled edges (``land_excess_ps``). Edge times are taken against the
input's rising edge at half supply, and output edges are paired with the input
cycle that starts them.

Run it with ``signoff sim signoff/telduty.toml modulator --corner tt``. The run
has 179 periods at a 1 ps step ceiling, because at ff ngspice stopped at 2 ps
(see Design failures).

Cold start
----------

``tests/cases/startup.sp`` runs the modulator, the output buffer and the
converter together for 20 ns from a ``uic`` start with vdd at full from time
zero, the code stepping and jumping every 2.5 ns and ``sel`` toggling every
1.2 ns, with the settling run's integration (trapezoidal, KLU, 4 ps ceiling).
Run it with ``signoff sim signoff/telduty.toml startup --corner ff``. No row uses
it, so CI does not run it.

The results come from ``signoff sim signoff/telduty.toml startup --corner CORNER``
on the schematic.

.. list-table:: Cold start, 20 ns
   :header-rows: 1

   * - Corner
     - Result
   * - tt
     - ran the 20 ns, last falling edge of ``clk_out`` at 19.79 ns, 285 s of analysis
   * - ss
     - ran the 20 ns, last falling edge at 19.83 ns, 278 s of analysis
   * - ff
     - stopped 86 ps after the start with "time step too small" at a node of the
       deck's own select driver, as the converter's chain first propagated

The ff stop is described in the converter's note. A variant of the deck whose
inputs came through resistors ran the whole 20 ns at ff with a 3 ps ceiling.

Results
-------

The figures come from the schematic. The tt and ss columns are from
``signoff sim signoff/telduty.toml modulator --corner tt`` (and ``ss``). The ff
column is from the same bench script run outside signoff, with the corner's
parameters set as signoff sets them. On an earlier version of the block, a tt
run at a 2 ps ceiling gave steps within 0.04 ps and a range within 0.2 ps of a
1 ps run.

.. list-table:: Bench figures at 3.6 GHz
   :header-rows: 1

   * - Figure
     - tt
     - ss
     - ff
   * - ``step_ps_min`` to ``step_ps_max``
     - 0.91 to 1.45
     - 1.01 to 1.55
     - 0.72 to 1.88
   * - ``step_ps_mean``
     - 1.20
     - 1.29
     - 1.15
   * - ``range_ps`` (below and above code 32)
     - 75.7 (39.8, 35.8)
     - 81.5 (45.6, 35.9)
     - 72.5 (35.8, 36.7)
   * - ``duty_min_pct`` to ``duty_max_pct``
     - 34.7 to 61.8
     - 31.7 to 61.1
     - 37.9 to 63.4
   * - ``duty_mid_pct``
     - 48.8
     - 48.1
     - 50.3
   * - ``rise_step_ps``
     - 0.59
     - 0.36
     - 0.86
   * - ``land_excess_ps``
     - 11.9
     - 0.39
     - 0.48
   * - ``delay_ps``, rising edge
     - 188
     - 231
     - 158
   * - ``power_uw``, modulator and buffer
     - 382
     - 367
     - 399
   * - CPU time of the run
     - 409 s
     - 373 s
     - 460 s

At tt the worst ``land_excess_ps`` comes from the toggle of 31 and 32 at the
phase sweep's first phase, 2.6 ps before the input's rising edge, where the
bank closes for those codes. Every other falling edge of the phase sweep lay
within 0.10 ps of its interval at tt, 0.12 ps at ss and 0.16 ps at ff. At ff the
coarse steps are the largest (1.87 ps at 31 to 32), because the wire load on
each bottom plate does not scale with ``cfac`` as the plate capacitors do.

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

Simulation at ff
~~~~~~~~~~~~~~~~

At ff, ngspice stopped with "time step too small" at 2, 3 and 4 ps ceilings, a
few hundred picoseconds after the start, at nodes of ordinary inverters (the
bench's own driver included). No device of the modulator has its source and
drain on one net. Resistor-driven inputs made it worse, so the bench drives
every input through a kit inverter pair, and the clock is a sine so that its
edges set no breakpoints. With these drivers the bench still stopped at ff at a
2 ps ceiling (385 ps into the run) and ran through at 1 ps, which is the
ceiling it now uses. Its cost is 373 to 460 s of CPU time a corner, well above
the 90 s that a block bench may take. The 64 codes and 96 phase changes need 179
periods of a 241-transistor deck.
