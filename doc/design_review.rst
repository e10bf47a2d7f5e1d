Design review
=============

The plan was reviewed twice before and during the first build, by reading it
against the specification and working concrete cases through it by hand, and
twice more after the first landing, once against the landed netlists, benches
and logic, and once against the revised budgets with a small continuous-time
loop model. The third landing was read again as a whole, and the plan revised
from it went through one more reading. The tables keep each fault that held,
how severe it is, what was changed, and the test or run in this project that
covers it. Where the part
that carries the fix is not built yet, or the fix does not hold yet, the row
says so and names the open item in ``signoff/pending``.

First review
------------

.. list-table::
   :header-rows: 1
   :widths: 5 30 12 25 28

   * - Id
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R1
     - A 150 ns settling run cannot show lock when frequency lock is found by
       counting (4 windows of 32 reference cycles, 427 ns) and duty lock needs
       8 dithering updates after a coarse step. A 450 ns run costs about
       75 minutes a corner.
     - Blocks typical_lock and corner_lock
     - Frequency lock is a phase test (``wide`` clear for 4 logic clock cycles,
       16 reference cycles). Duty lock sets after 4 reversals. The settling
       run starts one fine step off with a 20 ps phase error and stops when
       both flags have held 30 ns.
     - The settling run of the ``wholeloop`` bench prints ``flock_ns``,
       ``dlock_ns`` and ``locked`` (1 only when both flags held 30 ns). The
       logic bench's co-simulation run, from the same preset, sets frequency
       lock at 86.0 ns and duty lock on its seventh step.
   * - R2
     - At ss the filter's R·C moves the zero to 1.25 MHz while R lifts the
       bandwidth, leaving 48.5° of phase margin. At ff devices with high
       passives the bandwidth reaches 25.5 MHz.
     - Risks phase_margin and loop_bw
     - The charge pump sets Icp = V/(5R) on the filter's resistor type, so the
       bandwidth does not follow R (Icp·R 40 mV at tt, see R22).
     - The charge pump bench prints Icp·R at rfac 0.8, 1.0 and 1.2
       (row ``chargepump_icp_r``). The loop bench prints bandwidth and phase
       margin for N = 8, 10 and 12 at every corner (rows ``loop_bw``,
       ``phase_margin``). The crossing of ss devices with high passives is
       not run yet (pending ``crossings``).
   * - R3
     - Kvco of a supply-regulated ring at 3.6 GHz is about 14 GHz/V, not
       5 GHz/V. Regulator noise of 15 nV/√Hz then gives 4.5 ps of jitter. A
       dithering code also moves the rising edge at 18.75 MHz.
     - Risks jitter
     - Regulator noise at most 4.3 nV/√Hz from 1 to 150 MHz (see R25), lock
       points in the upper third of the control window, and the code holds
       once duty lock is set.
     - The regulator bench prints its largest output noise from 1 to 150 MHz
       (row ``regulator_noise``). The ring bench prints Kvco/f at each rate's
       lock point, 3.1 to 4.2 /V (row ``ring_kvco``, at most 5 /V, the
       budget that replaced the 2.5 /V of this fix). The settling run prints
       ``code_moves_after_lock``. The noise bench is not built yet (pending
       ``noise-bench``).
   * - R4
     - Twenty converter draws and a 1,400-transistor ten-cycle run exceed
       8 cores × 30 minutes.
     - Costs CI time
     - A lean converter with compact capture flops, and a budget in core
       minutes with a 60 minute wall.
     - Every closed-loop run prints its transistor count, accepted steps and
       CPU seconds, and every bench its CPU time. The settling netlist has
       1,091 transistors, above the 900 of the plan, because the converter
       was not made leaner. The converter bench runs each of its 20 mismatch
       draws as its own process.
   * - R5
     - The code can rest a whole step from balance, and a tie at code 32 can
       park the code with no reversal, so duty lock never sets.
     - Risks duty_error
     - Converter error at most 6 ps, every modulator step at most 2.5 ps, and a
       tie counts as lengthen.
     - ``rtl/pwcl.sv`` lengthens on a tie. The logic bench checks the tie and
       sweeps a 9 ps converter cell over one whole cell. The modulator bench
       prints its largest step at every corner (row ``modulator_step``,
       1.88 ps at ff).
   * - R6
     - At ss, acquisition from above can drive the ring past the divider's
       rated 3.6 GHz, and a dropped cycle reads slow.
     - Risks lock_time and corner_lock
     - The divider and detector work to the ring's top frequency at each
       corner plus 10 %.
     - The divider bench counts N = 8, 10 and 12 exactly at 1.1 times the
       ring's top frequency with vctrl at the supply, which the pump reaches,
       at every corner (row ``divider_count``). The detector bench runs fb at
       1.1 times that frequency over 8 (row ``pfd_fb_max``), see R12.
   * - R7
     - Ten reference cycles are 33.3 ns, and one duty update can start
       13.3 ns late, so the code step can fall outside the transistor run.
     - Risks transistor_cycles
     - The transistor run lasts until the first duty update of the logic's
       preset start has landed (about 32 ns from reset). The logic runs on
       the reference from the run's start, so its windows do not wait for
       the detector's reference.
     - The transistor run prints the time of the code step and its sign
       (``code_step_ns``, ``code_step``), and counts a missing step or one of
       the wrong sign against ``cycles_ok``.

