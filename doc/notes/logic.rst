Logic
=====

The logic in ``rtl/`` brings the PLL up, finds its band, detects frequency and
duty lock, and closes the pulsewidth loop around the converter and modulator.
It runs from the 300 MHz reference alone. The control logic takes one step
every four reference cycles, on the falling reference edge at which clk75
rises (75 MHz, 13.3 ns a step), so the whole design has one clock and uses
both of its edges. The duty loop also acts on the three falling edges
between steps, where it moves ``sel`` and takes the converter's words. The
register block works on the rising edge, and the feedback counter counts on
fb itself.

=================  ==========================================================
Module             Function
=================  ==========================================================
``telduty_logic``  top: reset release, ``clr`` and the ``wide`` sampler
``reset_sync``     asserts reset at once and releases it on the second edge
``clock_div``      Gray-coded ÷4 on the falling edge: clk75, the step
                   enable and the phase within the step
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
``div_sel[1:0]``    out        divider ratio: 00 N = 8, 01 N = 10, 10 N = 12,
                               changed at the step that takes a restart
``cp_preset``       out        holds vctrl at its preset
``ldo_en``          out        regulator enable
``div_rst_n``       out        divider reset, follows ``rst_n``
``flock``           out        frequency lock
``dlock``           out        duty lock
``cal_fail``        out        duty code out of the modulator's reach
``ready``           out        both locks, sequence done
==================  =========  ================================================

Every output comes straight from a flop, with two exceptions that have no
logic at all: ``icp`` is the constant 01, and ``div_rst_n`` is the ``rst_n``
pin itself. The regulator enable has a flop of its own, whose reset value is
the preset start, and is never decoded from the state. ACQUIRE → DUTY
(011 → 100) and READY → SEARCH (101 → 010) change every state bit, so a
decode of the state can read START for the skew between the bits and pull
the regulator's pass gate up on every lock and every loss. The testbench
checks each output's driver in the synthesised netlist and runs the netlist
with unequal rise and fall delays to look for glitches (see Testbench).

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
ACQUIRE (3)        ``ldo_en``, the loop acquires    at ``flock`` (267 to
                                                    373 ns); after 150 steps
                                                    (2 µs) without it, back to
                                                    SEARCH
DUTY (4)           the duty loop runs: SAR, then    at ``dlock`` (160 ns) to
                   tracking                         READY
READY (5)          ``ready``                        to DUTY when ``dlock``
                                                    clears
=================  ===============================  =========================

A cold start reaches both flags 1.46 µs (N = 12) to 1.57 µs (N = 10) after
the release, against the 4.2 µs of the cold-start budget. A loss of frequency
lock in DUTY or READY returns to SEARCH with the regulator on, and the duty
loop stops with the code at the code preset. The band is chosen at the die
temperature of the search. A later change of temperature across much of the
−40 to 125 °C range can take the lock point out of the control window,
which loses frequency lock, clears ``ready`` and starts a new search.

A write to the rate or control register raises a restart request, which the
next step takes:

* with preset start clear, the sequencer searches again from SEARCH with the
  new ratio. During the regulator wait it runs on instead, because the search
  that follows uses the new ratio anyway;
* with preset start set, it goes from any state to ACQUIRE, loads the band
  preset and starts the duty loop tracking from the code preset.

The divider takes the ratio of the rate register on the step that takes the
request, not at the write, and ``ready`` and ``flock`` clear on that same
step, so the status never shows a lock on a clock whose ratio has changed.

Every restart of acquisition (a rate or control write, a preset start, a
loss of frequency lock and an acquisition time-out) clears ``flock`` on the
step that takes it, clears the counts of clear and flagged windows and the
acquisition timer, and fills both ``wide`` sample flops as flagged. The four
clear windows that set ``flock`` again therefore all lie after the restart,
and lock comes 6 steps (80 ns) after it at the earliest. The exact-count
windows re-arm on the next step, as after any loss of lock. A restart from
ACQUIRE back to ACQUIRE gives the new acquisition its whole 2 µs.

