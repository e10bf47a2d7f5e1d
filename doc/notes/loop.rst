Loop bench and closed-loop runs
===============================

``model/loop.py`` has two modes. ``loop`` measures the blocks at one corner,
fits a linear model of the loop and a behavioural loop to them, and gives the
bandwidth, the phase margin and the cold-start time. ``wholeloop`` closes the
loop on transistors at one corner, in a settling run and a transistor run, and
compares the settling run's response to a phase step with the behavioural
loop's. Neither mode takes a figure from another bench: each measures again
what it needs.

Loop bench
----------

At each corner the bench runs, on the schematic:

* the ring and regulator: band search at the preset (0.68 of vdd) and the
  tuning of each chosen band over the upper third of the control window, with
  the ring bench's own ``tune`` function;
* the charge pump at the logic's nominal code, with UP or DN held on into a
  forced vctrl at each rate's lock point, and with preset on, which gives
  Icp and the preset's Thevenin equivalent;
* the detector, from a reference edge to UP with fb 50 ps late, and the
  divider, from the ring clock's edge to fb;
* the regulator with the transistor ring running in each rate's band at its
  lock point: vctrl steps by 10 mV, and vring, averaged over one ring period,
  gives the time constant of its closed-loop pole;
* the converter's cell delay and the modulator's mean step and its offset at
  code 32, for the behavioural duty path.

The linear model (``model/pll.py``) is the open loop

.. math::

   L(s) = \frac{I_{cp}}{2\pi}\,Z(s)\,\frac{1}{1 + s/\omega_{reg}}\,
          \frac{2\pi K_{vco}}{s}\,\frac{1}{N}\,e^{-s\tau}

with the filter's impedance Z(s), Kvco the measured slope of frequency against
vctrl at the lock point, the regulator's measured pole, and τ half a reference
period plus the detector's and the divider's delays. The bandwidth
(``bw_mhz``) is the last fall of :math:`|L/(1 + L)|` through 1/√2, and the phase margin
(``pm_deg``) is 180° plus the phase of L where :math:`|L| = 1`, both for N = 8, 10 and
12. The model also integrates the filter resistor's 4kTR, which reaches vctrl
through C1/(C1 + C2 + sRC1C2) and the output through the closed loop, from 1 to
150 MHz (``resistor_jitter_ps``). This is an estimate from the model alone and
gates nothing; the noise bench is not built yet.

The cold start runs the behavioural loop in ngspice from power-up until both
lock flags have held for 30 ns, once for each rate (``lock_us``, the time at
which both flags rise for the last time). It holds:

* the fitted oscillator (``model/va/osc.va``): the chosen band's frequency and
  ring current as quadratics in vring, each band a copy scaled by its measured
  frequency at the preset, and the divider ratio from the logic's ``div_sel``;
* the pump (``model/va/cp.va``) at the measured Icp, with preset as the
  measured Thevenin source, and the regulator (``model/va/ldo.va``) as one
  pole at the measured frequency;
* the real loop filter, ``blocks/lf.sp``;
* the logic as built, with a behavioural detector and duty path around it, all
  co-simulated in Icarus (``model/sv/``). The detector acts only on its input
  edges and the duty path's word follows sel and the code at once, so the
  co-simulation never wakes up on its own (see the design failures).

.. list-table:: Loop bench, ``signoff run`` by ``.ci/run`` on commit 504758a (model, from block runs on the schematic)
   :header-rows: 1

   * - Figure
     - tt
     - ss
     - ff
   * - Lock band at N = 8, 10, 12
     - 6, 9, 11
     - 11, 13, 15
     - 0, 3, 5
   * - Kvco/f at the lock, /V
     - 4.10, 4.10, 3.57
     - 3.46, 3.22, 2.96
     - 4.20, 3.85, 3.59
   * - Icp, µA
     - 18.3
     - 14.5
     - 24.1
   * - (Icp·R)·(Kvco/f)
     - 0.165, 0.165, 0.144
     - 0.133, 0.123, 0.113
     - 0.178, 0.163, 0.152
   * - Crossover, MHz
     - 7.87, 7.87, 6.91
     - 6.28, 5.87, 5.40
     - 8.67, 8.00, 7.50
   * - ``bw_mhz`` (limit 6 to 24)
     - 11.25, 11.24, 9.74
     - 8.81, 8.17, 7.46
     - 12.63, 11.58, 10.82
   * - ``pm_deg`` (limit 50)
     - 68.8, 68.8, 68.6
     - 70.3, 70.3, 70.3
     - 65.4, 64.9, 64.4
   * - ``lock_us`` (limit 6)
     - 1.85, 1.75, 1.81
     - 1.94, 2.09, 2.07
     - 1.69, 1.65, 1.69
   * - Bench CPU, s
     - 164
     - 167
     - 167

