Noise bench and jitter estimate
===============================

Design
------

ngspice has no periodic noise analysis, and its devices make no noise in a
transient, so the jitter of the output cannot be simulated directly. The noise
bench (``python3 model/loop.py noise``, code in ``model/noise.py``) therefore
gives a model estimate: it measures, on the schematic, how each block turns
device noise into phase or timing noise, takes the device noise from
``.noise`` at the block's own bias points, and carries each source through the
linear loop model (``model/pll.py``) to ``clk_out``. The figure ``jitter_ps``
is the rising-edge jitter at 3.6 GHz (N = 12) and tt, integrated from 1 to
150 MHz, and it is an estimate from simulated sensitivities and device noise,
never a measured random jitter. Every figure in this note is from such an
estimate.

You run the bench with ``signoff sim signoff/telduty.toml noise --corner
tt``, and ``make phasenoise`` runs it with ``NOISE_PLOT`` set so that it also
writes the plot of phase noise by source. The cross-check of the ring's term
against a transient is ``make noisecheck``.

The bench takes no figure from another bench. It measures the loop at its
corner with the loop bench's own functions (``block_figures`` and
``rate_model`` in ``model/loop.py``): the ring's tuning and lock band, the
pump's current, the detector's delay and reset pulse, the divider's delay,
the filter and the regulator's pole with the ring running. These give the
open loop L(f) at N = 12, from which the bench uses two transfers:

* 1/(1 + L) for noise that enters at the oscillator (ring devices,
  regulator);
* L/(1 + L) for noise that enters at the detector's input (pump, detector,
  divider), which N scales from the reference's phase to the output's.

The filter resistor's term is ``Loop.resistor_noise``, which already holds
its own path through the loop. Each term is integrated as

.. math::

   \sigma_t = \frac{\sqrt{\int_{1\,\mathrm{MHz}}^{150\,\mathrm{MHz}} S_\varphi(f)\,df}}{2\pi f_0}

with S_φ the one-sided phase-noise density at ``clk_out``, and the terms add
as a root sum of squares. The bench prints each term as ``jitter_SOURCE_ps``
and the sum as ``jitter_ps``, which row ``jitter`` holds to 5 ps at tt.

Before any of this, the bench runs ``.noise`` on one ``nmos_lvt`` (40 nm,
10 fins, gate at 0.45 V) and fails unless the density at 1 kHz is at least
three times its white level. Every ``.noise`` file it reads must exist, hold
finite values and hold some noise, or the bench fails. ``.noise`` runs use the
default solver, because KLU breaks ``.noise``.

Ring devices
~~~~~~~~~~~~

The ring's impulse sensitivity function (ISF) comes from charge kicks. The
transistor ring runs on a held ``vring`` at the N = 12 lock of its band
(band and ``vring`` from the tuning and its fit), loaded as the ring bench
loads it, at 200 steps a cycle. A current trapezoid of 0.2 fC into ``p0``
(1 ps ramps, 2 ps flat) is placed at 40 phases spread over one cycle, two or
three cycles apart, and six of the phases get a second kick of 0.4 fC three
cycles after the first. The same transient runs twice, with positive and
with negative kicks. Half the difference of the two runs' edge times is the
shift that the positive kicks caused, free of the run's own drift. Each
kick's shift is the step of that half difference between windows of settled
edges before and after it (from one cycle after a kick to a tenth of a cycle
before the next), and the ISF h(τ) is that shift over the kick's charge, in
s/C, positive when a kick delays the edges. Phases count from the rising edge
of ``p0`` over ``n0``.

The kicks are small enough to be linear: the bench fails when a doubled
kick's ISF differs from its single kick's by more than 5 % of the ISF's peak.
At tt the largest difference was 1.5 %.

The devices that drive ``p0`` (the stage's main and cross-coupled PMOS and
NMOS) are taken at 32 instants over one cycle of the positive run before its
first kick. At each instant each device sits alone in a DC deck with its
terminals at that instant's voltages and its drain current read through a
0 V source and a current-controlled voltage source, and ``.noise`` gives its
drain-current density from 1 kHz to 10 GHz. The white level is the median
from 0.2 to 2 GHz, and the flicker part is a power law fitted to the excess
from 1 to 100 kHz. ISF and device noise are combined on a grid of 400
phases, because the ISF peaks for only a few of its samples:

