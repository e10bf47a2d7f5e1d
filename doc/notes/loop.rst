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
lock flags have held for at least 0.5 µs, twice for each rate (``lock_us``,
the time at which both flags rise for the last time). The two runs of a rate
differ only in the side of the detector's static offset (see Cold start with
the in-lock errors). The hold is longer than the 16 windows with ``wide`` set
(213 ns) that lose frequency lock, so a lock that the in-lock errors cannot
keep does not count. It holds:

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

The run's step ceiling is 40 ps. The bridge into the co-simulation sees an
edge at the first time point past its crossing, so the reference rises in
2 ps between two breakpoints, and the oscillator model bounds its steps so that
a time point falls within 1 ps after each rising fb edge (``fb_step``, off by
default and off in the settling run's model). Each run prints how late the
detector reads fb against the reference from frequency lock on.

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

The table's ``lock_us`` predates the in-lock errors, the 0.5 µs hold and the
logic that catches both phases within each step (see Cold start with the
in-lock errors for the figures now). Each cold start prints when the preset
ends (band search done), when frequency lock sets and when duty lock sets. ``make coldstart`` writes the
plot of the cold start at ss and N = 12.

.. image:: ../img/coldstart.png

The plot above is from ``make coldstart`` on commit af15ea8 (model, from
block runs on the schematic at ss, with fb lagging by the 6.85 ps offset).
Band search ends at 1.03 µs in band 15, frequency lock sets at 1.69 µs and
duty lock at 1.86 µs. The phase-error panel
clips at ±400 ps; during band search fb runs at another frequency, and the
error settles once the loop pulls in after it.

Cold start with the in-lock errors
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

In lock the circuit's detector sees a static offset and a random error on top
of the loop's own phase (Architecture, Lock test against the in-lock phase
error). The model's detector adds both to the pulse that it judges against the
``wide`` threshold, and not to UP and DN. In the circuit the pump's own UP and
DN difference is what holds the static offset, so the pump's net charge in lock
is that of a balanced pump at zero phase, and the random error is the closed
loop's jitter, which is already the loop's output. Each judged pulse takes
one draw of ``$dist_normal`` from a fixed seed.

.. list-table:: In-lock errors of the cold start
   :header-rows: 1

   * - Error
     - Value
     - Source
   * - ``wide`` threshold
     - 0.575 (tt, ss) or 0.598 (ff) of the reset pulse
     - the detector bench's ``wide_ratio``; the reset pulse is the DN pulse of
       the loop bench's own detector run
   * - Static offset
     - (DN/UP − 1 + 2σ) of the reset pulse, on each side in turn
     - DN/UP at the rate's lock vctrl from the bench's pump run; σ the rms UP
       and DN difference of the pump bench's 16 draws (8.4, 7.0 and 9.7 % at
       tt, ss and ff)
   * - Per-cycle error
     - 2.63 ps rms, seed 1
     - the jitter of the noise bench at tt

The bench prints the threshold, the offset and ``wide_margin_sigma``, the
threshold less the offset in units of the per-cycle error. Each run also
prints the model's own phase error from frequency lock on, which adds to the
offset on the side where fb lags.

