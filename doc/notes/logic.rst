Logic
=====

The logic in ``rtl/`` brings the PLL up, finds its band, detects frequency and
duty lock, and closes the pulsewidth loop around the converter and modulator.
It runs from the 300 MHz reference alone. The control logic takes one step
every four reference cycles, on the falling reference edge at which clk75
rises (75 MHz, 13.3 ns a step), so the whole design has one clock and uses
both of its edges. The register block works on the rising edge, and the
feedback counter counts on fb itself.

=================  ==========================================================
Module             Function
=================  ==========================================================
``telduty_logic``  top: reset release, ``clr`` and the ``wide`` sampler
``reset_sync``     asserts reset at once and releases it on the second edge
``clock_div``      Gray-coded ÷4 on the falling edge: clk75 and the step
                   enable
``regs``           register block on the bus
``seq``            start-up sequencer
``band_search``    binary search over the 16 bands
``fb_count``       Gray counter on fb, its synchroniser, the 32-cycle window
``lock_det``       frequency lock and its loss, duty lock
``pwcl``           converter window, comparison, SAR and tracking of the
                   modulator code M, hold, ``cal_fail``
``telduty_cosim``  co-simulation top for ngspice, not for synthesis
=================  ==========================================================

Ports
-----

==================  =========  ================================================
Port                Direction  Function
==================  =========  ================================================
``ref_clk``         in         300 MHz reference, runs in reset
``rst_n``           in         reset, active low, asynchronous
``wide``            in         the detector's phase-error flag
``fb``              in         divider output, counted on its rising edges
``word[47:0]``      in         converter thermometer word
``reg_write``       in         bus write strobe, sampled on the rising edge
``reg_addr[2:0]``   in         bus address
``reg_wdata[7:0]``  in         bus write data
``reg_rdata[7:0]``  out        read data, one cycle after the address
``clk75``           out        reference ÷4, rises on each step
``clr``             out        toggles once a step to clear ``wide``
``sel``             out        converter phase: 0 times high, 1 times low
``code[5:0]``       out        modulator code M
``band[3:0]``       out        ring band, 15 is the fastest
``icp[1:0]``        out        pump code, 01 at every rate
``div_sel[1:0]``    out        divider ratio: 00 N = 8, 01 N = 10, 10 N = 12
``cp_preset``       out        holds vctrl at its preset
``ldo_en``          out        regulator enable
``div_rst_n``       out        divider reset, follows ``rst_n``
``flock``           out        frequency lock
``dlock``           out        duty lock
``cal_fail``        out        duty code out of the modulator's reach
``ready``           out        both locks, sequence done
==================  =========  ================================================

Every output but ``div_rst_n``, ``icp`` and ``ldo_en`` comes straight from a
flop. ``ldo_en`` decodes the start state alone, which the sequencer leaves
once, so it cannot glitch.

Clock and reset
---------------

``rst_n`` clears every flop at once. A two-flop synchroniser on the
reference, which runs in reset, releases the logic on the second rising edge
with ``rst_n`` high. The ÷4 leaves reset at the phase that makes clk75 rise on
the next falling edge, so the first step comes half a reference period after
the release. The bus works from the second rising edge after the release, and
a write before that is lost. The divider's own reset follows ``rst_n``
directly, so fb runs as soon as the ring does.

In lock, fb rises within a few tens of picoseconds of the rising reference
edge. Because ``wide`` and the fb count are sampled, and ``clr`` toggled, on
the falling edge, every sample and every clear lies half a period (1.67 ns)
away from the edges that the detector times. The detector's clear pulse starts
about 30 ps after a ``clr`` edge and blinds its samplers for about 70 ps, so a
``clr`` toggled on a rising edge hides that cycle from ``wide``.

Sequence
--------

After reset the sequencer runs through the states below. The status register
reads the state's number. The times are those of the testbench's behavioural
loop.

=================  ===============================  =========================
State              Outputs and action               Leaves
=================  ===============================  =========================
START (0)          regulator off, or on for a       on the first step
                   preset start