A preset start from reset goes to ACQUIRE in the same way on the first step.
The regulator is on from reset, the band preset is on ``band`` from reset,
and the code preset on ``code``, so the closed-loop runs start without bus
cycles. The duty loop starts tracking on the first step, where ``sel``
falls, and moves the code on the second step, four reference cycles later.
Frequency lock is found as in a cold start, and a later loss of it runs an
ordinary search and SAR.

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
cycles) and clears after 16 windows in a row with ``wide`` set, or at a
restart. The count gives a second loss test on free-running windows of 32
reference cycles:

* the window in flight when ``flock`` sets is not judged;
* the next two windows must count exactly 32, and an error of 1 clears
  ``flock``. Every rate change goes through a search and acquisition, so this
  covers the first windows after it;
* after that, an error of 2 or more in two windows in a row clears ``flock``.

Frequency lock is detected in ACQUIRE, DUTY and READY and held clear in the
other states.

``dlock`` sets after 4 reversals of the comparison's direction in tracking,
or on one tracking update that reaches the target at an end of the code (see
below). The SAR's comparisons never count. ``dlock`` clears, and the search
restarts, when the duty code changes. It also clears while ``cal_fail`` is
set and after two held moves in the same direction.

Pulsewidth loop
---------------

The converter times the high phase of ``clk_out`` while ``sel`` is 0 and the
low phase while it is 1, and clears its word on every ``sel`` edge. Both
phases are caught within each step, on the falling reference edges below
(n0 is the step, at which clk75 rises).

=====  ==========================================================
Edge   Action
=====  ==========================================================
n0     the code moves; ``sel`` falls, and the high phase is timed
n1     the high count H is taken, one reference cycle before the
       ``sel`` edge that clears it
n2     ``sel`` rises (clk75 falls), and the low phase is timed
n3     the low count L is taken
n4     the next step: H·(64 − D) is compared with L·D, D the duty
       code, and the code moves
=====  ==========================================================

While the loop is idle ``sel`` stays 1, so the first step of a run opens the
high phase with a falling edge. Each comparison takes one step (13.3 ns), in
the SAR and in tracking. A cold start searches M bit by bit from 32 (SAR,
six comparisons) and then tracks by single steps.

The loop delay is one step: the code moves at n0, and both words of the same
step, taken at n1 and n3, already see it. This needs the new code on
``clk_out`` and the high phase caught within one reference cycle of n0 (the
testbench's converter settles 0.7 ns after a code or ``sel`` edge). Every
comparison therefore judges
the code that the one before it chose, so its direction is a function of the
code alone (lengthen below the balance, shorten at and above it) and the
tracking code settles into a two-code dither that reverses on every update.
It cannot cycle over three codes, as it would if a comparison mixed a word of
the new code with one of the old. From inside the dither, duty lock takes 5
updates (66.7 ns): the first gives a direction and the next four reverse it.

When the high side is not larger the code lengthens the high phase, so a tie
counts as lengthen. Once duty lock is set the code holds, and a comparison
pushes only when it is off by one count or more (H·(64 − D) and L·D differ by
64 or more; one count is one cell moved from one phase to the other). The
fourth push in a row in one direction moves the code.

At an end of the code (code 63 while the comparison lengthens, 0 while it
shortens) the rule depends on the size of the push, the difference of the two
terms:

* under half a count (less than 32), a tie included, the target counts as
  reached, and duty lock sets on that update;
* half a count or more counts toward ``cal_fail``, which is raised by the
  eighth such update in a row and cleared by the first update that is not
  one. This holds in duty lock too.

A tie holds over about one cell, several codes, so without the first rule a
balance within a cell of code 63 would pin the code there and raise
``cal_fail`` with the duty within a count of its target. Without the second,
a target a little past the reach (D = 43 at ss: H = 20 and L = 11 at code 63,
a push of 53) would neither reverse nor raise ``cal_fail``, and ``ready``
would never come.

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
                                             the search, and the divider takes
                                             the ratio at that step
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
9, code 44), as the closed-loop runs start it. It then synthesises the logic
with Yosys and checks the netlist (see Outputs to the analog blocks). It
prints each check, then the figures of all runs together. It exits non-zero
when a run does not build or finish, when Yosys or Icarus is missing, or when
a figure or a check is missing.

The testbench closes the logic's loops around a behavioural plant
(``benches/logic_plant.sv``):