.. list-table:: Cold start with the in-lock errors, ``signoff sim signoff/telduty.toml loop --corner CORNER`` on commit d23f4cc (model, from block runs on the schematic)
   :header-rows: 1

   * - Figure
     - tt
     - ss
     - ff
   * - Reset pulse (bench's detector run), ps
     - 32.8
     - 44.7
     - 25.2
   * - ``wide`` threshold, ps (ratio)
     - 18.84 (0.575)
     - 25.68 (0.575)
     - 15.05 (0.598)
   * - Pump DN/UP − 1 at the lock vctrl, %
     - −0.02 to −0.03
     - −1.28 to −1.33
     - +0.01
   * - Static offset applied, ps
     - ±5.51
     - ±6.82 to ±6.85
     - ±4.88 to ±4.89
   * - ``wide_margin_sigma``
     - 5.07
     - 7.16
     - 3.86
   * - Model's own phase from frequency lock, mean, ps
     - −2.40 to +3.09
     - +2.84 to +4.13
     - +1.65 to +2.26
   * - Largest judged mean (model's phase plus offset), ps
     - +8.24
     - +10.35
     - +7.15
   * - Detector's reading of fb against ref, worst, ps
     - 0.94
     - 0.38
     - 0.40
   * - ``lock_us``, N = 8, fb lagging and leading
     - 1.699, 1.633
     - 1.673, 1.606
     - 1.526, 1.499
   * - ``lock_us``, N = 10
     - 1.499, 1.566
     - 1.899, 1.819
     - 1.486, 1.459
   * - ``lock_us``, N = 12
     - 1.646, 1.593
     - 1.859, 1.793
     - 1.526, 1.499
   * - Bench CPU, s
     - 105
     - 106
     - 124

Every run held both flags for at least 0.5 µs. The model's own phase error in
lock moves between rates by a few picoseconds on either side, so the worst
judged pulse is the model's phase plus the offset on the side where both add,
and it lies at least 3.0 per-cycle sigmas inside the threshold at ff (4.0 at
tt, 5.8 at ss). The threshold uses the detector bench's ratio of the smaller
threshold to its reset pulse, 0.575 at tt and ss and 0.598 at ff
(Phase-frequency detector, Figures), times the reset pulse of the loop bench's
own detector run, which is measured from DN's rise to its fall with fb 50 ps
late and reads 1.2 to 1.9 ps shorter than the detector bench's. A copy with
seed 2 at ff (commit 8fe1f48 plus the seed) gave ``lock_us`` 1.473 to
1.539 µs, against 1.459 to 1.526 µs with seed 1.

The lock test fails on a narrow threshold. Copies of the tree on commit
d23f4cc with the threshold fixed in ``model/coldstart.py`` ran the loop bench
at ff (``signoff sim signoff/telduty.toml loop --corner ff``):

.. list-table:: Cold start at ff with a fixed threshold (model)
   :header-rows: 1

   * - Threshold
     - fb lagging by 4.88 ps
     - fb leading by 4.88 ps
     - Bench
   * - 15.05 ps (0.598 of the reset pulse, as built)
     - 1.526, 1.486, 1.526 µs
     - 1.499, 1.459, 1.499 µs
     - passes
   * - 10 ps (the first fixed threshold)
     - 1.686, 1.806, 1.713 µs
     - 1.513, 1.486, 1.513 µs
     - passes, locking up to 0.32 µs later
   * - 5.7 ps (the first gate-delay threshold at ff)
     - no frequency lock in 7 µs at N = 8, 10 and 12
     - 1.526, 1.486, 1.526 µs
     - fails: ``error: the cold start did not lock``

With 5.7 ps and fb lagging, ``wide`` was set in 94 % of the logic's windows
after 1.5 µs and ``flock`` never rose. A 10 ps threshold holds the applied
errors at 1.9 per-cycle sigmas, which this seed passes on every rate with a
later lock, so the bench catches a threshold near the error's size but not
one that merely lacks the 4σ margin; the detector bench's lock margin row
covers that.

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

The transistor run has every block on transistors, in reset until 0.3 ns,
and lasts ten reference cycles (33.3 ns after the reset). When fb first
rises, the control script places the detector's reference 5 ps after it, so
that the detector's DN pulse ends at once, then moves it to lead fb by 30 ps,
and half-way through the run to lag fb by 30 ps. The logic gets the reference
on its own grid from the start. Its step ceiling is set by corner: 3 ps at tt
and ss, 2.75 ps at ff, where the kit's model stops Newton at 3 ps (see
Transistor run at ff). ``TRANSISTOR_STEP`` overrides it for a trial.

The logic starts from its presets (preset start, the band, the code, N = 12,
D = 32) with ``sel`` high. The duty loop catches both phases within each
logic step, so the first update comes on the second step after the release,
with no further preset. The run names the logic's falling reference edges of
one update as follows.

.. list-table:: One duty update (edges are the logic's falling reference edges)
   :header-rows: 1

   * - Edge
     - What happens
     - What the run reads
   * - n0 (clk75 rises)
     - ``sel`` falls, the code takes the last update
     - the high phase's window opens after the converter's clear
   * - n1
     - the high word is latched
     - q47 to q0 20 ps before n1
   * - n2 (clk75 falls)
     - ``sel`` rises
     - the low phase's window opens after the clear
   * - n3
     - the low word is latched
     - q47 to q0 20 ps before n3
   * - n4 (clk75 rises)
     - the code moves on the comparison of the two words
     - the code 20 ps before and 300 ps after n4

The run finds n0 and n2 from the ``sel`` edges and needs exactly two falling
edges of the logic's reference between them, so a logic that still times each
phase for a whole logic step fails here. Each latched word is a latch's
farthest stage since its clear, so it is checked against the longest whole
phase of its kind on ``clk_out`` that begins at least 300 ps after the ``sel``
edge and ends before the latching edge. The two words come from one chain, so
they share one offset: the window's latency and its last partial stage, which
the converter's testbench fits at 10 to 37 ps over its corners. The check fits
that offset from the two words, needs it between 0 and 6 cells, and needs each
word within one count of its time over the cell delay less the offset, and the
larger word on the longer phase when the phases differ by more than two cells.
Every whole update in the run is checked this way.

The code starts more than one converter cell above the flip that the short
runs found: the cell delay over the modulator's step, rounded up, plus one
code. The words count whole cells, so a code nearer the flip can read the
flip's words and step either way, as the run at twice the wire load did (see
the design failures). The first update must then step the code by −1. The
run checks the divider's count, that the filter's charge follows the phase
error in both directions, the words of every update and the first code step
(``cycles_ok``), prints the time and sign of each code step, and gives the
power of every analog block.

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
its ``step_diff_pct`` read 2,550 %.

The words and code-step checks fail on swapped phases. A copy of commit
8681356 with ``tests/cases/swapped_sel.patch`` applied (a deliberate test
bug: a kit inverter between the logic's ``sel`` and the converter) ran the
transistor run alone at tt (``WHOLELOOP_RUNS=transistor signoff sim
signoff/telduty.toml wholeloop --corner tt``, 285 CPU seconds for the run).
The high word read 16 against 149.1 ps high and the low word 19 against
129.7 ps low, so both updates printed ``wrong``, the code stepped from 36 to
37 and 38, and ``cycles_ok`` was 0 with the divider and pump checks passing.
The same checks replayed in Python on the saved ff run at 2.5 ps with the
logic before the new duty schedule (``sel`` low for four reference cycles)
raised ``sel falls at 5.43975e-09 s and rises 4 reference cycles later, not
2``, which fails the run.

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

Transistor run on the new duty schedule
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

The transistor rows of the table above predate the logic that catches both
phases within each logic step. The runs below are ``WHOLELOOP_RUNS=transistor
signoff sim signoff/telduty.toml wholeloop --corner CORNER`` on commit
8681356 (every block on transistors, the logic co-simulated).

.. list-table:: Transistor run on commit 8681356 (every block on transistors)
   :header-rows: 1

   * - Figure
     - tt
     - ss
     - ff
   * - Step ceiling
     - 3 ps
     - 3 ps
     - 2.75 ps
   * - Cell delay (ps), modulator step (ps)
     - 6.49, 1.17
     - 8.79, 1.29
     - 4.94, 1.12
   * - Dither of the short runs; preset code
     - 28 and 29; 36
     - 28 and 29; 37
     - 28 and 29; 35
   * - Update 1: words (high, low) against the pin (ps)
     - 19, 16; 149.1, 129.7
     - 13, 10; 152.3, 126.1
     - 26, 23; 147.0, 131.9
   * - Update 2: words against the pin (ps)
     - 19, 17; 148.5, 131.6
     - 13, 11; 151.4, 127.7
     - 26, 23; 146.6, 133.4
   * - Code steps (ns)
     - 36 to 35 at 18.73, 35 to 34 at 32.07
     - 37 to 36 at 18.73, 36 to 35 at 32.07
     - 35 to 34 at 18.73, 34 to 33 at 32.07
   * - Pump cycles up, down, wrong
     - 3, 5, 0
     - 2, 6, 0
     - 3, 5, 0
   * - ``cycles_ok``
     - 1
     - 1
     - 1
   * - ``power_mw`` (analog blocks)
     - 1.92
     - 1.82
     - 2.26
   * - Transistors, accepted steps, CPU s (ten-cycle run)
     - 1,277, 11,395, 253
     - 1,277, 11,295, 262
     - 1,277, 12,613, 340
   * - Bench CPU, s (fits, short runs and the ten-cycle run)
     - 360
     - 350
     - 477

In every run the divider counted 12 in every fb cycle, the filter's charge
moved the way the phase asked in every checked cycle, every word agreed with
the pin, and the first update stepped the code by −1 at 18.73 ns, 5.5
reference cycles after the logic's first reference edge. The ten-cycle run
costs at most 5.7 CPU minutes at ff, against a cap of 16, and the whole bench
with only the transistor run 6 to 8 minutes. CPU seconds move by up to a
third with the load of the machine: the same ff run at 2.75 ps took 442 s on
commit 0002450 with 12,616 steps. At twice the wire load
(``--at cwire=0.3e-15`` at tt, same commit) the short runs put the dither at
24 and 25, the run started at 34, read 14 and 12 against 149.5 and 129.0 ps
(8.71 ps cells), stepped the code to 33 at 18.73 ns and gave ``cycles_ok`` 1
and 1.91 mW.

Transistor run at ff
~~~~~~~~~~~~~~~~~~~~

At ff and −40 °C the kit's model stops Newton at a 3 ps ceiling, as it stops
the kit chain (see the design failures). The attempts below are each the
transistor run alone at ff (``TRANSISTOR_STEP=CEILING WHOLELOOP_RUNS=transistor
signoff sim signoff/telduty.toml wholeloop --corner ff``); CPU is ngspice's
own for the ten-cycle run.

.. list-table:: Transistor run at ff by step ceiling
   :header-rows: 1

   * - Ceiling
     - Commit
     - How far
     - Accepted steps
     - CPU s
   * - 3 ps
     - 504758a (CI; earlier logic and detector)
     - stopped at 0.74 ns
     -
     -
   * - 2.5 ps
     - 277532c (earlier logic and detector)
     - through, ``cycles_ok`` 1
     - 13,753
     - 334
   * - 2.5 ps
     - a26a885 (new duty schedule, earlier detector)
     - through, ``cycles_ok`` 1
     - 13,744
     - 383
   * - 3 ps
     - 0002450 (earlier detector)
     - stopped at 0.735 ns, time step 3.75e-24 s
     - 325
     - 9.6 elapsed
   * - 2.75 ps
     - 0002450 (earlier detector)
     - through, ``cycles_ok`` 1
     - 12,616
     - 442
   * - 2.75 ps
     - 8681356 (as built)
     - through, ``cycles_ok`` 1
     - 12,613
     - 340
   * - 3 ps
     - 8681356
     - stopped at 0.735 ns, time step 3.75e-24 s
     - 323
     - 8.8 elapsed

At 3 ps the run stops on its first step after the control script pauses at
fb's first edge (0.735 ns) to place the detector's reference, as it did in
CI. The tt run at 3 ps on commit 8681356 took 11,395 steps, so ff at
2.75 ps costs 1.11 times tt's steps and 2.5 ps 1.21 times. The ceiling of the
short converter-words runs is not changed here: they stop at 4 ps at ff and
rerun at 2 ps, as before. ``chgtol`` and ``cshunt`` were not tried on this run,
because on the startup deck and the kit chain the first costs as much as a
1.5 ps ceiling and the second needs more than the wire load.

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
duty update lands 32 ns after reset. On commit 8681356, with the first update
at 18.7 ns but the same ten cycles, the transistor run took 4.2 (tt), 4.4 (ss)
and 5.7 (ff) CPU minutes (11,395, 11,295 and 12,613 accepted steps) on a
machine shared with other runs. The whole bench cost 55.8 (tt) and 50.0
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
  small. It runs at 3 ps at tt and ss, and at 2.75 ps at ff, where 3 ps stops
  it at 0.74 ns (see Transistor run at ff).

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

First correction at twice the wire load
  With 0.3 fF on every local net the settling run at tt locked (duty error
  1.17 %), but the transistor run read equal words (13 and 13) at its preset
  code 28 and stepped the code up, where the check expected a step down, so
  ``cycles_ok`` was 0. The preset lay 3 codes (about 3.4 ps) from the flip,
  less than one converter cell (8.71 ps at 0.3 fF, 6.49 ps at 0.15 fF). The
  preset now lies the cell delay over the modulator's step, rounded up, plus
  one code above the flip (7 to 8 codes at 0.15 fF). The transistor run has
  not been rerun at 0.3 fF since.

A lock that the in-lock errors cannot keep
  With the static offset and the per-cycle error in the model's detector,
  the first cold starts held both flags for 30 ns, as the settling run does.
  With the first gate-delay threshold at ff (5.7 ps) and fb lagging, that run
  locked at 2.9 to 5.0 µs, although the detector then judged a pulse past
  its threshold on most cycles: a hold of 30 ns ends long before the 16
  windows with ``wide`` set that lose lock. The cold start now holds both
  flags for 0.5 µs.

Model's detector reading the edges late
  The bridge into the co-simulation sees an edge at the first time point past
  its crossing. The reference's 10 ps rise lay between two breakpoints, so
  the reference was read up to 5 ps late, and the detector read fb against it
  1.0 to 1.3 ps early on average (cold start at ff on commit 39e36b7). At the
  40 ps ceiling fb's edge was at times crossed in one step of about 25 ps.
  The detector then read fb up to 15 ps late during pull-in, and in one cold
  start with the 5.7 ps threshold 3.5 ps late on average from frequency lock
  on (7.7 ps at worst), so the loop settled with fb 4.9 ps ahead, which
  cancelled the applied offset and let that run lock. The reference now
  rises in 2 ps, and the oscillator model places a time point within 1 ps
  after each rising fb edge (``fb_step``). From frequency lock on, the
  detector now reads fb against the reference within 0.4 ps (cold start at
  ff on commit 4dab2bd), and the 5.7 ps threshold with fb lagging no longer
  locks.

Pump figures by position
  The pump run returns its points sorted by control voltage, and the model
  took each rate's Icp by the rate's position. At tt the lock vctrl of N = 10
  lies below that of N = 8, so the two rates swapped Icp (18.31 and 18.32 µA,
  no visible change to the figures). The model now takes each rate's point by
  its voltage.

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
  ``model_match`` stay open at ff in ``signoff/pending``. The transistor run
  has since gone through at ff at a 2.75 ps ceiling, with 1.1 times the
  accepted steps of tt's run at 3 ps (see Transistor run at ff).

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
  the ff closed-loop runs need a smaller ceiling than tt's: the transistor
  run goes through at 2.75 ps.

  The settling run now goes through at ff at a 3 ps ceiling, its short runs
  included, at 1.32 times tt's accepted steps; at 3.5 ps it stops before the
  release (see the step ceiling at ff above).

Settling run stopped by the cold start's step bound
  Once the fitted oscillator carried the cold start's optional step bound at
  fb edges (off by default), the settling run of the merged tree stopped with
  the time step collapsed at 57.7 ns at tt (node ``ref``) and at 46.1 ns at ff
  (``xcore.xpwm.cbo``), on identical time points up to that instant
  (``wholeloop`` on commit 3f68008). Setting the bound to a second when it is
  off gave the same stops (commit 419d06c). The bound is now compiled only into
  the cold start's image (``osc_stepped``, with ``FB_STEP`` defined), and the
  settling run's image compiles to the same file as before the bound.

Cold start's hold cut short by a step
  With the settling run's hold rule shared by the cold start, the run stopped
  exactly one hold after the time point that saw both flags, while the check
  measures the hold from the interpolated rise, which lay up to a step later.
  Two of six cold starts at tt read 0.49999999 µs of hold against 0.5 and
  failed the bench (commit ca54156). The rule now waits a thousandth past the
  hold.