REGULATOR (1)      ``ldo_en``, ``cp_preset``        after 15 steps (200 ns)
SEARCH (2)         ``ldo_en``, ``cp_preset``,       when the search ends,
                   band search                      62 steps (827 ns)
ACQUIRE (3)        ``ldo_en``, the loop acquires    at ``flock`` (307 to
                                                    387 ns); after 150 steps
                                                    (2 µs) without it, back to
                                                    SEARCH
DUTY (4)           the duty loop runs: SAR, then    at ``dlock`` (307 ns) to
                   tracking                         READY
READY (5)          ``ready``                        to DUTY when ``dlock``
                                                    clears
=================  ===============================  =========================

A cold start reaches both flags 1.65 µs (N = 12) to 1.73 µs (N = 8) after
the release, against the 4.2 µs of the cold-start budget. A loss of frequency
lock in DUTY or READY returns to SEARCH with the regulator on, and the duty
loop stops with the code at the code preset.

A write to the rate or control register raises a restart request, which the
next step takes:

* with preset start clear, the sequencer searches again from SEARCH with the
  new ratio. During the regulator wait it runs on instead, because the search
  that follows uses the new ratio anyway;
* with preset start set, it goes from any state to ACQUIRE, loads the band
  preset and starts the duty loop tracking from the code preset.

A preset start from reset goes to ACQUIRE in the same way on the first step.
The regulator is
on from reset, the band preset is on ``band`` from reset, and the code preset
on ``code``, so the closed-loop runs start without bus cycles. The first
comparison reads the high phase on the second step and moves the code on the
third. Frequency lock is found as in a cold start, and a later loss of it runs
an ordinary search and SAR.

A search restarted on the step on which it ends still reports the old
result on the next step, so the sequencer ignores the end of a search on the
step after it restarts one. Acquisition gives up after 2 µs, so a wrong band
cannot hold the sequencer in ACQUIRE.

Band search
-----------

The search tries the band bits from 3 down to 0 with vctrl preset. Each step
sets the bit under test (the search starts at band 8 with the lower bits
clear), lets the ring settle for four steps (53 ns), counts fb rising edges
over a window of 32 reference cycles, and keeps the bit only when the count is
32 or less, that is, when the ring runs at or below the rate at the preset
voltage. A step of the search takes 15 steps of the logic (200 ns).

fb is counted on fb in an 8-bit Gray counter, which leaves reset on the second
fb edge after the release. Each step of the logic takes the count through two
flops, and the window is the difference of two samples 8 steps apart. A sample
is one count out at most while fb runs free, and exact in lock, where fb edges
lie half a period from the falling edge.

Lock detectors
--------------

``flock`` sets after 4 windows in a row with ``wide`` clear (16 reference
cycles) and clears after 16 windows in a row with ``wide`` set. The count
gives a second loss test on free-running windows of 32 reference cycles:

* the window in flight when ``flock`` sets is not judged;
* the next two windows must count exactly 32, and an error of 1 clears
  ``flock``. Every rate change goes through a search and acquisition, so this
  covers the first windows after it;
* after that, an error of 2 or more in two windows in a row clears ``flock``.

Frequency lock is detected in ACQUIRE, DUTY and READY and held clear in the
other states.

``dlock`` sets after 4 reversals of the comparison's direction in tracking.
The SAR's comparisons never count. ``dlock`` clears, and the search restarts,
when the duty code changes. It also clears while ``cal_fail`` is set and
after two held moves in the same direction.

Pulsewidth loop
---------------

The converter times the high phase of ``clk_out`` while ``sel`` is 0 and the
low phase while it is 1. ``pwcl`` reads the high count H on one step and the
low count L on the next, so one comparison takes two steps (26.7 ns). It
compares H·(64 − D) with L·D, where D is the duty code. When the high side is
not larger the code lengthens the high phase, so a tie counts as lengthen and
the code always dithers over two values.

A cold start searches M bit by bit from 32 (SAR, six comparisons) and then
tracks by single steps. Once duty lock is set the code holds, and a comparison
pushes only when it is off by one count or more (H·(64 − D) and L·D differ
by 64 or more). The fourth push in a row in one direction moves the code.
``cal_fail`` is raised when eight tracking comparisons in a row push beyond
code 0 or 63, and clears on the first comparison that does not.