Second review
-------------

.. list-table::
   :header-rows: 1
   :widths: 5 30 12 25 28

   * - Id
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - S1
     - ``wide`` sampled both outputs on a delayed reference. When fb leads,
       both outputs have reset by then, so a 300 ps early fb leaves ``wide``
       clear, and a ring 3 % fast can reach frequency lock.
     - False frequency lock
     - UP is sampled on the delayed reference and DN on the delayed feedback,
       and ``wide`` is their OR.
     - The detector bench sets ``wide`` at -300 ps and +300 ps, finds the
       threshold on both sides (9.1 and 9.7 ps at tt), and runs fb 3 % fast
       for 33 reference cycles (``wide_fast_ok``).
   * - S2
     - Loss of frequency lock by counting needs an error of 2 in a window of
       32 cycles, so a ring held 3 % slow never loses lock.
     - Missed loss of lock
     - ``lock_det`` also clears frequency lock when ``wide`` is set in 16
       consecutive logic clock cycles.
     - The logic bench holds the oscillator 1 % and 3 % off on each side and
       checks that frequency lock clears, and checks the loss by count of the
       fb counter (``rtl/fb_count.sv``) against its reference model.
   * - S3
     - Duty lock had no loss condition. After a new duty code, or a code that
       runs to the end of the modulator, ``dlock`` stayed set while the duty
       was wrong.
     - Duty lock reported falsely
     - ``dlock`` clears and the duty search restarts when D changes. It also
       clears on ``cal_fail`` and after two held-mode moves in one direction.
     - The logic bench checks each of the three cases.
   * - S4
     - The ring of four pseudo-differential stages has a common-mode state
       that is consistent around the loop, and no run started the transistor
       ring without a differential kick.
     - Ring may not start
     - Cross-coupling at 1.5 times the main inverter removes the common-mode
       state.
     - The ring bench ramps the regulator from that state, with no kick, at
       every corner and in bands 0 and 15, and fails if the ring does not
       start (``startup_ok``).

Review of the first landing
---------------------------