Each cold start prints when the preset ends (band search done), when
frequency lock sets and when duty lock sets. ``make coldstart`` writes the
plot of the cold start at ss and N = 12.

.. image:: ../img/coldstart.png

The plot above is from ``make coldstart`` on commit cc808de (model, from
block runs on the schematic at ss). Band search ends at 1.03 µs in band 15,
frequency lock sets at 1.73 µs and duty lock at 2.05 µs. The phase-error panel
clips at ±400 ps; during band search fb runs at another frequency, and the
error settles once the loop pulls in after it.

Closed-loop runs
----------------

The ``wholeloop`` mode fits the oscillator to the 3.6 GHz band at the corner,
finds the vctrl at which the transistor regulator holds the fitted oscillator
at 3.6 GHz, finds the modulator code at which the converter's comparison flips
(short runs of the modulator, buffer and converter on the fitted oscillator,
started after the modulator's bias pump has come up), and then runs two decks
side by side, each on one thread. The logic is co-simulated in both, started
from presets compiled into its image (preset start, the band, the code, N = 12,
D = 32).

The settling run has the fitted oscillator and divider and every other block
on transistors. It starts quietly. Device-internal nodes take no ``.ic`` under
``uic``, and in the first 150 ps the gate charge of the devices on vctrl (the
regulator's input pair above all) settles through them and lifts vctrl by
about 20 mV. A short run of the same netlist, with the logic held, measures
that lift, and the run starts vctrl lower by as much, so that it lands on the
filter's zero node (``quiet_mv``, the largest distance of vctrl from its target
between 150 ps and the detector's first edge). The detector sees no reference
edge and no fb edge before 6 ns: fb is held low and the oscillator's phase is
not integrated until then, while the logic already runs on the reference. The
regulator's offset from vctrl to vring settles from the ``uic`` start within
about 3.5 ns (at ss vring still rose 0.15 mV from 2 to 3 ns), so the release
waits until it has. The code starts at the flip that the short runs found,
which lies in the closed loop's dither or one code beside it.

The specification's phase error is applied at the release. The reference's
first edge at the detector comes 20 ps after fb's first edge, and every later
edge keeps that offset, so the loop's response to the error starts at once and
no separate step is needed later. The run then ends by the lock rules as it
goes. The logic raises ``flock`` once ``wide`` has been clear for four windows
(16 reference cycles) after the last cycle that the detector flags, plus the
step of its synchroniser, and ``dlock`` after four reversals of the duty
comparison. The control script then waits 30 ns and starts that wait again
whenever either flag falls, ``wide`` rises or a code bit moves. A run that
reaches its limit of 180 ns has not locked and reports ``locked`` = 0.

The run is held when, over its last 30 ns, it stopped before the limit, both
flags are set, ``wide`` is low, every phase error lies inside the detector's
``wide`` threshold at the corner and the code is the same at every logic
clock. The threshold is 0.575 of the detector's reset pulse, the fraction to
which the detector is designed (its bench measures 0.575 at tt and ss and 0.598
at ff), with the reset pulse measured by the loop's own detector run at the
corner. The duty error is the worst single cycle over those 30 ns.

The behavioural loop of the loop bench, fitted to the same corner, runs from
the same state: the same band, code and reference with its phase error, and
the vring that the settling run had over the last 0.5 ns before the release,
so that both oscillators start with the same frequency error. A mean over the
first fb period, as the run took before, holds the first pump pulse as well.
The model's vctrl starts at that vring plus the fitted ring's current times
the behavioural regulator's 5 Ω output resistance, and two short model runs to
the release correct it until the model's own vring lands within 10 µV of the
settling run's. It runs to 5 ns past the settling run's end at a 1 ps step
ceiling, because the co-simulated detector sees fb's edge only at the first
time point past it. ``step_diff_pct`` is the largest
difference of the two responses (fb minus ref at each reference edge) from the
release to the settling run's end, in % of the 20 ps phase error. Both runs
start from the same state with fb 20 ps ahead, so the responses are compared
as they are, and a difference in static phase offset counts as well. At ss
the loop is slow enough that neither response has settled when the lock rules
end the run, so no settled level is subtracted. The comparison fails when a
response does not start within a quarter of the phase error of −20 ps, when
the two do not start at the same edge, or when one ends before the window.

The transistor run has every block on transistors, in reset until 0.3 ns.
When fb first rises, the control script places the detector's reference
5 ps after it, so that the detector's DN pulse ends at once, then moves it to
lead fb by 30 ps, and half-way through the run to lag fb by 30 ps. The logic
gets the reference on its own grid from the start. The code starts three
codes above the converter's flip, so the duty update must shorten. The run
checks the divider's count, that the filter's charge follows the phase error
in both directions, that the high and low words fit the times measured on
``clk_out`` over the cell delay, and that the code steps by −1
(``cycles_ok``), and gives the power of every analog block. The two words
come from one chain, so they share one offset: the window's latency and its
last partial stage, which the converter's testbench fits at 10 to 37 ps over
its corners. The check fits that offset from the two words, needs it between
0 and 6 cells, and needs each word within one count of its time over the cell
delay less the offset, and the larger word on the longer phase when the
phases differ by more than two cells.

The pump check fails on a dead DN path. A copy of the project with
``tests/cases/dead_dn.patch`` applied (a deliberate test bug: the DN steering
device drains into the dummy branch instead of vctrl) ran the transistor run
alone at tt (``WHOLELOOP_RUNS=transistor signoff sim signoff/telduty.toml
wholeloop --corner tt`` on commit 724d2d0 with the patch, 683 CPU seconds).
In the five checked cycles with fb leading, the filter's charge rose by 0.57
to 0.59 fC where it must fall, the check printed ``pump wrong (2 cycles up,
5 down, 5 wrong)`` and ``cycles_ok`` was 0. In that run the words check was
the earlier one (each word within 2 counts of its time), which failed as well,
on the converter's latency (see the design failures).

The model comparison fails on a wrong model. ``model/replay.py`` reruns the
fit and the model step of one corner against a saved settling run and prints
``step_diff_pct``. Against the settling run at tt on commit fbfdb39 (3.5 % in
its own run), a copy with ``tests/cases/model_half_pump.patch`` applied (a
deliberate test bug: the model's pump current is half the measured one) gave
47.1 % through ``python3 model/replay.py RUN NETLIST 29 DIR``, above the limit
of 20 %. The phase check fails on a phase outside the threshold: a copy with
``tests/cases/phase_threshold_tight.patch`` (a deliberate test bug: the check
takes a hundredth of the reset pulse, 0.3 ps at tt) replayed against the same
run printed ``phase inside the wide threshold: no``, so ``locked`` is 0. The
end rule, the stop rule of the control script, the threshold's link to the
measured reset pulse and the comparison have unit tests with planted inputs
(``tests/test_response.py``, ``tests/test_hold_rule.py``). The settling run of
a copy with ``tests/cases/dead_dn.patch`` at tt (on fbfdb39, 1,066 CPU
seconds) reached its 180 ns limit with frequency lock never set, ``wide``
flagged 13 times, the phase 462 ps off over the last 30 ns and ``locked`` = 0;
its ``step_diff_pct`` read 2,550 %. The words check has unit tests only; no run
of a broken converter has been made for it.

Results
-------

.. list-table:: ``wholeloop`` in CI, ``signoff run`` by ``.ci/run`` on commit 504758a (settling run with the fitted oscillator and divider, transistor run with every block on transistors)
   :header-rows: 1

   * - Figure
     - tt
     - ss
     - ff
   * - Lock band, Kvco/f at the fitted lock (/V)
     - 11, 3.55
     - 15, 2.87
     - 5, 3.57
   * - Cell delay (ps), modulator step (ps)
     - 6.49, 1.17
     - 8.79, 1.29
     - 4.94, 1.12
   * - Dither of the short runs; settling and transistor run codes
     - 28 and 29; 29, 32
     - 28 and 29; 29, 32
     - 28 and 29; 29, 32
   * - ``quiet_mv`` (settling run)
     - 0.24
     - 0.09
     - stops at 70 ps
   * - Frequency and duty lock (ns)
     - 128.1, 141.4
     - 141.4, 141.4
     -
   * - Codes over the run
     - 29 and 28 from the first update
     - 29 and 28 from the first update
     -
   * - Phase error before and after the 20 ps step (ps)
     - −4.4, −26.8
     - −5.1, −29.0
     -
   * - ``locked`` (held over the last 30 ns)
     - 1
     - 1
     -
   * - ``duty_err_pct`` (limit 4)
     - 0.40
     - 1.54
     -
   * - ``step_diff_pct`` (limit 20)
     - 13.6
     - 5.6
     -
   * - Transistor run: words against the pin (counts; ps)
     - 18, 17; 143.2, 134.6
     - 13, 11; 145.3, 132.5
     - stops at 0.74 ns
   * - Transistor run: pump cycles up, down, wrong
     - 3, 5, 0
     - 2, 6, 0
     -
   * - ``cycles_ok``
     - 1
     - 1
     -
   * - ``power_mw`` (analog blocks, transistor run)
     - 1.92
     - 1.82
     -
   * - Settling run: transistors, steps, CPU s
     - 945, 45,973, 2,361
     - 945, 44,902, 2,116
     -
   * - Transistor run: transistors, steps, CPU s
     - 1,189, 11,395, 654
     - 1,189, 11,295, 607
     -

In both transistor runs the divider counted 12 in every fb cycle and the code
stepped from 32 to 31 at 32.1 ns, the known sign. The settling runs held
both flags, ``wide`` low, the phase inside 10 ps and the code still over their
last 30 ns. The lock plot below is from the settling run at tt on commit
cf1bf9b (the run of ``make lock``, with the phase error at release): duty lock
set at 74.4 ns, frequency lock at 87.7 ns, and the model differed from the
run by 3.5 % of the step.

.. image:: ../img/lock.png

Settling run with the phase error at release
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

The settling run was run alone at each corner with ``WHOLELOOP_RUNS=settling
signoff sim signoff/telduty.toml wholeloop --corner C`` on commit fbfdb39,
which holds the logic that catches both converter phases in each step and the
detector whose threshold is a fixed fraction of its reset pulse. These figures
come from the settling run (fitted oscillator and divider, every other block
on transistors); the transistor run was not part of these runs.

.. list-table:: Settling run on fbfdb39 (fitted oscillator and divider, every other block on transistors)
   :header-rows: 1

   * - Figure
     - tt
     - ss
     - ff
   * - Step ceiling
     - 4 ps
     - 4 ps
     - 3 ps
   * - Lock band, Kvco/f at the fitted lock (/V)
     - 11, 3.55
     - 15, 2.87
     - 5, 3.57
   * - Dither of the short runs; starting code
     - 28 and 29; 29
     - 28 and 29; 29
     - 27 and 28; 28
   * - ``quiet_mv``
     - 0.24
     - 0.09
     - 0.20
   * - Detector's reset pulse; ``wide`` threshold (ps)
     - 32.8; 18.8
     - 44.7; 25.7
     - 25.2; 14.5
   * - Phase error at the first three edges (ps)
     - −20.3, −19.5, −18.4
     - −20.5, −21.2, −21.3
     - −20.2, −18.5, −16.7
   * - ``wide`` flagged after the release
     - never
     - never
     - twice, last at 9.4 ns
   * - ``dlock_ns``, ``flock_ns``, end of the run (ns)
     - 74.4, 87.7, 117.7
     - 74.4, 87.7, 117.7
     - 74.4, 101.1, 131.1
   * - Codes at each logic clock
     - 29, 28 in turn, then 28
     - 29, 28 in turn, then 28
     - 28, 27 in turn, then 27
   * - ``code_moves_after_lock``
     - 0
     - 0
     - 0
   * - ``phase_err_ps`` (mean over the last 30 ns); largest error there
     - −3.60; 4.2
     - −12.96; 14.0
     - −1.14; 1.3
   * - ``locked``
     - 1
     - 1
     - 1
   * - ``duty_err_pct`` (limit 4)
     - 0.14
     - 1.25
     - 0.42
   * - ``step_diff_pct`` (limit 20)
     - 3.5
     - 14.4
     - 4.9
   * - Transistors, accepted steps, CPU s (settling run)
     - 1,033, 31,803, 681
     - 1,033, 31,195, 580
     - 1,033, 46,387, 979
   * - Whole ``wholeloop`` mode with the settling run alone, CPU s
     - 794
     - 677
     - 1,117

Duty lock sets on the fifth update, 66.7 ns after the first step. At tt and
ss the 20 ps phase error lies inside the detector's threshold, so ``wide`` is
never flagged and frequency lock sets after the logic's first clear windows
and its synchroniser. At ss the loop is slow enough that the phase is still
recovering when the run ends (−12 ps, inside the 25.7 ps threshold); the
model follows it to within 2.9 ps. At ff the threshold is 14.5 ps, the first
two cycles are flagged, and frequency lock follows one window later.

Step ceiling at ff
~~~~~~~~~~~~~~~~~~

At ff and −40 °C the kit's model stops Newton at a 4 ps ceiling (see the
design failures), so the settling run and its short converter-words runs take
their ceiling by corner from ``SETTLING_STEPS`` in ``model/loop.py``: 4 ps at
tt and ss, 3 ps at ff. ``WHOLELOOP_STEP`` overrides it for a trial. The
ceilings tried at ff, each with ``WHOLELOOP_RUNS=settling signoff sim
signoff/telduty.toml wholeloop --corner ff``:

.. list-table:: Settling run at ff by step ceiling
   :header-rows: 1

   * - Ceiling
     - Commit
     - How far the run got
     - Accepted steps
     - CPU s (settling run)
   * - 4 ps
     - cc808de, 504758a
     - Stopped 70 ps after its start at the regulator's tail node
     - (stopped)
     - (stopped)
   * - 3 ps
     - 9a93d15
     - Went through, short runs included; locked at 144.7 ns
     - 51,241
     - 1,165
   * - 3.5 ps
     - 9a93d15
     - Both converter-words runs stopped and went through only at 1.75 ps;
       the settling run stopped at 2.99 ns at the detector's reset node
     - 965
     - (stopped)
   * - 3 ps
     - 47f903b
     - Went through with the release at 6 ns; locked at 131.1 ns
     - 46,387
     - 920

3 ps is therefore the largest ceiling that goes through at ff. It takes 1.32
times tt's accepted steps for the same simulated time (51,241 against 38,828
for 144.7 ns on 9a93d15), close to the startup deck's 1.28 at the same
ceiling.

Half the time step
~~~~~~~~~~~~~~~~~~

The settling run at tt was run again at a 2 ps ceiling on commit fbfdb39
(``WHOLELOOP_STEP=2p``, the short converter-words runs also at 2 ps, as
``make halfstep`` runs it), outside CI: 59,870 steps and 1,060 CPU seconds.

.. list-table:: Settling run at tt on fbfdb39 at 4 ps and 2 ps
   :header-rows: 1

   * - Figure
     - 4 ps
     - 2 ps
   * - Short runs at codes 30, 29 and 28 (high, low counts)
     - 18, 17; 18, 17; 17, 17
     - 18, 17; 18, 17; 18, 18
   * - ``quiet_mv``
     - 0.238
     - 0.238
   * - Phase error at the first three edges (ps)
     - −20.3, −19.5, −18.4
     - −20.4, −19.6, −18.5
   * - ``dlock_ns``, ``flock_ns``, end (ns)
     - 74.4, 87.7, 117.7
     - 74.4, 87.7, 117.7
   * - Codes at each logic clock
     - 29, 28 in turn, then 28
     - 29, 30 in turn, then 30
   * - ``phase_err_ps``
     - −3.60
     - −4.33
   * - ``duty_err_pct``
     - 0.14
     - 0.83
   * - ``step_diff_pct``
     - 3.5
     - 6.2

The flip of the short runs, the lock times and the run's end do not move. The
closed loop dithers two codes higher at 2 ps, which moves the duty error by
0.7 % of the period (about two code steps), still far inside the 4 % limit,
and the model's difference moves by 2.7 % of the step. An earlier comparison,
with the step at 15 ns on commit 41c599c, moved the duty error from 0.81 % to
0.52 % and the model's difference from 13.2 % to 12.9 %.

Costs
-----

Every run prints its transistor count, accepted steps and CPU seconds, and
every bench prints its whole CPU time when it ends; ``.ci/run`` sums them per
bench. In the CI run above the loop bench cost 2.7 to 2.8 CPU minutes a
corner, within its 3-minute cap. The closed-loop runs are over their caps: the
settling run took 35.3 (ss) and 39.4 (tt) CPU minutes against 25, because
duty lock needs four reversals, one update in 26.7 ns, which puts the end of
the run near 171 ns at 4 ps steps, and its netlist holds 945 transistors; and
the transistor run took 10.1 to 10.9 against 10, because the logic's first
duty update lands 32 ns after reset. The whole bench cost 55.8 (tt) and 50.0
(ss) core-minutes and 6.4 at ff, where both runs stop at their start. CI in
all cost 159.3 core-minutes and 46.3 minutes on 8 cores. With ff running as
the others do at the ceiling it needs (near 1.5 ps), the ff settling run
alone would cost some 100 CPU minutes, more than CI can hold.

A larger step ceiling does not help. With ``WHOLELOOP_STEP=5p`` at tt (on
commit a415c7f) both converter-words runs stopped with the time step too
small and went through only at 2.5 ps, and the settling run stopped 3.8 ns
after its start, so 4 ps is the largest ceiling at which the runs go
through at tt, the same kit-model effect as at ff (see the design failures).

With the phase error at release and the end taken from the lock rules, the
settling run on fbfdb39 took 11.4 (tt), 9.7 (ss) and 16.3 (ff) CPU minutes,
within its caps of 30 at tt and ss and 50 at ff, and the whole bench with the
settling run alone 13.2, 11.3 and 18.6. It ends at 118 to 131 ns, against
171 ns before. Its accepted steps per simulated nanosecond are those of the
CI run on 504758a (270 at tt), while the CPU time per step on this machine
was 21 ms against 51 ms there, so on a machine like the CI run's the same run
would take about 27 CPU minutes at tt and 39 at ff. A run that reaches its
180 ns limit costs at most about 1.5 times as much.

Design failures
---------------

No operating point with the logic in the deck
  ngspice found no operating point for the whole settling deck once the
  co-simulated logic was part of it. Newton ended in NaN on the detector,
  pump and regulator nodes, with or without nodesets, gmin and source
  stepping. Each half of the deck converges with the logic's outputs held by
  plain sources at their start values: the loop with the duty path stubbed
  out, and the duty path with detector and pump stubbed. Both decks now start
  with ``uic`` from these two partial solutions (a short transient with the
  ``.ic`` nodes held), each node taken from the half that holds its driver.

Ports wider than 32 bits
  A 48-bit input port of the co-simulated module arrived garbled through
  d_cosim and Icarus. The top of the co-simulation has one control vector and
  the converter's word split into two 24-bit vectors.

Logic outputs start low
  d_cosim outputs are zero until the logic first responds to an input event,
  so a regulator enable or band bit that must be high from the start was low
  for the first picoseconds. Those outputs are ORed with a 100 ps start pulse.

Logic silent in one run folder
  ngspice lowercases the model line, so d_cosim looked for the logic image under
  a lowercased path, failed to open it and ran on with a warning, the logic's
  outputs stuck low. The image is now named relative to the run's folder, a
  name with capitals is refused, and the runner treats the warnings of d_cosim
  (file not opened, port counts that differ) as errors.

Filter zero node off its lock voltage
  The first settling runs started the filter at the lock vctrl of the ring's own
  tuning, which differs by about 1 mV from the vctrl at which the regulator holds
  the fitted oscillator at 3.6 GHz. 1 mV on C1 holds a phase error that decays
  only with R·C1, so ``wide`` stayed set. The run finds that vctrl from the
  regulator and the fitted oscillator alone (two operating points) and starts
  both filter nodes there.

No operating point for the converter words at ff
  The short run that reads the converter's words at fixed codes found no
  operating point at ff. It powers the supply up from zero in 10 ps with
  ``uic``, as the converter's own testbench does, and its windows open once the
  modulator's bias pump has come up (15 output periods).

The start state overrode the filter
  The ``.ic`` lines from the partial operating points came after the deck's own
  ``.ic`` of vctrl and the zero node and overrode them with the operating
  point's vctrl, 9 mV off, which then shared into C1 over R·C2. The start state
  now leaves out every node that the deck sets itself.

The ``uic`` kick on vctrl
  With the detector idle, vctrl still rose about 20 mV in the first 150 ps and
  then fell back over R·C2, ending 0.6 mV off after 6 ns. The gate charge of the
  regulator's wide input pair settles through device-internal nodes that start
  at 0 V. A longer hold cost about 2 CPU minutes a run, so the run measures the
  kick with the logic held and starts vctrl lower by as much; vctrl then stays
  within 0.1 to 0.3 mV of its target.

Model step run off lock and blind to the edge
  At ss the first model run started vctrl at the fit's lock vring, but the
  behavioural regulator sits the ring's current times 5 Ω (2 mV) lower, so
  its fb ran 19 ps a cycle slow and the phase wandered to 137 ps; the
  settling run itself started with fb 2 ps a cycle fast, because the fit
  places 3.6 GHz 0.24 mV of vring off. The two responses differed by 535 % of
  the step. The model now starts at the settling run's first-period vring.
  That left 38 %: at a 20 ps step ceiling the detector saw fb's edge up to
  20 ps late, so the model's pump charge per cycle was 30 % to 45 % short of
  the transistor run's and alternated from cycle to cycle. At a 1 ps ceiling
  the same settling run (ss, from the run that gave 535 %) and the model
  differ by 5.7 % of the step. The cold start in the loop bench still runs
  at a 40 ps ceiling for its cost, so its detector reads each phase with up
  to 40 ps of error; its ``lock_us`` is the time to both flags in that model.

No operating point for the rebuilt converter
  With the converter of one gated stage a bit, the duty path's half of the
  settling run's start state found no operating point at tt (gmin and source
  stepping failed), while the same half with the converter left out
  converged. The converter now takes no start values in either half: its
  nodes start at 0 V under ``uic`` with the supply up, as in its own
  testbench's first picoseconds, and the first ``sel`` edge clears it.