Registers
---------

The bus is synchronous to the rising reference edge. A write takes effect on
the edge at which ``reg_write`` is high, and ``reg_rdata`` shows the register
at ``reg_addr`` one edge later. Bits that are not listed read 0. The reset
values are parameters of ``telduty_logic`` (``RATE``, ``DUTY``,
``PRESET_START``, ``BAND_PRESET``, ``CODE_PRESET``), and the values below are
the silicon's, a cold start at N = 12 and D = 32.

=======  ===========  ======  =====  ======  ===================================
Address  Name         Bits    Reset  Access  Function
=======  ===========  ======  =====  ======  ===================================
0        RATE         [1:0]   2      RW      divider ratio: 0 N = 8, 1 N = 10,
                                             2 and 3 N = 12; a write restarts
                                             the search
1        DUTY         [5:0]   32     RW      duty code D, duty D/64
2        CONTROL      [0]     0      RW      preset start; a write restarts the
                                             sequencer
3        BAND_PRESET  [3:0]   8      RW      band of a preset start
4        CODE_PRESET  [5:0]   32     RW      code M of a preset start, and of
                                             the idle duty loop
5        STATUS       [6:0]   0      RO      [0] flock, [1] dlock, [2] cal_fail,
                                             [3] ready, [6:4] sequencer state
6        BAND         [3:0]   8      RO      band in use
7        CODE         [5:0]   32     RO      modulator code M in use
=======  ===========  ======  =====  ======  ===================================

Co-simulation
-------------

``telduty_cosim`` wraps ``telduty_logic`` for d_cosim with one input vector
and one output vector. The converter word arrives in two 24-bit halves,
because Icarus's bridge garbles ports wider than 32 bits. The bus is tied
off, and the register reset values are the top's parameters, so you set the
presets when you compile the image, for example
``iverilog -g2012 -s telduty_cosim -Ptelduty_cosim.BAND_PRESET=9``. In
``model/logic.py``, ``compile_rtl(directory, presets)`` does this from a
dictionary with the keys ``rate``, ``duty``, ``preset_start``, ``band`` and
``code``.

The top forces one falling edge on the logic's reset 1 ps into the run,
because the bridge may drive ``rst_n`` low before the flops wait for it and
the first reference edge comes later. The outputs therefore hold the reset
values (with the presets) from 1 ps on.

===================  ======================================================
Vector, MSB first    Bits
===================  ======================================================
``control[3:0]``     ref, rst_n, wide, fb
``word_high[23:0]``  q47 to q24
``word_low[23:0]``   q23 to q0
``outputs[23:0]``    clk75, clr, sel, m5 to m0, b3 to b0, icp1, icp0, s1,
                     s0, preset, en, rstb, flock, dlock, cal_fail, ready
===================  ======================================================

Testbench
---------

``benches/logic.py`` builds one testbench (``benches/logic_tb.sv``) twice with
Icarus and runs both: once around ``telduty_logic`` with the silicon reset
values, and once around ``telduty_cosim`` compiled with a preset start (band
9, code 44), as the closed-loop runs start it. It prints each check, then the
figures of both runs together. It exits non-zero when a run does not build or
finish, or when a figure or a check is missing.

The testbench closes the logic's loops around a behavioural plant
(``benches/logic_plant.sv``):

* a ring whose band b runs at 2.1 GHz × 1.06\ :sup:`b` at the preset voltage,
  with Kvco/f of 4 /V about it. Bands 2, 6 and 9 lie 0.7 to 1.7 % below the
  rates of N = 8, 10 and 12, and the next band up at least 3.9 % above;
* a tri-state detector with a 25 ps reset pulse, which sets ``wide`` when UP
  or DN is still high 10 ps past it. Its samplers are blind during a clear,
  which starts 30 ps after a ``clr`` edge and lasts 70 ps;
* a pump and filter that move vctrl by a proportional and an integral step
  for each pair of edges (loop gains of 0.15 and 0.006 per reference cycle);