.. math::

   S_{\dot x}(f) = 8 \sum_{devices}\left[\overline{h^2 S_w}
       + \left(\overline{h\,\sqrt{S_f(f)}}\right)^2\right],
   \qquad S_\varphi(f) = \frac{(2\pi f_0)^2\,S_{\dot x}(f)}{(2\pi f)^2}

The white part takes the mean of h² S_w over the cycle, and the flicker part
the square of the mean of h times the flicker amplitude, so only the ISF's
mean upconverts flicker. By the ring's symmetry every node has the same ISF
and the same device noise, shifted by a multiple of T/8, with the ``p`` and
``n`` sides T/2 apart, so the eight nodes give eight times the term of
``p0``. A kick run on ``n0`` checks this outside CI (see Cross-check).

The band switches are left out. Each is in series with its capacitor, so
its channel noise 4kT/R reaches the node scaled by (ωRC)²/(1 + (ωRC)²) with
RC near 2 ps. In band 11 at the 3.6 GHz lock, the switch of 7.0 fF on each
node, weighted by the harmonics of the ISF that the run below prints, gives
6.4e-25 A²/Hz, under 1 % of the main devices' weighted white noise
(7.6e-23 A²/Hz a node). The band
decoder's devices are static and are left out as well. The level shifter
(comparators and output drivers) is counted in the output path below.

Other sources
~~~~~~~~~~~~~

.. list-table:: Sources and their transfers to ``clk_out``
   :header-rows: 1

   * - Source
     - Density measured
     - Transfer
   * - Regulator
     - ``.noise`` of ``vring`` with the ring as the load at the lock, by the
       regulator bench's own ``ring_step`` and ``small_signal``
     - Times df/dvring of the ring's fit, over f², through 1/(1 + L)
   * - Filter resistor
     - 4kTR
     - ``Loop.resistor_noise``
   * - Charge pump
     - ``.noise`` of the output current with UP and DN both on, into vctrl
       at the lock, times the part of the reference period that the reset
       pulse lasts
     - (2π)² S_i / Icp², times N², through L/(1 + L)
   * - Detector
     - Per-edge timing of the rising ``ref`` and ``fb`` edges to UP and DN
     - S_t = 2σ_t²/f_ref, times (2π f_0)², through L/(1 + L)
   * - Divider
     - Per-edge timing from the ring clock's edge to ``fb``
     - As the detector
   * - Output path
     - Per-edge timing from the ring's last stage through the level shifter,
       the modulator (code 32) and the buffer to ``clk_out``
     - S_t = 2σ_t²/f_0, times (2π f_0)², not filtered

The per-edge timing comes from a transient of the block with its bench
drive. The path of the edge is traced from its inputs: a node joins it when a
device gated by a node on the path drives it, or a pass device on a held gate
connects it, and it crosses its mid-swing within 80 ps of that node. At each
path node's crossing, every device with its drain or source on the node is
put in a DC deck at the crossing's voltages, which gives its white drain
noise, its current and its conductance to the node (the drain current's
slope over ±5 mV). The devices' currents add to C·dV/dt, which gives the
node's capacitance C. The node's voltage noise :math:`S_i / |g + j 2\pi f C|^2` is integrated
from 1/(2π² t_edge), with t_edge the node's swing over its slope, which for
g = 0 equals the white noise integrated over the edge onto C. The node's
timing is σ_v over its slope, and the nodes of a path add in power.

Simplifications
~~~~~~~~~~~~~~~

* The ring's ISF and bias points come from a held ``vring``. The regulator's
  own term carries the supply's noise, through the ring's sensitivity
  df/dvring at the lock.
* The regulator's density is read from 1 to 180 MHz, the regulator bench's
  span, so its curve in the plot stops there.
* The pump's density, flicker included, is scaled by its duty in lock, as if
  the noise during the reset pulse were independent from cycle to cycle.
* The edge paths carry white noise only. Their flicker is left out, and so is
  the noise of the modulator's bias pump, which moves every stage's delay
  together.