Words behind by the converter's latency
  The rebuilt converter's words at tt read 19 and 17 against 22.1 and 20.7
  cells on the pin, both about 3.4 cells short, where the check allowed 2.
  The shortfall is the window's latency, common to both words, which the
  comparison of the two words cancels. The check now fits that common offset
  and bounds it (see the transistor run above).

Settling run started off the dither
  The settling run started one code above the flip of the short runs. At tt
  those runs put the flip at 30, the closed loop dithered over 28 and 29, and
  the code walked 31, 30, 29, 28 before its four reversals, so duty lock set
  at 195 ns and the run took 225 ns and 3,146 CPU seconds (commit cc808de).
  At ss the short runs put it at 29 and the loop dithered over 29 and 30.
  The short runs place the flip within a code either way, so the run now
  starts at the flip itself, which saves one update (27 ns) or more.

Time reversal in the co-simulation
  A first behavioural loop kept the reference, the detector's delays and the
  reset in the Verilog with delays of its own. ngspice then rejected an analog
  step after the co-simulation had moved past it, and the Icarus shim reported
  a time reversal. The reference and the reset now come from ngspice sources,
  and the behavioural detector and duty path act only on their input edges.

fb before the reference in the transistor run
  With the detector's reference placed one fb period after fb's first edge,
  that first edge set DN for a whole period. The 60 fC it drew lowered vctrl
  by 30 mV through C2 and slowed the ring by a fifth. The first reference edge
  now follows fb's first edge by 5 ps.