* a modulator with 1.5 ps steps and a converter with a quantised cell (9 ps,
  6 ps in the tie case) whose word follows ``sel`` and the code 0.7 ns later.

The reference edges fall on whole picoseconds and every event of the plant
half a picosecond off them, so no sample races an input.

A reference model (``benches/logic_model.sv``) steps the logic from the rules
above. It is a next-state function on one record, written apart from the RTL,
and the testbench compares the state, band, code, flags, ``sel``, ``clr``,
clk75, ``cp_preset``, ``ldo_en``, ``div_sel``, ``icp``, ``div_rst_n`` and the
read data with it 100 ps after every reference edge, and 1 ps after ``rst_n``
falls. Every edge that differs adds to ``failures``. The testbench also counts
the unknown output bits at every edge from the release on, and in reset from
the second reference edge on (``unknown_outputs``).

The cases, in the order they run:

* reset from time zero with the reference running;
* a cold start at N = 12, 8 and 10 to both flags: the regulator wait, the
  search (and its band against the plant's), acquisition within 2 µs,
  frequency lock exactly 6 steps after the last step that sampled ``wide``
  set, both flags within 4.2 µs, and flags, ``ready`` and code held for
  400 ns (one held move allowed). At N = 12 the converter's flip is at code
  43, so the SAR dithers over its last bits;
* register read-back of the status, band and code in lock, and a write;
* a rate write in lock: frequency lock clears within three steps, and the
  logic searches and locks again;
* loss of frequency lock by ``wide`` with the pump off and the ring 3 % fast
  and 1 % slow, exactly 17 steps after the first step that sampled ``wide``
  set (16 windows and the synchroniser), each followed by a new search and
  lock;
* loss by count with ``wide`` stuck clear: the ring 6.25 % fast (an error of
  2) loses lock, 2 % fast (an error of 1) keeps it, and 2 % fast from the
  moment of lock loses it in the first windows;
* acquisition with the pump off gives up after 2 µs;
* a rate write in each of the last five steps of a search;
* a new duty code (36), and duty codes beyond reach at both ends (60 and 4):
  ``cal_fail`` on the eighth push against the end, then back to 32;
* ``cal_fail`` raised from duty lock (the flip at code 63, then the duty moved
  out of reach) clears ``dlock`` on the next step;
* a preset start from the bus, with a 9 ps cell swept over one whole cell
  (offsets −4.5 to +4.5 ps): duty lock and a worst locked error within
  9.5 ps;
* a tie at the balance code, and a steady drift of the duty that clears duty
  lock;
* ``rst_n`` asserted between edges, which must act before the next edge.

The co-simulation run starts as the closed-loop decks do: ``rst_n`` rises at
60 ps, the first reference edge comes at 1.02 ns and fb leads it by 20 ps,
with the code one above the flip. Both flags must be set within 170 ns of the
release, the first code move must come on the third step, which the
transistor run relies on, and duty lock on the thirteenth, after four
reversals. The run then holds reset for 100 ns with the
reference running and locks again.

=====================  ======  =========================================
Figure                 Result  Meaning
=====================  ======  =========================================
``failures``           0       failed checks and model mismatches
``calfail_raised``     1       ``cal_fail`` at both ends
``unknown_outputs``    0       unknown output bits
``lock_ns_max``        1728.4  slowest cold start to both flags (N = 8), ns
``checks``             84      checks in both runs
=====================  ======  =========================================

In the co-simulation run ``flock`` sets at 99 ns and ``dlock`` at 166 ns. The
bench takes about 5 s.

``tests/logic_mutations.py`` applies deliberate bugs, one at a time, to a copy
of ``rtl/`` and runs the testbench on each. Each copy's first line says that
it holds a deliberate test bug. All 28 were caught. The model comparison
failed for every one of them, and the table gives the other checks that
failed.

=================================================  ===============================
Bug                                                Other checks that failed
=================================================  ===============================
frequency lock after 3 or 5 clear windows          lock 6 steps after ``wide``
loss by ``wide`` after 8 or 12 set windows         loss after 16 set windows
duty lock after 2 or 3 reversals                   duty lock on step 13
``cal_fail`` after 4 or 12 pushes                  ``cal_fail`` on the eighth push
``cal_fail`` does not clear ``dlock``              ``cal_fail`` from duty lock
reversals counted in the SAR                       duty lock only in tracking
``clr`` on the rising reference edge               no sample in a clear, lock and
                                                   loss times
band search keeps a bit at a count of 33           band against the plant
loss by count needs an error of 3                  loss by an error of 2
no exact windows after lock                        loss by an error of 1 at lock
loss by count after one window                     none
regulator wait one step short                      regulator wait
a rate write does not restart the search           rate write in lock
reset released after one flop                      none
clk75 one reference cycle later                    none
a tie shortens                                     flip at code 63, 170 ns start
a held code moves after 3 pushes                   none
a new duty code does not clear ``dlock``           new duty code
count window of 28 reference cycles                band against the plant
band search settles two steps less                 none
``wide`` taken through one flop                    lock and loss times
a search restarted on its last step ends at once   rate write into a search
acquisition gives up after 1.3 µs                  acquisition time-out
held moves never clear ``dlock``                   drift case
=================================================  ===============================

The script takes about 2.5 minutes and is not part of the unit tests.

One of these bugs is also a ``[[fault]]`` entry of ``signoff/telduty.toml``,
so that sign-off itself sees the testbench catch it.
``tests/faults/fb_count_window.patch`` closes the feedback counter's window
when ``elapsed`` is 6 instead of 7, so each count spans 28 reference cycles
instead of 32, and the entry names ``logic_failures``. From ``signoff sim
signoff/telduty.toml logic --corner tt`` on copies of commit 5f61fe3, clean
and with the patch:

===================  =====  ===========  ============================
Figure               Clean  With patch   Checks that failed
===================  =====  ===========  ============================
``failures``         0      15465        11 checks, 15454 mismatches
``calfail_raised``   1      1
``unknown_outputs``  0      0
CPU, s               6.5    5.9
===================  =====  ===========  ============================

The failed checks are the band chosen at N = 8, 10 and 12, the five rate
writes 59 to 63 steps into a search, lock after the acquisition time-out,
lock again at N = 12 after a rate write, and the comparison with the model.
In ``signoff run signoff/telduty.toml --only faults -j 2``, started on
commit 9fb5b86, the copy with the patch failed ``logic_failures`` at 15465
(6 s). The clean run of the whole spec check that the same command starts was
stopped before its end, so the faults check itself gave no verdict.

Design failures
---------------

Reversals counted in the search
  The first logic strobed its update during the SAR as well, so the SAR's
  alternating comparisons counted as reversals. With a cold start and the flip
  at code 43, ``dlock`` rose at 278 ns while the search was still running, and
  the code moved afterwards. Updates now strobe only in tracking, and the
  testbench checks that duty lock rises only there.

Clear on the window's first rising edge
  ``clr`` toggled on clk75, which rose with the window's first rising
  reference edge, and reached the detector about 40 ps later. The clear then
  covered the samplers of that edge, so one reference cycle in four was
  invisible to ``wide``. The testbench's detector model did not have the
  clear's blind time, so it disagreed with the co-simulation. ``clr`` and the
  ``wide`` sample now move on the falling edge, and the model has the blind
  time and counts every reference sample that falls in a clear.

Unknown outputs after reset
  clk75 stopped in reset, and its flops were reset only by an edge of
  ``rst_n``. With ``rst_n`` low from time zero there was no edge, so the
  mode, code and ``dlock`` stayed unknown after the release. The reset test
  sampled once and never compiled the co-simulation top. Reset now passes
  through a synchroniser on the running reference, and the co-simulation top
  forces one reset edge at 1 ps. Both tops are built and checked at every
  edge.

Testbench blind to counts and thresholds
  The first testbench passed 16 of 20 one-line changes to the lock counts,
  the loss counts, the reversal count and the ``cal_fail`` count, because it
  checked outcomes with wide margins and started every case from presets. The
  reference model, compared at every edge, and the cases above catch each of
  them.