* A path takes in every node that its edge switches within 80 ps, side
  branches included (for example the detector's late-reference cells and the
  modulator's code bank), so the edge terms overstate their white part.
* The reference input is noiseless.

Results
-------

.. list-table:: Jitter terms at tt, 3.6 GHz, N = 12, 1 to 150 MHz, from ``make phasenoise`` (``signoff sim signoff/telduty.toml noise --corner tt``) on commit f3f40dc, a model estimate from schematic sensitivities and ``.noise``
   :header-rows: 1

   * - Term
     - Figure
     - ps
     - Budget, ps
   * - Ring devices
     - ``jitter_ring_ps``
     - 1.85
     - 1.5
   * - Regulator
     - ``jitter_regulator_ps``
     - 0.67
     - 1.5
   * - Filter resistor
     - ``jitter_resistor_ps``
     - 1.70
     - 2
   * - Charge pump
     - ``jitter_pump_ps``
     - 0.25
     - 1 (pump, detector and divider)
   * - Detector
     - ``jitter_detector_ps``
     - 0.10
     -
   * - Divider
     - ``jitter_divider_ps``
     - 0.05
     -
   * - Level shifter, modulator and buffer
     - ``jitter_output_ps``
     - 0.27
     - 1
   * - Sum (RSS)
     - ``jitter_ps``
     - 2.63
     - 3.5 (row limit 5)

The blocks at that run: band 11, vctrl 0.4958 V, vring 0.4960 V,
Kvco/f 3.55 /V, df/dvring 12.8 GHz/V, Icp 18.33 µA, crossover 6.86 MHz, −3 dB
bandwidth 9.66 MHz, margin 68.6°, regulator pole 1.22 GHz, detector reset
pulse 32.8 ps (0.98 % of the reference period). The ISF of ``p0`` has an rms
of 0.885 ps/fC and a mean of 0.030 ps/fC, and peaks at +2.44 and −2.09 ps/fC
near the node's two edges. The regulator's ``vring`` noise was 2.36, 2.26 and
2.25 nV/√Hz at 1, 10 and 150 MHz, the pump's 3.81 pA/√Hz at 1 MHz with both
on, and the per-edge timing 328 fs (detector), 177 fs (divider) and 926 fs
(output path, 62 nodes). The bench tunes the 3.6 GHz band alone, and its
lock (vctrl 0.4958 V, Kvco/f 3.55 /V) differs a little from the loop
bench's, which tunes three bands in one run (0.4956 V, 3.57 /V, crossover
6.91 MHz and ``resistor_jitter_ps`` 1.708 ps in ``signoff sim
signoff/telduty.toml loop --corner tt`` on commit 48a7137). With its own
loop, the bench's resistor term agrees with ``Loop.resistor_jitter``
(1.700 ps).

The sum meets the architecture's budget of 3.5 ps and the row's 5 ps, and
pump, detector and divider together make 0.27 ps against their 1 ps. The
ring term is above its own share of 1.5 ps, and the ring and the resistor
make most of the sum, both peaking near the loop's crossover. The ring's
white term falls with more charge swing per node (current and capacitance),
and the resistor's with a smaller R for the same zero. The ring's flicker
adds 9 % to its white density at 1 MHz and under 1 % at 10 MHz.

.. image:: ../img/phase_noise.png
   :alt: Phase noise at clk_out by source, 0.1 MHz to 1 GHz, 3.6 GHz, tt

The plot (``doc/img/phase_noise.png``, written by ``make phasenoise``) shows
L(f) = S_φ/2 by source at ``clk_out`` from 100 kHz to 1 GHz, with the
integration band shaded.

Cross-check
-----------

``make noisecheck`` (``signoff sim signoff/telduty.toml noisecheck --corner
tt``, outside CI, as no row uses it) tests the ring's term against a
transient. It repeats the tuning and the kick runs of ``p0``, and kicks
``n0`` as well. It then runs the bare ring (held ``vring``, the ring bench's
loads, no loop) for 400 cycles with a ``trrandom`` current source on each of
the eight nodes, Gaussian values held for four time steps (5.55 ps), sized to
the white drain noise of the node's four devices averaged over the cycle
(10.15 pA/√Hz). ngspice keeps the seed of the corner's header (``seed=1``),
so the run is repeatable, and a second run draws the same sequence at four
times the density. The timing of each cycle is the mean of its eight stage
flips, and the slope of its mean square change over lags of 1 to 5 cycles is
compared with the ISF's prediction for the same stationary sources,
8·mean(h²)·S/2. On synthetic random walks of the same length with 2 fs of
noise an edge, this slope scatters by 15 % (one sigma).