Transistor run at a 4 ps step
  At a 4 ps ceiling the transistor run stopped at 1.6 ns with a time step too
  small. It runs at 3 ps.

Ring shape from a window without whole cycles
  At ss and ff the tuning window nearest the lock held no whole output cycle,
  so the duty and edge time given to the oscillator model were not numbers and
  the operating-point run failed. The shape now comes from the nearest window
  that holds whole cycles.

Divider run at twice the wire load (open)
  With 0.3 fF on every local net, the loop bench's divider run at tt stopped
  1.8 ns in with the time step too small at the bench's clock buffer
  (``xckbuf.mid``) at its 3 ps ceiling, and its copy went through at 2 ps.
  Retried at 2 ps in a copy of the tree, the loop bench at tt gave a worst
  bandwidth of 10.58 MHz, 68.7° of phase margin and a lock time of 1.82 µs
  (Wire-load report, Analysis). The divider run needs the retry at half the
  ceiling that the converter-words runs already have.

First correction at twice the wire load (open)
  With 0.3 fF on every local net the settling run at tt locked (duty error
  1.17 %), but the transistor run read equal words (13 and 13) at its preset
  code 28 and stepped the code up, where the check expected a step down, so
  ``cycles_ok`` was 0. The preset lies 3 codes (about 3.4 ps) from the flip,
  less than one converter cell (8.71 ps at 0.3 fF, 6.49 ps at 0.15 fF). A
  preset more than one cell from the flip would fix the sign of the first
  step (Wire-load report, Analysis).