* a ring whose band b runs at 2.1 GHz × 1.06\ :sup:`b` at the preset voltage,
  with Kvco/f of 4 /V about it. Bands 2, 6 and 9 lie 0.7 to 1.7 % below the
  rates of N = 8, 10 and 12, and the next band up at least 3.9 % above;
* a tri-state detector with a 25 ps reset pulse, which sets ``wide`` when UP
  (fb late) or DN (fb early) is still high a threshold past it. The two
  thresholds are the plant's parameters ``THRESHOLD_LAG`` and
  ``THRESHOLD_LEAD`` (20.87 and 19.60 ps, the values at tt) and variables
  that a case may set. Its samplers are blind during a clear, which starts
  30 ps after a ``clr`` edge and lasts 70 ps;
* a pump and filter that move vctrl by a proportional and an integral step
  for each pair of edges (loop gains of 0.15 and 0.006 per reference cycle).
  A static offset makes the loop settle with fb late by that much, as the
  pump's UP and DN mismatch does, and a seeded random error moves every fb
  edge by a normal draw in whole picoseconds, not accumulated;
* a modulator with 1.5 ps steps and a converter with a quantised cell (9 ps
  unless a case sets it) whose word follows ``sel`` and the code 0.7 ns
  later.

The reference edges fall on whole picoseconds and every event of the plant
half a picosecond off them, so no sample races an input.

The detector's values by corner are given to the testbench by
``benches/logic.py``. The thresholds and reset pulses are those that the
detector bench measured on the detector whose threshold is a fixed fraction
of its reset pulse (``wide_lag_ps``, ``wide_lead_ps`` and ``reset_pulse_ps``
on commit a4187ac), and the mismatch is that of the lock-test budget. The
static offset is twice the mismatch times the reset pulse, toward the smaller
threshold, and the random error is 2.6 ps rms at every corner.

======  ==========  ==========  ===========  ===========  ========
Corner  fb late     fb early    UP and DN    Reset pulse  Offset
                                mismatch
======  ==========  ==========  ===========  ===========  ========
ff      15.80 ps    15.80 ps    9.7 %        26.44 ps     5.13 ps
tt      20.87 ps    19.60 ps    8.4 %        34.06 ps     −5.72 ps
ss      28.46 ps    26.77 ps    7.0 %        46.56 ps     −6.52 ps
======  ==========  ==========  ===========  ===========  ========

A negative offset puts fb early.

A reference model (``benches/logic_model.sv``) steps the logic from the rules
above. It is a next-state function on one record, written apart from the RTL,
with the duty loop's three edges between steps, and the testbench compares
the state, band, code, flags, ``sel``, ``clr``, clk75, ``cp_preset``,
``ldo_en``, ``div_sel``, ``icp``, ``div_rst_n`` and the read data with it
100 ps after every reference edge, and 1 ps after ``rst_n`` falls. Every edge
that differs adds to ``failures``. The testbench also counts the unknown
output bits at every edge from the release on, and in reset from the second
reference edge on (``unknown_outputs``).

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
  and 1 % slow, 300 ns after lock, exactly 17 steps after the first step that
  sampled ``wide`` set (16 windows and the synchroniser), each followed by a
  new search and lock;