.. list-table:: ``make noisecheck`` on commit 48a7137, 1,327 CPU seconds (schematic transients against the ISF model)
   :header-rows: 1

   * - Density
     - Growth of the timing variance, s²/s
     - ISF prediction, s²/s
     - Ratio
   * - the devices' own (``check_ratio_x1``)
     - 2.81e-16
     - 3.29e-16
     - 0.854
   * - four times (``check_ratio_x4``)
     - 1.08e-15
     - 1.32e-15
     - 0.820

The transient's timing spreads by 0.62 ps rms over 5 cycles at the devices'
own density. It grows 15 to 18 % more slowly than the ISF predicts, about one
sigma of the estimator's own scatter, and the two runs share their random
sequence, so they are not independent samples. At four times the density the
variance grew 0.960 times as fast as a linear ring's would. The random runs
took 142,530 accepted steps and 489 and 497 CPU seconds each. An earlier run
of the same check on commit 1cec942, at 100 and 400 times the density, gave
ratios of 0.905 and 1.024, and their rise with the density shows the ring
leaving its linear range there. A first attempt on commit f3f40dc, with each
random value held for one time step over 600 cycles, ran past the bench's
30 minutes, because a breakpoint at every step cost 4.4 steps a ceiling step
against 1.75 with the value held for four.

The kick run on ``n0`` gave an ISF with the same rms as that of ``p0``
(0.884 against 0.885 ps/fC) and a mean of 0.021 against 0.030 ps/fC. Against
``p0``'s ISF shifted by exactly half a cycle it differs by 15.0 % rms. The
best match is at a shift of 0.510 of a cycle, with 3.6 % rms difference,
so the two sides'
edges sit about 2.8 ps off half a period from each other, and part of the
rest is the interpolation between kicks 0.025 of a cycle apart. The jitter
uses the mean of h² and the mean of h over the cycle, which such a shift
leaves unchanged.

A check that fails
------------------

The estimate moves when the loop it must see is wrong. A copy of commit
f3f40dc with ``tests/cases/filter_r_x10.patch`` applied (a deliberate test
bug: the filter's resistor is 22 kΩ in place of 2.2 kΩ) ran ``signoff sim
signoff/telduty.toml noise --corner tt`` (300 CPU seconds). Its loop had a
crossover of 24.0 MHz and a margin of 4.8°, and the terms rose with the peak
of its closed loop:

.. list-table:: Terms with the resistor ten times its value, against the run above
   :header-rows: 1

   * - Figure
     - 2.2 kΩ, ps
     - 22 kΩ, ps
   * - ``jitter_ring_ps``
     - 1.85
     - 3.22
   * - ``jitter_regulator_ps``
     - 0.67
     - 1.16
   * - ``jitter_resistor_ps``
     - 1.70
     - 3.42
   * - ``jitter_pump_ps``
     - 0.25
     - 1.50
   * - ``jitter_detector_ps``
     - 0.10
     - 0.58
   * - ``jitter_divider_ps``
     - 0.05
     - 0.31
   * - ``jitter_output_ps``
     - 0.27
     - 0.27
   * - ``jitter_ps``
     - 2.63
     - 5.12

Row ``jitter`` failed on the copy (5.12 ps against at most 5). The output
path's term, which the loop does not filter, stayed as it was. The unit tests
(``tests/test_noise.py``) hold the ISF extraction to synthetic edge times
with a known shift in both orders of the runs, the integration to a flat and
a 1/f² density, the cyclostationary sum to known ISFs and noise, the
per-edge formula, the growth of a random walk, and a missing, garbled,
non-finite or empty noise file, which must fail.

Costs
-----

The bench cost 334 CPU seconds at tt in the run above, on a target of 8 CPU
minutes. The two kick runs (142 transistors, 21,747 accepted steps each, run
side by side) took 97 and 98 seconds, the output path's transient (428
transistors, 1,910 steps) 43 seconds, the tuning 29 seconds, and the 136
device decks of the output path 19 seconds. Every run prints its transistor
count, accepted steps and CPU seconds.

Not run
-------

* The bench runs at tt only, the corner of row ``jitter``. It was not run at
  ss, ff or the crossings.
* No flicker term of the edge paths and no noise of the modulator's bias
  pump were simulated.
* The ISF was not measured on a node other than ``p0`` and ``n0``.