.. list-table::
   :header-rows: 1
   :widths: 5 30 12 25 28

   * - Id
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R8
     - With Icp·R at 75 mV and Kvco/f at 5.6 to 7.5 /V (locks near the middle
       of the window), the crossover was 19 to 27 MHz and the closed-loop
       bandwidth 37 to 55 MHz, and only N = 12 was ever closed.
     - Blocks loop_bw, risks phase_margin
     - Band search runs with vctrl preset at 0.68 of vdd, and the bands were
       retuned so that every lock lies in the upper third of the window.
       Icp·R is 40 mV (see R22) with R 2.2 kΩ, C1 47 pF and C2 0.8 pF.
     - Loop bench: ``bw_mhz`` and ``pm_deg`` for N = 8, 10 and 12 at every
       corner (rows ``loop_bw``, ``phase_margin``). Ring bench: Kvco/f and
       the lock's margin inside the upper third at each rate (rows
       ``ring_kvco``, ``ring_lock_margin``).
   * - R9
     - The filter resistor's 4kTR reaches vctrl up to the R·C2 pole, 3.8 ps of
       jitter at tt with a 10 kΩ resistor.
     - Risks jitter
     - R is 2.2 kΩ, C1 47 pF, and Kvco/f about 4 /V at the locks.
     - The loop bench integrates the resistor's noise through its linear
       model from 1 to 150 MHz and prints ``resistor_jitter_ps`` at each
       rate. The noise bench prints the same term as ``jitter_resistor_ps``
       beside every other source (row ``jitter``, ``doc/notes/noise.rst``).
   * - R10
     - The regulator's phase margin with the ring's own current was 43° at tt
       and 29° at ff, measured with a diode load that left out the ring's
       switched capacitance.
     - Risks corner_lock, cold start
     - A 0.1 mA bleed whose gate follows vring above 8 MHz, a pass device of
       240 fins, a 1.2 pF Miller capacitor.
     - Regulator bench with the transistor ring as the load in bands 0 and
       15 over the whole window, from the step response and the loop gain
       (row ``regulator_pm_ring``, at least 45°).
   * - R11
     - MOS capacitors with source and drain on one net (modulator loads,
       converter dummy) stopped the settling run 0.13 ns after its start at
       ff.
     - Blocks corner_lock, duty_error, transistor_cycles at ff
     - The modulator's loads are linear capacitors behind switches, the
       converter's dummy is an inverter, and the converter was rebuilt with
       one gated stage a bit (5 ps at ff). The closed-loop runs at ff still
       stop: the short converter-words runs at a 4 ps ceiling in the
       modulator's delay inverters (they go through at 2 ps, and the loop
       reruns them there), the settling run 70 ps after its start and the
       transistor run in its first nanosecond. Three attempts are recorded in
       ``doc/notes/loop.rst``. The cause is the kit's device model at
       −40 °C: six kit inverters alone (``tests/cases/kit_chain.sp``) stop
       the same way at ff at a 4 ps ceiling and run at tt and ss, and a
       diagnostic copy of the model with gate tunnelling off runs at ff.
     - Settling and transistor runs at ff (rows ``corner_lock``,
       ``duty_error``, ``transistor_cycles``, ``model_match``, open at ff in
       ``signoff/pending``); the check deck ``tests/cases/startup.sp``.
   * - R12
     - The divider was tested at 1.1 times its own ring run at vdd − 0.15 V,
       not at the ring's frequency with vctrl at the pump's real limit; the
       detector only at 700 MHz; the ring bench loaded ``outp`` with 7 fins
       where the divider has 22.
     - Risks corner_lock, lock_time
     - The pump reaches vdd with UP held on, so the divider and detector are
       tested with band 15 at vctrl = vdd. The ring bench runs the real
       divider on ``outp`` at the 3.6 GHz lock and loads its other runs with
       an equivalent inverter that matches the divider's edges.
     - Divider and detector benches at every corner (rows ``divider_count``,
       ``pfd_fb_max``); the ring bench's divider run fails if the frequency
       moves by more than 1 %.
   * - R13
     - The modulator bench changed the code 100 ps after the input fell; in
       the loop the code changes at any phase, with a one-cycle glitch of
       2.8 ps (ss, 31 to 32) and up to 17 ps on a SAR jump.
     - Risks rise_step, duty_error
     - The code is retimed inside the modulator by two latch banks and a
       latch per stage. The first bank holds the code from the input's
       falling edge, a check node compares the held code with the pins once
       they have settled, and the second bank passes it on only if they
       matched, so a code caught with old and new bits mixed is never applied
       and the stages keep their code for that cycle (``doc/notes/pwm.rst``).
     - Modulator bench: every code, and single steps and SAR jumps at eight
       phases over the period, six pairs offset so that together they try the
       period every 5.8 ps, at every corner (row ``rise_step``, worst over
       phases; row ``modulator_land``). A copy with the check disabled gave
       18.8 ps at tt against 0.5.
   * - R14
     - Comparisons of the SAR counted as reversals, so duty lock rose during
       the search and the code then moved.
     - Risks lock_time
     - Reversals and pushes against an end count only in tracking.
     - Logic bench cold starts at N = 8, 10 and 12 against its reference
       model; a mutation that counts reversals in the search is caught
       (``tests/logic_mutations.py``). Loop bench cold starts.
   * - R15
     - ``clr`` toggled on the window's first reference edge, so every fourth
       reference cycle was invisible to ``wide``, and the bench's detector
       model kept it.
     - Risks false frequency lock
     - The logic steps on the falling reference edge: ``wide`` is sampled and
       ``clr`` toggled there. The bench's detector model follows the
       detector.
     - Logic bench; a mutation with ``clr`` on the rising edge is caught.
   * - R16
     - clk75 stopped in reset and its flops reset only on an ``rst_n`` edge,
       so mode, code and dlock stayed unknown; the reset test sampled once and
       never compiled the co-simulation top.
     - Risks reset_unknowns
     - Reset is asserted at once and released through a two-flop
       synchroniser on the reference clock, which runs in reset.
     - The Icarus reset test compiles ``telduty_logic`` and ``telduty_cosim``
       and counts any unknown output at every edge (row ``reset_unknowns``).
   * - R17
     - The logic bench passed 16 of 20 one-line changes to its counts and
       thresholds, never ran a cold start, and tried ``cal_fail`` at one end.
     - Risks logic_failures
     - A reference model of the logic, written apart from the RTL, is
       compared with it every reference cycle, around a behavioural loop.
       Cases: cold start at each rate, both ends of ``cal_fail``, a rate
       change, loss by count and by ``wide``, a new duty code, the quantised
       converter sweep and the preset start.
     - Logic bench (row ``logic_failures``); 28 of 28 mutations caught
       (``tests/logic_mutations.py``).
   * - R18
     - ``cycles_ok`` took the code step's sign from the words the logic read,
       allowed H and L 6 counts apart, could not fail "held 30 ns", and its
       pump check had a floor below the leakage.
     - Risks transistor_cycles, typical_lock
     - The transistor run starts three codes above the converter's flip, so
       the step must be −1; it checks each word against the pin's high or low
       time over the cell delay; it puts the reference ahead of fb, then
       behind it, and needs the filter's charge to follow both signs. The
       words must fit the pin's high and low times over the cell delay with
       one common latency of 0 to 6 cells and one count of slack each. Held
       means both flags, ``wide`` low, the phase inside 10 ps and the code
       still over the last 30 ns.
     - ``wholeloop`` at every corner (rows ``transistor_cycles``,
       ``typical_lock``, ``corner_lock``). A copy with
       ``tests/cases/dead_dn.patch`` (DN steering device into the dummy
       branch) gave ``cycles_ok`` = 0 at tt with 5 of 7 checked cycles wrong
       (``doc/notes/loop.rst``). The words check has unit tests with swapped,
       unequally short and too long words (``tests/test_response.py``).
   * - R19
     - The ``uic`` start lifted vctrl by 10 to 20 mV and put fb 210 ps ahead,
       so no clean step response existed to compare with the model.
     - Blocks model_match
     - A short run of the same netlist measures the ``uic`` kick on vctrl,
       and the run starts vctrl that much lower; the detector sees no edge
       until fb runs. The reference is 20 ps behind fb from the release
       (R41), and the behavioural loop runs from the same state with the
       same reference.
     - ``wholeloop`` prints ``quiet_mv`` and ``step_diff_pct`` at every
       corner (row ``model_match``). The model starts at the settling run's
       vring over the 0.5 ns before the release and runs at a 1 ps ceiling
       (``doc/notes/loop.rst``). At half the time step (``WHOLELOOP_STEP=2p``,
       tt, fbfdb39) the lock times did not move, the duty error moved from
       0.14 % to 0.83 % and ``step_diff_pct`` from 3.5 % to 6.2 %. With the
       model's pump current halved (``tests/cases/model_half_pump.patch``,
       replayed by ``model/replay.py`` against the tt settling run of
       fbfdb39) ``step_diff_pct`` read 47.1 % against 3.5 %.
   * - R20
     - CI took 33 minutes and 127 CPU minutes on 8 cores, and the new benches
       add 60 to 100 CPU minutes.
     - Costs CI time
     - Each bench prints its CPU time; ``.ci/run`` sums them per bench and
       prints the whole run's processor time. CI on commit 0b8eab1 cost
       193.9 core-minutes and 58.3 minutes on 8 cores (see R26). A machine
       with two cores was not tried.
     - ``.ci/run``.
   * - R21
     - ``signoff run`` ran only benches that some row used, so the regulator,
       detector, pump and divider benches never ran in CI.
     - Hides regressions in four blocks
     - Each of those benches' pass figures is a row of the project's own
       configuration.
     - Rows ``regulator_*``, ``pfd_*``, ``chargepump_*``, ``divider_count``
       in ``signoff/telduty.toml``.