Model started from a kicked vring
  With the phase error at the release, the model took its start vring from
  the settling run's first fb period after the release, which holds the first
  pump pulse. At tt the model then started about 0.2 mV of vring below the
  settling run, with no frequency error where the run had 8.6e-4, and the two
  responses differed by 27.4 % (tt) and 56.2 % (ss) on 9a93d15. The start
  vring is now the run's mean just before the release (17.8 % at tt through
  ``model/replay.py``), and two short model runs to the release correct the
  model's vctrl until its own vring lands on that value, because the
  behavioural regulator settles some 40 µV away from its closed form (6.3 %
  at tt).

Release before the regulator had settled
  Under ``uic`` the regulator's offset from vctrl to vring settles from the
  start for about 3.5 ns (at ss vring rose from 479.85 mV at 2 ns to 480.01 mV
  at 3 ns with vctrl still). With the release at 3 ns the settling run
  carried that drift into its first cycles and the model did not, and the
  responses at ss differed by 37.6 to 54.5 %. The release is now at 6 ns.

Hold lost to a rounded end time
  The control script printed the hold's end with six digits. At ss on
  9a93d15 the time point that met it fell short of the unrounded end, so the
  hold started again and the run reached its 180 ns limit (``locked`` = 0)
  although every check held over its last 30 ns. The hold now counts as done
  within a thousandth of its length.

