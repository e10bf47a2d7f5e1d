Design review
=============

The plan was reviewed twice before and during the first build, by reading it
against the specification and working concrete cases through it by hand. No
simulation was part of either review. The table keeps each fault that held
for the plan, how severe it is, what was changed, and the test or run in this
project that covers it. Where the part that carries the fix is not built yet,
the row says so and names the open item in ``signoff/pending``.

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
       logic bench raises both flags from the same preset by 165 ns.
   * - R2
     - At ss the filter's R·C moves the zero to 1.25 MHz while R lifts the
       bandwidth, leaving 48.5° of phase margin. At ff devices with high
       passives the bandwidth reaches 25.5 MHz.
     - Risks phase_margin and loop_bw
     - The charge pump sets Icp = V/R on the filter's resistor type, so the
       bandwidth does not follow R. Icp·R is 75 mV at every code.
     - The charge pump bench prints Icp·R at each code. The loop bench that
       prints bandwidth and phase margin at every rate is not built yet
       (pending ``loop-model``, ``crossings``).
   * - R3
     - Kvco of a supply-regulated ring at 3.6 GHz is about 14 GHz/V, not
       5 GHz/V. Regulator noise of 15 nV/√Hz then gives 4.5 ps of jitter. A
       dithering code also moves the rising edge at 18.75 MHz.
     - Risks jitter
     - Regulator noise at most 6 nV/√Hz from 10 to 150 MHz, and the code
       holds once duty lock is set.
     - The regulator bench prints its output noise (6.0 nV/√Hz at ss). The
       ring bench prints Kvco at each rate's lock point; Kvco/f is 5 to
       7.5 /V, above the 2.5 /V that the fix asked for (``doc/notes/ring.rst``).
       The settling run prints ``code_moves_after_lock``. The noise bench is
       not built yet (pending ``noise-bench``).
   * - R4
     - Twenty converter draws and a 1,400-transistor ten-cycle run exceed
       8 cores × 30 minutes.
     - Costs CI time
     - A lean converter with compact capture flops, and a budget in core
       minutes with a 60 minute wall.
     - Every closed-loop run prints its transistor count, accepted steps and
       CPU seconds. The settling netlist has 1,064 transistors, above the 900
       of the plan. The converter bench runs each of its 20 mismatch draws as
       its own process.
   * - R5
     - The code can rest a whole step from balance, and a tie at code 32 can
       park the code with no reversal, so duty lock never sets.
     - Risks duty_error
     - Converter error at most 6 ps, every modulator step at most 2.5 ps, and a
       tie counts as lengthen.
     - ``rtl/pwcl.sv`` lengthens on a tie. The logic bench checks the tie and
       sweeps a 9 ps converter cell over one whole cell (worst error 6.3 ps).
       The modulator bench prints its largest step at every corner (1.73 ps).
   * - R6
     - At ss, acquisition from above can drive the ring past the divider's
       rated 3.6 GHz, and a dropped cycle reads slow.
     - Risks lock_time and corner_lock
     - The divider and detector work to the ring's top frequency at each
       corner plus 10 %.
     - The divider bench counts N = 8, 10 and 12 exactly at 1.1 times the
       ring's top frequency, at every corner. The detector bench runs fb at
       700 MHz.
   * - R7
     - Ten reference cycles are 33.3 ns, and one duty update can start
       13.3 ns late, so the code step can fall outside the transistor run.
     - Risks transistor_cycles
     - The transistor run starts with the ÷4 and the duty update preset half
       way (high phase held, ``sel`` = 1).
     - The transistor run prints the time of the code step and its sign
       (``code_step_ns``, ``code_step``), and counts a step of the wrong sign
       against ``cycles_ok``.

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
       checks that frequency lock clears. The count-based path belongs to the
       frequency counters, which are not built yet (pending ``counters``).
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