Review of the revised budgets
-----------------------------

.. list-table::
   :header-rows: 1
   :widths: 5 30 12 25 28

   * - Id
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R22
     - With Icp·R at 79 mV at ff the bandwidth stays above 24 MHz, and a
       40 mV reference from a small amplifier carries about 25 % offset.
     - Blocks loop_bw at ff
     - Icp = V/(5R) with V at 0.281 of vdd (196 mV at tt) across five units
       of the filter's resistor type, from a two-stage amplifier with a
       32-fin input pair (offset about 2.5 % of V over 16 draws).
     - Charge pump bench (row ``chargepump_icp_r``, 36 to 44 mV, and
       ``offset_pct``); loop bench bandwidth at ff.
   * - R23
     - Rate bits cannot trim corners, so a 10 to 14 MHz window at tt becomes
       about 25 MHz at ff; with the zero at fc/4 the margin falls to 52° at
       ss devices with low passives.
     - Risks loop_bw, phase_margin
     - One pump code at every rate; (Icp·R)·(Kvco/f) between 0.11 and 0.21;
       the zero at 1.5 MHz, about fc/5; C1/C2 near 59.
     - Loop bench prints the product, the crossover, the bandwidth and the
       margin at every corner and rate. ``make crossings`` runs it at ss
       devices with R and C 20 % low, where the margin is 61.7°
       (``doc/crossings.rst``).
   * - R24
     - The closed form Kvco·√(4kTR/fc) reads 1.4 times low, so R sized from
       it gives 2.8 ps where 2 ps was meant.
     - Risks jitter
     - R, C1 and C2 as in R8, checked by the integral through the loop.
     - Loop bench ``resistor_jitter_ps``; the noise bench's
       ``jitter_resistor_ps``, integrated through the loop model (row
       ``jitter``).
   * - R25
     - The regulator's noise was bounded from 10 MHz only, but the crossover
       is now near 8 MHz.
     - Risks jitter
     - A first stage at 0.6 mA with 533-fin pairs, and bias filters of
       800 kΩ, raised from 400 kΩ after ss devices with low passives gave
       4.45 nV/√Hz at 1 MHz.
     - Regulator bench, largest density from 1 to 150 MHz with flicker, with
       the ring as the load (rows ``regulator_noise`` and
       ``regulator_noise_low_rc``, at most 4.3 nV/√Hz); the noise bench's
       ``jitter_regulator_ps`` through the loop model (row ``jitter``).
   * - R26
     - The benches at their lowest stated costs sum to about 207
       core-minutes, above the 200 of the budget.
     - Costs CI time
     - Caps per bench: settling run 25 CPU minutes a corner, ten-cycle run
       10, block benches 1.5, loop bench 3. A leaner converter (398
       transistors in place of 638) brought the settling netlist to 864
       transistors. In CI on commit 504758a the settling run (945
       transistors with the modulator's checked code bank) took 35 to 39 CPU
       minutes and the transistor run 10.1 to 10.9 a corner. The regulator
       bench now takes 1.0, the converter bench 3.3 to 4.0 (bisection with
       single-phase runs) and the modulator bench 3.9 to 4.5 (a 2 ps ceiling
       and a shorter sweep) CPU minutes a corner. The whole run cost 159.3
       core-minutes and 46.3 minutes on 8 cores, within 200 only because the
       closed-loop runs at ff stop at their start. With the noise bench (5.2
       CPU minutes at tt), the three planted faults (10.4 CPU minutes), four
       crossing rows and the converter's clear devices (993 transistors in
       the settling run), CI on commit 0b8eab1 cost 193.9 core-minutes and
       58.3 minutes on 8 cores (180.4 and 57.2 on 7a04fef, with the same
       figures); on 7a04fef the settling run took 33 to 39 CPU minutes and
       the transistor run 9.3 to 9.6 a corner. Little room is left for the
       logic's flow. A 5 ps ceiling stops the
       settling run at tt (``doc/notes/loop.rst``); the converter's 20 draws
       of a 398-transistor block and the modulator's 112 sampled periods
       need more than 1.5 CPU minutes a corner (``doc/notes/pwc.rst``,
       ``doc/notes/pwm.rst``).
     - ``.ci/run`` prints the core-minutes of each bench and in all.