A settled level that the run never reaches
  The comparison first took each response from its own mean over the last
  30 ns and divided it by its own step. At ss the detector's threshold
  (25.7 ps) lies above the 20 ps phase error, so ``wide`` is never flagged,
  frequency lock sets after its first windows and the run ends at 117.7 ns
  with the phase still recovering (−12 ps against about −3 ps at tt), and the
  comparison refused a response that had recovered only 7.6 ps (47f903b).
  Both runs start from the same state, so the responses are now compared as
  they are (14.4 % at ss and 3.5 % at tt on the same runs).

Closed-loop runs at ff stop at the start (open, three attempts)
  First attempt: with MOS capacitors whose source and drain are one net in
  the modulator's loads and the converter's dummy, the settling run stopped
  0.13 ns after its start. Second: with the modulator's loads rebuilt as
  linear capacitors behind switches and the converter's dummy as an
  inverter, the settling run's start state found no operating point, and
  the modulator, buffer and converter deck (``tests/cases/startup.sp``)
  stopped at a 4 ps step as the converter chain first fired, its cells
  taking about one step. Third: with the converter rebuilt with one gated
  stage a bit (5 ps stages at ff), the short converter-words runs stop at a
  4 ps ceiling 1.2 to 2.6 ns after their start with the time step collapsed
  to 5e-24 s at the modulator's delay inverters (``yd1``). An ideal pulse in
  place of the oscillator model stops the same way, and so do the KLU solver,
  Gear integration, 60 iterations a time point, gmin 1e-10, reltol 0.003,
  looser vntol and abstol, and trapezoidal damping (xmu 0.3); at a 2 ps
  ceiling the runs go through, and the loop now reruns such a run at 2 ps.
  The settling run itself, at its 4 ps ceiling, stopped 70 ps after its start
  at the regulator's tail node (``xldo.sw``), and the transistor run, at 3 ps,
  at 0.74 ns (``wholeloop --corner ff`` on commit cc808de; in CI on commit
  e64fdba at 70 ps and 0.44 ns, on commit 504758a at 70 ps and 0.74 ns). Running the whole
  settling run at 2 ps would double its cost, already above its cap. The
  rows ``corner_lock``, ``duty_error``, ``transistor_cycles`` and
  ``model_match`` stay open at ff in ``signoff/pending``.

  The cause lies in the kit's device model at −40 °C, not in a block.
  ``tests/cases/kit_chain.sp`` holds six kit inverters and nothing of the IP,
  driven by a 20 ps pulse at the settling run's 4 ps ceiling. It runs its
  20 ns at tt and ss and stops at ff 134 ps in (``signoff sim
  signoff/telduty.toml kitchain --corner ff``). Variants of it with the tt
  model at −40 °C stop too, while the ff model at 25 °C, or at −40 °C with a
  0.7 V supply, runs through. One variant, a single unloaded inverter, shows
  what happens: one time point is accepted with the output at vdd + 50 mV
  while its input is high and the supply current in megaamperes, and every
  later step fails. In a diagnostic copy of the kit's model file with the
  gate-tunnelling current off (``igcmod = 0``) every variant ran through at
  4 ps, and with GIDL or the junctions off instead they still stopped. The
  variants run at a 1 or 1.5 ps ceiling and mostly, but not always, at 2 ps.
  So at −40 °C Newton at a large step lands in a non-physical region of the
  kit's gate-current model. The project keeps the kit's model as it is, so
  the ff closed-loop runs need a ceiling near 1.5 ps, about three times the
  cost of the tt run, which CI cannot hold.

  The settling run now goes through at ff at a 3 ps ceiling, its short runs
  included, at 1.32 times tt's accepted steps; at 3.5 ps it stops before the
  release (see the step ceiling at ff above).