* loss by count with ``wide`` stuck clear and the pump off, the ring exactly
  the given fraction off the rate: 6.25 % fast (an error of 2) loses lock,
  2 % fast (an error of 1) keeps it, both 300 ns after lock, and 2 % fast from
  the moment of lock loses it in the first windows;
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
* duty lock from a preset start at the flip code (the dither's upper code)
  and one code above it: 5 and 6 updates, within 5.5 and 6.5 steps of the
  step that starts tracking;
* targets about one cell past each end (cell 8.8 ps; D = 43 with H = 20 and
  L = 11 at code 63, and D = 21 with H = 11 and L = 20 at code 0, a push of
  53 each): ``cal_fail`` on the eighth update at the end, with ``dlock`` and
  ``ready`` clear;
* a region of pushes under half a count across each end (cell one 47th of
  the period): ties at codes 61 to 63 with D = 32, and pushes of 28 at codes
  0 to 3 with D = 30. Both flags must set with the code at the end and hold
  200 ns with no move and no ``cal_fail``;
* duty lock at code 63 on a tie (cell one 46.5th of the period), then the
  duty moved so that code 63 pushes by exactly half a count: ``cal_fail`` on
  the eighth update;
* a preset restart from READY to the band of N = 8 and to N = 8 with the ring
  3 % fast: ``flock`` and ``ready`` clear, and acquisition locks again from
  clear windows that all follow the restart;
* a rate write that lands just after a step, with STATUS read on each of the
  next 12 rising edges: the ratio changes on the fourth edge, and no edge
  reads ``flock`` or ``ready`` set with the new ratio, or clear with the old;
* a preset restart from ACQUIRE back to ACQUIRE, 1.9 µs into an acquisition
  that cannot lock: the time-out comes 2 µs after the second restart;
* at each corner's thresholds, offset and random error, a preset restart in
  lock: frequency lock, held for 2 µs. The margin of the nearer threshold
  over the offset, in sigma of the random error, and the flagged cycles are
  printed. Then the ring 1 % fast and 1 % slow with the pump off: the
  detector flags it within one window (4 reference cycles) of the fault, and
  lock is lost 17 steps after ``wide`` was first sampled;
* ``rst_n`` asserted between edges, which must act before the next edge.

The co-simulation run starts as the closed-loop decks do: ``rst_n`` rises at
60 ps, the first reference edge comes at 1.02 ns and fb leads it by 20 ps,
with the code one above the flip. Both flags must be set within 170 ns of the
release, the first code move must come on the second step, which the
transistor run relies on, and duty lock on the seventh, after one move and
four reversals. The preset start is a restart of acquisition on the first
step, so frequency lock must come exactly 6 steps after that step or after
the last ``wide`` sample, whichever is later. The run then holds reset for 100 ns with the reference
running and locks again.

Outputs to the analog blocks
~~~~~~~~~~~~~~~~~~~~~~~~~~~~

Yosys reads ``rtl/`` with ``read_slang``, synthesises ``telduty_logic`` to
generic cells and writes the netlist. For every output port the bench finds
the cell that drives each bit. Each bit must come from a flop, except ``icp``
(the constant 01), ``div_rst_n`` (the ``rst_n`` pin) and the read data (a
flop, or 0 for the bits that read 0). The netlist then runs in Icarus around
the same plant, with every flop's output rising 30 ps and falling 10 ps after
its clock, so that bits that change together cross at different times, as a
decode of them would see on silicon. The run goes through a cold start to
``ready``, a rate write from READY and a second lock, and the enable must
change exactly once (its rise on the first step) and no output to an analog
block may pulse for less than 1 ns.

=====================  ======  ===============================================
Figure                 Result  Meaning
=====================  ======  ===============================================
``failures``           0       failed checks and model mismatches, all runs
``calfail_raised``     1       ``cal_fail`` at both ends
``unknown_outputs``    0       unknown output bits
``lock_ns_max``        1568.3  slowest cold start to both flags (N = 10), ns
``duty_lock_updates``  5       updates from a preset at the flip code to
                               ``dlock``
``duty_lock_ns``       66.7    the same, from the step that starts tracking, ns
``checks``             129     95 logic, 13 co-simulation, 16 structure and
                               5 gate-level
=====================  ======  ===============================================

These come from ``signoff sim signoff/telduty.toml logic`` on commit 425b44e
(rows ``logic_failures`` 0, ``cal_fail_flag`` 1 and ``reset_unknowns`` 0, all
met). In that run the co-simulation run's ``flock`` sets at 86.0 ns (step 7,
with no ``wide`` sample after the release) and ``dlock`` at 86.2 ns, and its
first code move comes 19.3 ns after the release, 5.5 reference cycles after
the first reference edge. The margins are 4.10, 5.34 and 7.79 sigma of the
random error at ff, tt and ss, and no cycle of 600 was flagged in lock at any
corner. At 1 % off the first flag came 1.44 to 2.47 reference cycles after
the fault. In the gate-level run the shortest pulse on an analog output
is 6.65 ns (``sel``). The bench takes about 6 s.

``tests/logic_mutations.py`` applies deliberate bugs, one at a time, to a copy
of ``rtl/`` and runs the bench on each. Each copy's first line says that it
holds a deliberate test bug. On commit 425b44e, 49 of the 51 were caught.
The table gives the checks other than the model comparison that failed for
the bugs of the new rules. The model comparison failed for every caught bug
but the decoded enable.