Review of the third landing
---------------------------

The landed design was read again as a whole, the blocks and notes by one
reader and the logic, loop model, noise budget and faults by another, with
short Icarus runs on copies of the logic. The revised plan then went through
one further reading with three small models (a sampled charge-pump loop, the
duty comparison over every balance position, and the rate at which ``wide``
is flagged). Rows R28, R33 to R35, R37 and R39 are open and are listed in
``signoff/pending``.

.. list-table::
   :header-rows: 1
   :widths: 5 30 12 25 28

   * - Id
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R27
     - The ``wide`` threshold was eight gate delays, 5.7 ps at ff. In lock the
       detector sees the pump's UP and DN difference (9.7 % rms at ff) times
       the 27 ps reset pulse, about 2.6 ps rms of static offset, and about
       2.6 ps rms of jitter. The threshold held 1.5σ, so a part 2σ off set
       ``wide`` on 43 % of cycles and never saw 16 clear ones.
     - Blocks corner_lock and lock_time at ff for a share of parts
     - The late samples are timed by a copy of the detector's own flop, reset
       loop and sampler input stage, followed by one delay cell and one NOR
       of the reset path's kinds. The threshold is 0.58 to 0.60 of the reset
       pulse: 15.8 ps at ff, 19.6 at tt and 26.8 at ss (the smaller of lag
       and lead).
     - Detector bench: ``margin_sigma`` from the pump's own 16 threshold
       draws and the noise bench's jitter, row ``pfd_lock_margin`` (at least
       4). A copy with the old chain gave 1.62 at ff. Logic bench case with
       a 2σ static offset and seeded 2.6 ps rms jitter at each corner's
       thresholds (locks and holds 2 µs). The loop bench's cold start with
       the same errors at every corner (row ``lock_time``).
   * - R28
     - Both converter words are short by the window's latency, which cancels
       only at D = 32.
     - Breaks the programmed duty off 50 %
     - Not mended yet.
     - Open item ``duty-at-every-code``.
   * - R29
     - A preset restart from ACQUIRE, DUTY or READY kept ``flock`` and its
       windows, so ACQUIRE left on its first step. Clearing ``flock`` alone
       still let lock come 4 steps after the restart, on ``wide`` samples
       taken before it.
     - Breaks acquisition after a preset restart
     - Every restart clears ``flock``, its counts and the acquisition timer,
       and sets both ``wide`` sample flops to flagged. The exact-count
       windows re-arm on the next step.
     - Logic bench: preset restart from READY to band 2 and N = 8 with the
       ring 3 % fast (relocks 373 ns later), and three restart mutations.
   * - R30
     - ``ldo_en`` decoded three state flops and could glitch when several
       state bits changed.
     - Risks a regulator drop on every lock and loss
     - The enable and ``div_sel`` are flops. ``icp`` is a constant and
       ``div_rst_n`` is the reset pin with no logic.
     - Logic bench: a Yosys check that every analog-facing output bit is
       driven by a flop, and a gate-level run of the synthesised netlist that
       checks the enable changes once. A copy with the old decode failed
       both.
   * - R31
     - A tie at code 63 counted as a push past the end, so a tie region
       reaching 63 raised ``cal_fail`` with the duty within a count.
     - False ``cal_fail`` near the top code
     - At an end, a tie or a push of less than half a count sets duty lock.
     - Logic bench: ties at codes 61 to 63 and pushes of 28 at codes 0 to 3,
       and three mutations.
   * - R32
     - A RATE write changed ``div_sel`` at the write while ``ready`` and
       ``flock`` cleared up to 25 ns later, and a restart from ACQUIRE to
       ACQUIRE kept the time-out's count.
     - ``ready`` high on an unlocked clock
     - ``div_sel`` is loaded at the step that takes the restart, where the
       flags clear, and every restart clears the timer.
     - Logic bench: a rate write read back through STATUS on the next
       reference edges, and the ACQUIRE-to-ACQUIRE time-out (2002 ns after
       the second restart).
   * - R33
     - The loop model read the filter from the subcircuit's defaults, so an
       instance override was not seen.
     - The model can miss a filter fault
     - Not mended yet.
     - Open item ``loop-model-filter``.
   * - R34
     - At ff the regulator crosses over near the ring's own frequency, where
       its loop-gain test is not valid.
     - The regulator's ff margin is not established
     - Not mended yet.
     - Open item ``regulator-ff-margin``.
   * - R35
     - ``modulator_step`` bounds only the largest positive step, and
       ``band_overlap`` divides by band 0's span.
     - Two rows cannot catch what they claim
     - Not mended yet.
     - Open item ``weak-rows``.
   * - R36
     - At ff and −40 °C the kit's model stops Newton at a 4 ps ceiling. The
       settling run stopped 70 ps after its start and the transistor run at
       0.74 ns, so ``corner_lock``, ``duty_error``, ``transistor_cycles`` and
       ``model_match`` had no figure at ff.
     - Blocks corner_lock, duty_error, transistor_cycles and model_match at
       ff; costs CI time
     - The closed-loop runs take their step ceiling by corner, the largest
       that went through at ff by measurement: the settling run and its
       short runs 4 ps at tt and ss and 3 ps at ff (3.5 ps stopped), the
       transistor run 3 ps at tt and ss and 2.75 ps at ff (3 ps stopped at
       0.735 ns). At ff the settling run takes 1.32 times tt's accepted
       steps and the transistor run 1.11 times. With the faster duty lock
       of R40 and the end of R41, the settling run took 11.4, 9.7 and 16.3
       CPU minutes at tt, ss and ff on fbfdb39, and the ten-cycle run 4.2,
       4.4 and 5.7 on 8681356, against caps of 30, 30 and 50 and of 10, 10
       and 16. In CI on 96d618e the settling run took 13.0, 11.2 and 19.3
       CPU minutes and the ten-cycle run 5.4, 5.1 and 6.8, and every block
       bench 2.0 CPU minutes a corner or less (the converter and modulator
       benches 1.7 to 2.0, on a quiet machine; they have taken up to 4.5
       on a loaded one, Pulsewidth modulator and Pulsewidth converter
       notes, bench cost).
     - ``wholeloop`` at every corner in CI, with the four rows met at ff.
       The ceilings tried are in the loop note. ``.ci/run`` on 96d618e
       cost 105.0 core-minutes and 28.1 minutes on 8 cores.
   * - R37
     - At 0.3 fF on every local net the converter bench and the ss
       closed-loop runs stop and several rows fall below their limits.
     - The layout step's margins are negative
     - Not mended yet.
     - Open item ``wire-load-margins``.
   * - R38
     - With 2.6 to 3.4 ps of offset and 2.6 ps of jitter, 4σ is 14.8 to
       16.9 ps. A tolerant count does not rescue a gate-delay threshold, and
       a gate-delay threshold wide enough at ff would be 43 ps at ss.
     - The first fix of R27 fails at every corner
     - The threshold is a fixed fraction of the reset pulse (``wide_ratio``
       0.575 at tt and ss, 0.598 at ff), so the smaller threshold spreads
       1.69 from ff to ss. The detector's rows follow the design: a margin
       of at least 4σ, and thresholds of at most 30 ps, so that a cycle slip
       or a 1 % frequency error is seen within one window.
     - Detector bench at every corner: rows ``pfd_lock_margin``,
       ``pfd_wide_lag`` and ``pfd_wide_lead`` (at most 30 ps), clear cases
       at 0 and ±8 ps and set cases at ±35 and ±300 ps. A copy with a 50 nm
       cell added to the copy path missed ``pfd_lock_margin`` alone (3.50 at
       ff). Logic bench: the ring 1 % off is flagged within one window and
       loses lock.
   * - R39
     - D = 20 and 44 lie outside the modulator's reach, and the latency
       cannot be measured on chip.
     - Duty ±4 % at D = 20 and 44 is out of reach
     - Not mended yet.
     - Open item ``duty-at-every-code``.
   * - R40
     - Comparing each new word with the other phase's latest mixed two codes,
       so the code cycled over three codes and four reversals took 9 to 10
       logic clock cycles.
     - One update a logic clock cycle did not halve duty lock
     - ``sel`` falls at each step and rises two reference cycles later. The
       high word is latched one reference cycle before the rising ``sel``
       and the low word one cycle before the next step, so each update
       compares two words of the current code. The loop delay is one step
       and the code dithers over two codes.
     - Logic bench: duty lock in 5 updates (66.7 ns) from a preset at the
       flip. The settling run's ``dlock_ns`` at every corner.
   * - R41
     - Frequency lock came at 128 and 141 ns with a step at 15 ns, so a
       settling run that applies the error as a later step cannot end near
       110 ns with its figures held, and at 13.8 CPU seconds a simulated
       nanosecond it costs too much.
     - Costs CI time, risks corner_lock and model_match
     - The reference is 20 ps behind fb from the release at 6 ns. The run
       ends 30 ns after both flags rise, and the wait starts again when a
       flag falls, ``wide`` rises or a code bit moves. A run that reaches
       its 180 ns limit reports ``locked`` = 0. The phase is held inside
       0.575 of the reset pulse measured at the corner. The model starts at
       the run's vring before the release and is compared with the run's
       response from the release to its end.
     - ``wholeloop`` at every corner: on fbfdb39 the runs ended at 117.7,
       117.7 and 131.1 ns at tt, ss and ff with ``step_diff_pct`` 3.5, 14.4
       and 4.9. Unit tests of the end rule, the stop rule in ngspice, the
       threshold and the comparison. A copy with the model's pump current
       halved gave 47.1 %, and a copy with a dead DN path reached the limit
       with ``locked`` = 0.
   * - R42
     - With a tie at an end counted as reaching the target, a target 3 to 4 %
       past the reach (D = 43 at ss, a push of 53 against 64 for a count)
       neither raised ``cal_fail`` nor reversed.
     - Silent hang just past the code's reach
     - At an end a push of half a count or more counts toward ``cal_fail``
       (8 updates), in duty lock too.
     - Logic bench: targets one cell past each end, and half a count at code
       63 from duty lock (``cal_fail`` after 106.7 ns); five mutations.
