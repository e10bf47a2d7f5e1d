Logic
=====

The logic in ``rtl/`` runs on clk75, the reference divided by four (75 MHz),
and closes the pulsewidth loop around the converter and modulator. Its first
part holds the ÷4 clock, the pulsewidth loop (``pwcl``), the lock detectors
(``lock_det``) and enough sequencing to start from presets. The start-up
sequencer, band search, frequency counters and register block are not built
yet, so the band, charge pump code and divider ratio come from presets.

=================  =========================================================
Module             Function
=================  =========================================================
``clock_div``      Gray-coded ÷4 of ref, clk75
``pwcl``           converter window control, comparison, SAR and tracking of
                   the modulator code M, hold, ``cal_fail``
``lock_det``       frequency lock from ``wide``, duty lock from reversals
``telduty_logic``  synchronises ``wide``, toggles ``clr``, drives the presets
``telduty_cosim``  co-simulation top: one input and one output vector
=================  =========================================================

Pulsewidth loop
---------------

The converter times the high phase of ``clk_out`` while ``sel`` is 0 and the
low phase while it is 1. ``pwcl`` reads the high count H on one clk75 edge and
the low count L on the next, so one comparison takes two clk75 cycles
(26.7 ns). It compares H·(64 − D) with L·D, where D is the duty code. When the
high side is not larger the code lengthens the high phase, so a tie counts as
lengthen and the code always dithers over two values.

After reset the loop either searches M bit by bit (SAR) or, with fast start,
tracks by single steps from the preset code. Once duty lock is set the code
holds, and a comparison moves it only when it is off by at least one count
and four comparisons in a row push the same way. ``cal_fail`` is raised when
the code sits at 0 or 63 while eight comparisons keep pushing beyond it.

Lock detectors
--------------

The detector's ``wide`` flag is sampled once a clk75 window, and ``clr`` then
toggles to clear it for the next window. Frequency lock sets after 4 clear
windows (16 reference cycles) and clears after 16 set windows in a row, which
catches a ring held a few percent off frequency.

Duty lock sets after 4 reversals of the comparison's direction. It clears,
and the search restarts, when D changes, when ``cal_fail`` rises, and after
two held-mode moves in the same direction.

Testbench
---------

``benches/logic.py`` builds ``benches/logic_tb.sv`` with Icarus and runs it
against a behavioural loop: a phase error that decays by 15 % a reference
cycle, ``wide`` set beyond 10 ps, a converter with a 9 ps cell and a modulator
with 1.05 ps steps. A drift of 33.3 or 100 ps a reference cycle
stands for a ring 1 % or 3 % off frequency. It prints each check and the
figures ``failures``, ``calfail_raised`` and ``unknown_outputs``. The cases
are: outputs known in reset; both flags within 170 ns of a preset start and
held for 30 ns; the code still in duty lock; a tie at the balance code; a
9 ps converter cell swept over one whole cell; loss of frequency lock with the
oscillator 1 % and 3 % off on each side; duty lock cleared by a new duty code,
by calibration failure and by a steady drift; and ``cal_fail`` for a duty code
beyond the modulator's reach.

In the settling run at tt the co-simulated logic set frequency lock at 111 ns
and duty lock at 164 ns (``make lock``).