===================================================  ================================
Bug                                                  Other checks that failed
===================================================  ================================
an end needs a whole count to push                   targets one cell past each end,
                                                     half a count from duty lock
an end pushes from a quarter count                   pushes under half a count at 0
an end pushes from just over half a count            half a count from duty lock
a held code pushes from half a count                 none
reaching the target at an end does not set dlock     both regions across an end
every update at an end sets duty lock                ``cal_fail`` at both ends
only a tie at an end sets duty lock                  pushes under half a count at 0
any push at an end counts, as before                 half a count from duty lock
``cal_fail`` after 7 or 9 pushes                     ``cal_fail`` on the eighth push
``sel`` rises one reference cycle early              none
``sel`` rises one reference cycle late, or never     new duty code, cell sweep and
                                                     others
the high word is taken on the step                   new duty code, cell sweep
the low word is taken in the high phase              new duty code, cell sweep
a restart keeps frequency lock                       preset restart from READY,
                                                     rate read-back
a restart keeps the acquisition timer                ACQUIRE to ACQUIRE
a preset start is no restart of acquisition          preset restart from READY,
                                                     ACQUIRE to ACQUIRE, lock after
                                                     the co-simulation's start
a restart keeps the wide samples                     lock after the co-simulation's
                                                     start
the divider takes a new ratio before the restart     rate read-back
the regulator enable decodes the state               ``ldo_en`` driver, enable edges,
                                                     shortest pulse
the high word is taken on the clearing ``sel`` edge  missed
the low word is read live on the step                missed
===================================================  ================================

The two misses take a word on the same edge as the ``sel`` edge that clears
it. In a zero-delay simulation a flop samples before anything that edge
moves, so both are the same design as the RTL there. On silicon they are a
hold race between the flop and the converter's clear, which starts about
30 ps after a ``sel`` edge, and the RTL takes each word a whole reference
cycle before it. The 28 bugs of the earlier rules were caught as before,
``loss by count after one window``, ``reset released after one flop``,
``clk75 starts one reference cycle later``, ``a held code moves after 3
pushes`` and ``band search settles two steps less`` by the model comparison
alone. The script takes about 4.5 minutes and is not part of the unit tests.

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

A decoded regulator enable
  ``ldo_en`` was ``state != START || preset_start``, and the note said that
  it could not glitch because the sequencer leaves START once. The decode
  also reads START whenever all three state bits cross, which ACQUIRE → DUTY
  and READY → SEARCH do. In the gate-level run, on a copy with the decode
  back, the enable changed 9 times after the release and its shortest pulse
  was 20 ps, and Yosys found it driven by an ``$_OR_`` cell. The enable is now
  a flop of its own.

Acquisition left on an old lock
  A preset restart from ACQUIRE, DUTY or READY kept frequency lock running,
  so ``flock`` and its windows carried over and ACQUIRE left on its first
  step. Clearing ``flock`` at the restart was not enough on its own: the two
  ``wide`` sample flops still held windows from before it, and lock came
  4 steps after the restart with only two clear windows after it. A restart
  now clears ``flock`` and its counts and fills both flops as flagged, so
  lock comes 6 steps after it at the earliest.

Samplers of the detector model
  Each sampler of the plant's detector took its side, reference or fb, from an
  argument of an automatic task, in a thread forked to wait out the reset
  pulse. Icarus let that thread read the argument of a later call, so with
  fb within 35 ps of the reference edge the reference sampler ran as the fb
  sampler and a late fb was not flagged. A 2 µs hold in lock counted 26
  reference samples instead of 600. Each side now has a task without
  arguments, and the pump's error is kept outside the thread for the same
  reason. The acquisition times of the cold starts moved from 307 to 387 ns
  to 267 to 373 ns with the fix.

Cases that started inside the exact windows
  With duty lock twice as fast, the loss cases began while the first two
  windows after lock still had to count exactly 32. The ring 3 % fast then
  lost lock by count after 7 steps instead of by ``wide`` after 17, and the
  count cases lost lock by the exact-window rule, so ``loss by count needs an
  error of 3`` and ``loss by count after one window`` went uncaught. With the
  pump switched off the ring also kept the last proportional step, so a
  window held 33 to 35 edges instead of 34. The loss cases now start 300 ns
  after lock, and the count cases set the ring exactly off the rate.
