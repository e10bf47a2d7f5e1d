Pulsewidth converter
====================

The converter (``blocks/pwc.sp``) turns one phase of the output clock into a
thermometer word. With ``sel`` low it times the high phase of ``ck``, and with
``sel`` high the low phase. Both phases are timed on the same chain of 48
gated stages and caught by the same 48 latches, so the logic can compare the
two counts and the stage delay cancels. The converter follows the gated delay
chain of "A Portable All-Digital Pulsewidth Control Loop for SOC Applications"
(Wang, Wey, Wu and Wu, section II.A). Every stage of the chain is one bit, and
every latch is five transistors with one clear device beside it, so the block
has 446 transistors: 8 for each bit and 62 for the input, the window and the
clear.

Operation
---------

The input inverter gives ``cka`` (not ``ck``), and a second inverter gives
``ckt`` (``ck``). A pair of transmission gates passes ``ckt`` when ``sel`` is low
and ``cka`` when it is high, so the mux output ``xm`` always rises at the start
of the phase being timed. Every gate after the mux sees the same edges in both
phases, so only the two inverters can skew one phase against the other. A
dummy inverter on ``ckt``, driving a wire load, gives both inverters the same
load.

``xm``, gated by the clear, becomes the window ``x`` and its complement
``xb``. ``x`` passes through a transmission gate and ``xb`` through an
inverter of the same node, which keeps the two edges within 2 ps of each
other at ss and ff. While the window is open, ``x`` and ``xb`` are also
the supply of the chain.

The chain alternates two stages of two transistors each. An even stage is
precharged high while ``x`` is low and falls when the previous stage rises,
its pull-down drawing from ``xb``. An odd stage is held low while ``xb`` is
high and rises when the previous stage falls, its pull-up drawing from ``x``.
A rising ``x`` sends an edge down the chain one stage delay per bit. When the
window closes, ``x`` and ``xb`` remove the supply of the pull-up and
pull-down paths and switch on every restoring device at the same moment, so
the edge stops where it is and every stage is restored at once. Note that a
stage the edge has not reached holds its level on its own capacitance until
the window closes, at most half a 2.4 GHz period, while a stage that has
switched is held by its pull path.

Each latch is set by its stage: a pmos set device on an even (falling) stage,
an nmos set device on an odd (rising) stage. The set device has three fins
against a one-fin keeper. Two devices of each latch take their source from the
clear rails instead of a supply: ``clr1``, high during the clear, and
``clrb``, low during the clear. During the clear the rails pull the set node
one way and the feedback node the other, so the latch flips to the clear
state, and between clears they are supplies and the latch is static. An nmos
on each output, gated by ``clr1``, pulls the bit fully low during the clear,
because the rails pass only degraded levels. A latch holds the farthest stage
reached by any window until the next clear.

Every edge of ``sel`` starts a clear pulse (``sel`` XOR ``sel`` delayed by ten
inverters). The first clear buffer ``clrb0`` also holds ``x`` low, and the
mux switches from later taps of the same delay line, so the mux glitch does
not reach the chain. A phase that has already started when the clear ends is
timed short, and the next whole phase extends the word to the full count. A
phase longer than the chain reads as all ones.

.. list-table:: Ports
   :header-rows: 1

   * - Port
     - Direction
     - Description
   * - ``ck``
     - input
     - Output clock pin, one inverter load
   * - ``sel``
     - input
     - Low times the high phase, high times the low phase
   * - ``q47`` to ``q0``
     - output
     - Thermometer word, ``q0`` is the first stage, the count is the number of ones
   * - ``vdd``, ``vss``
     - supply
     -

.. list-table:: Interface figures at 3.6 GHz, ``signoff sim signoff/telduty.toml converter --corner CORNER``, nominal runs on the schematic
   :header-rows: 1

   * - Figure
     - tt
     - ss
     - ff
   * - Chain span, 48 times ``cell_ps`` (ps)
     - 322
     - 435
     - 243
   * - ``clrb0`` low after a ``sel`` edge (ps)
     - 56
     - 76
     - 42
   * - ``ck`` edge to ``x`` edge (ps)
     - 41
     - 54
     - 32

With the testbench's period set to 2.4 GHz, at ff on the schematic, a 55 %
high phase (231 ps on the pin) reads 43, so the chain has five stages in
hand, and a 62 % high phase (260 ps) reads all ones.
Read the word before you toggle ``sel``, because the toggle clears it.

Testbench
---------

``benches/converter.py`` runs the block at 3.6 GHz from a pulse source through
an inverter pair sized like the last two stages of the output buffer (16 and 8
fins, then 40 and 20 fins) into the 20 fF pin load. Each run powers up, clears
on a falling ``sel``, times one high phase, raises ``sel`` and times one low
phase. Two nominal runs at 40 % and 60 % duty check the counts against the
phase times over the stage delay (``count_ok``). For each of 20 named mismatch
draws, the bench then bisects the high time at which ``count_high`` first
reaches ``count_low`` and prints the distance from half the period
(``balance_err_ps``). The stage delay is taken from the first crossing of each
stage in either direction, because the even stages fall and the odd stages
rise.

Because both windows share the chain and the ``x`` driver, a count depends only
on the width of the pulse on ``x``. The flip of ``count_high >= count_low``
then lies less than half a stage below half the period plus half the difference
between the two paths' pulse skews. The first run of a draw is a pair run. It
measures those skews on ``x``, which set a bracket from half a stage below that
point to just above it, and its two counts narrow the bracket. Runs that time
one phase each then bisect the bracket to within 1.5 ps, and the printed figure
is the middle of the final bracket. ``count_high`` can only rise and
``count_low`` only fall as the high time grows, so each timed phase bounds its
count on one side of its high time. One phase often settles a bisection step on
its own. When it does not, the other phase is timed at the same high time
before the search goes on.

A single-phase run resumes the draw's pair run, which writes every node. The
high-phase run starts from the pair run's node voltages 5 ps before the first
``sel`` edge, and the low-phase run from those 5 ps before the second ``sel``
edge, so each run holds its whole clear. Its low phase opens 120 ps after
``sel`` rises, 60 ps after the clear ends at ss, instead of one period later.
ngspice cannot set the devices' internal nodes, which restart at zero, but the
clear that follows washes that out. On draw ``pwc-01``, in a script that calls
the bench's functions (commit 51726d5), the resumed runs reproduce the pair
run's phase times to 0.001 ps and its ``x`` skews to 0.002 ps (high) and 0.011
ps (low) at tt, ss and ff. The bench stops if a word is not empty when its
window opens. Low-phase runs resumed 5 ps after the clear had started until
commit 5f61fe3, and the move left every figure of the bench at ss unchanged
(``signoff sim signoff/telduty.toml converter --corner ss`` on 5f61fe3 and on
4ee2a54, schematic).

The maximum step is 3 ps at tt and ss and 2 ps at ff. At ff (0.735 V, −40 °C)
the kit's gate-tunnelling model can stop ngspice with "Timestep too small" at
ceilings of 2 ps or more, so ff keeps the 2 ps step that has run there. A pair
run lasts two periods after its first clock edge plus 100 ps for the last word
to settle, 321 accepted steps at 3 ps and 449 at 2 ps. A single-phase run takes
135 to 149 steps at 3 ps and 191 to 205 at 2 ps.

.. list-table:: Results at 3.6 GHz, ``signoff sim signoff/telduty.toml converter --corner CORNER`` at commit c645910, on the schematic
   :header-rows: 1

   * - Figure
     - tt
     - ss
     - ff
   * - ``count_high``, ``count_low`` at 40 % duty
     - 13, 21
     - 8, 14
     - 19, 29
   * - ``count_high``, ``count_low`` at 60 % duty
     - 22, 13
     - 15, 8
     - 30, 19
   * - ``cell_ps``
     - 6.73
     - 9.07
     - 5.07
   * - ``count_ok``
     - 1
     - 1
     - 1
   * - Worst ``balance_err_ps`` of 20 draws (limit 10)
     - 3.76
     - 3.94
     - 2.22
   * - ``power_mw``
     - 0.034
     - 0.027
     - 0.048
   * - Maximum step
     - 3 ps
     - 3 ps
     - 2 ps
   * - Runs and CPU time (the bench's own total)
     - 59, 232 s
     - 74, 270 s
     - 55, 248 s

Note that the logic treats a tie as "lengthen", so the loop settles where
``count_high`` exceeds ``count_low``. That point mirrors the bench's flip about
half the period plus the skew term, so it too lies within half a stage plus
the skew term of half the period, but above it.

The bench fails when it should. A copy of the block with the odd latches'
keeper and output taken from the supplies instead of the clear rails stops on
the first word, which is not a thermometer code, and the bench exits with an
error. A copy with the input inverter at 1 pmos and 8 nmos fins reads
``count_ok`` = 0 and 17.3 and 18.4 ps of balance error on the first two draws
at tt (commit a415c7f). Run through the present search from a script at tt,
the same copy reads 16.8 and 19.3 ps on those draws (commit 51726d5); its
known-answer runs were not repeated.

Balance search against the pair runs
------------------------------------

Up to commit a415c7f every step of the search was a pair run at a 2 ps step.
The table gives both benches' figures for the same draws, each from ``signoff
sim signoff/telduty.toml converter --corner CORNER`` on the schematic. At ff,
where both use a 2 ps step, the figures agree to 0.002 ps. At tt and ss the 3
ps step moves the flip by about 0.07 ps. Every draw's final bracket agrees with
the high times that the pair runs found flipped and not flipped, to within 0.09
ps at tt and 0.01 ps at ss. Where a flip lies within 0.1 ps of a bisection
point, the two searches end in neighbouring brackets and print figures about
one bracket apart. That is the case for five draws at tt (0.74 to 1.23 ps) and
five at ss (0.30 to 1.08 ps). The search of commit d0564ef, whose single-phase
runs still powered up on their own, was also run at tt with a 2 ps step. It
printed the pair runs' figures for 19 draws. On ``pwc-15`` its second run left
a 1.4 ps bracket that the pair run had narrowed further, and it read 2.636
against 2.285 ps. The search now times the other phase before it stops in that
case.

.. list-table:: ``balance_err_ps`` (ps) of each draw, a415c7f (pair runs, 2 ps) against c645910 (this bench), on the schematic
   :header-rows: 1

   * - Draw
     - tt, a415c7f
     - tt, c645910
     - ss, a415c7f
     - ss, c645910
     - ff, a415c7f
     - ff, c645910
   * - ``pwc-01``
     - 2.580
     - 2.639
     - 0.201
     - 0.201
     - 2.221
     - 2.220
   * - ``pwc-02``
     - 0.636
     - 0.678
     - 2.789
     - 1.946
     - 0.528
     - 0.529
   * - ``pwc-03``
     - 2.524
     - 3.755
     - 0.433
     - 0.438
     - 1.240
     - 1.240
   * - ``pwc-04``
     - 2.459
     - 2.527
     - 0.308
     - 0.307
     - 2.104
     - 2.104
   * - ``pwc-05``
     - 2.654
     - 2.735
     - 3.955
     - 3.936
     - 1.312
     - 1.312
   * - ``pwc-06``
     - 1.435
     - 1.517
     - 3.510
     - 2.756
     - 2.113
     - 2.113
   * - ``pwc-07``
     - 2.557
     - 2.638
     - 0.958
     - 0.953
     - 2.184
     - 2.182
   * - ``pwc-08``
     - 1.405
     - 1.471
     - 0.846
     - 0.544
     - 2.138
     - 2.137
   * - ``pwc-09``
     - 2.450
     - 2.518
     - 1.123
     - 1.125
     - 1.141
     - 1.141
   * - ``pwc-10``
     - 3.311
     - 3.421
     - 0.320
     - 0.319
     - 0.152
     - 0.153
   * - ``pwc-11``
     - 1.406
     - 2.521
     - 0.403
     - 0.885
     - 2.092
     - 2.092
   * - ``pwc-12``
     - 2.533
     - 2.596
     - 0.988
     - 0.986
     - 2.204
     - 2.204
   * - ``pwc-13``
     - 1.320
     - 1.390
     - 1.104
     - 2.181
     - 0.121
     - 0.122
   * - ``pwc-14``
     - 3.509
     - 2.539
     - 0.398
     - 0.402
     - 0.264
     - 0.265
   * - ``pwc-15``
     - 2.285
     - 2.359
     - 0.900
     - 0.917
     - 0.102
     - 0.100
   * - ``pwc-16``
     - 0.807
     - 0.068
     - 0.096
     - 0.096
     - 1.990
     - 1.990
   * - ``pwc-17``
     - 2.423
     - 2.492
     - 0.439
     - 0.430
     - 1.175
     - 1.176
   * - ``pwc-18``
     - 3.306
     - 2.455
     - 0.611
     - 0.611
     - 1.141
     - 1.141
   * - ``pwc-19``
     - 1.466
     - 1.533
     - 1.955
     - 1.955
     - 1.256
     - 1.257
   * - ``pwc-20``
     - 3.515
     - 3.588
     - 0.226
     - 0.210
     - 1.155
     - 1.155

Mismatch sweep
--------------

CI judges the balance on the first 20 draws only. ``make -j2 mismatch`` runs
200 draws (``pwc-01`` to ``pwc-200``) at tt and at ss on two cores. Draw n
seeds its generator with 7100 + n, so the first 20 draws of the sweep are the
draws that CI runs. The bench takes its draws from ``CONVERTER_DRAWS``, which
holds a count (``200``) or a range of draw numbers (``51-100``) and defaults to
``1-20``. Each corner runs in four parts of 50 draws, because signoff stops a
run of the bench after 25 minutes. One part is run as follows:

.. code-block:: sh

   CONVERTER_DRAWS=51-100 signoff sim signoff/telduty.toml converter --corner tt -j 1 \
     --out build/mismatch/tt/51-100

Every draw prints its signed offset from half the period next to
``balance_err_ps``. A draw that fails prints ``draw pwc-NN failed:`` and the
reason, and the bench goes on with the next draw and exits non-zero at the
end. ``model/mismatch.py`` reads the four logs of a corner and writes
``doc/data/mismatch_tt.txt`` or ``doc/data/mismatch_ss.txt``. The file gives
the mean and sample sigma of the signed offsets, the worst draw and its margin
to the 10 ps limit, every draw beyond 10 ps, every failed draw and the offset of
each draw. A draw counts as failed when the bench gave it up, when its log
ends before its figure, when a line of it cannot be read, or when it has no
record in the logs. The target exits non-zero if any draw misses or fails.

.. list-table:: Mismatch sweep at 3.6 GHz, the parts of ``make -j2 mismatch`` at commit 49a7f95 summarised by ``model/mismatch.py`` at commit c267485, on the schematic
   :header-rows: 1

   * - Figure
     - tt
     - ss
   * - Draws run, failed
     - 200, 0
     - 200, 0
   * - Mean offset (ps)
     - −2.383
     - −0.443
   * - Sigma (ps)
     - 1.028
     - 1.239
   * - Lowest and highest offset (ps)
     - −4.819, +0.220
     - −4.606, +2.218
   * - Worst draw
     - ``pwc-30``, −4.819 ps
     - ``pwc-62``, −4.606 ps
   * - Margin of the worst draw to 10 ps
     - 5.181 ps
     - 5.394 ps
   * - Draws beyond 10 ps
     - 0
     - 0
   * - Worst of the first 20 draws
     - 3.755 ps (``pwc-03``)
     - 3.936 ps (``pwc-05``)
   * - CPU time, sum of the four parts' bench totals
     - 1874 s
     - 2054 s

Every draw at both corners lies within 10 ps, so the sweep lists no miss. The
first 20 draws and the known-answer runs of every part print the same figures
as the CI run on commit 30af7aa. At tt, 197 of the 200 offsets are negative
and at ss 120, which fits a flip that lies less than half a stage below half
the period plus the skew term. The tail is short. The worst draw lies 2.4
sigma from the mean at tt and 3.4 sigma at ss, while the limit lies 7.4 and
7.7 sigma from the mean. Against the first 20 draws, the worst offset grows
from 3.8 to 4.8 ps at tt and from 3.9 to 4.6 ps at ss. The sweep took 65.8 CPU
minutes in all (make's user and system time, signoff included) and 36.8
minutes on the clock. It was not run at ff, at the crossings of the corners or
at another rate. The sweep ran on the block before the clear device on each
output was added (see Bits left set with ss devices at -40 C). Those devices
come after the others in the netlist, so every draw keeps its other offsets,
and the worst of the 20 draws that CI runs moved by 0.01 ps or less at each
corner with them. The 200 draws were not run again.

The summary was checked against bugs planted on copies. Its tests catch a
sigma taken with the population formula, a worst draw picked by signed value
instead of magnitude, a miss tested on the signed value, a failed or missing
draw dropped from the failures, and a figure that no longer has to agree with
its signed offset. Through ``signoff sim`` on a copy of commit c267485 at tt, a
bench that gives up ``pwc-02`` prints the other two draws, exits non-zero and
is summarised with ``pwc-02`` as a failure. A copy of the block with the input
inverter at 1 pmos and 8 nmos fins reads −17.276 and −19.502 ps on ``pwc-01``
and ``pwc-02``, and the summary lists both as misses and exits non-zero.

Design failures
---------------

Flops stuck at one
~~~~~~~~~~~~~~~~~~

The first flop had one-fin set and clear devices against one-fin keepers, and
every word read all ones. The clear only pulled the storage node to mid-rail.
The set and clear devices were then given two fins against one-fin keepers.

Mux glitch past the clear
~~~~~~~~~~~~~~~~~~~~~~~~~

``x`` was first gated by the last clear buffer, which switched 13 ps after the
mux, and the switching glitch started a short phase on the chain. The
gate now takes ``clrb0`` from the first clear buffer, and the mux switches from
the fifth and sixth taps of the delay line, after the gate has closed.

Skew between the two phases
~~~~~~~~~~~~~~~~~~~~~~~~~~~

A NAND mux put the two phases on different pins of the merging NAND and
through different stage counts, which moved the balance point by 0.9 ps. A
transmission-gate mux behind two equal inverters brought it to within 0.3 ps
at every corner, with a driver of equal rise and fall. One fin more on either
inverter moved the balance point by 1 to 3.5 ps.

Slow falling edge of the buffer
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

With a driver sized like the output buffer (pmos twice the nmos) the pin rises
in 8.9 ps and falls in 12.9 ps (20 to 80 % at tt). The input inverter is slower
on the slow edge, and the balance point fell 2 ps below half the period. The
input inverter now has 4 pmos and 3 nmos fins. If the buffer's edges change,
run the testbench again and retune this ratio.

Twelve transistors a bit
~~~~~~~~~~~~~~~~~~~~~~~~

The first chain had 48 cells of a NAND and an inverter, each with a flop of six
transistors, 638 transistors in all. That was 58 % of the settling run, whose
cost grows with the transistor count. Each stage is now one bit, and the latch
has five transistors, which gives 398.

Ungated odd stages
~~~~~~~~~~~~~~~~~~

A chain of NAND stages gated by ``x`` and plain inverters between them read
``...0101111`` at tt. An inverter is restored one stage after the NAND before
it, so its pulse outlasted that NAND's, and its latch set where the NAND's had
not. Every stage is now restored directly by ``x`` or ``xb``.

Clear through the keeper alone
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

A first latch on the falling stages took only its keeper pmos from ``clrb``.
At ff (−40 °C) that pmos pulled ``q`` down only to its threshold, above the
trip point of the feedback inverter, and ``q`` came back when ``clrb``
returned, so bits of the high word reappeared in the low word. The feedback
inverter's nmos now takes its source from ``clr1``, so the clear drives both
nodes of the latch.

Set device as the stage load
~~~~~~~~~~~~~~~~~~~~~~~~~~~~

With 5 and 8 fin set devices as most of the stage load, the first window after
a clear was slower than the next ones, because a set device that flips its
latch loads the stage more than one whose latch is already set. At ff the edge reached 18 stages in the first 109 ps
window of a low phase and 20 in the second, and ``count_ok`` was 0 because the
60 % run reads its low word over two windows. The set devices now have three
fins and the restoring devices' drains carry most of the load. The edge then
reaches 18 and 19 stages in the two 105 ps windows at ff, the 17th stage
arriving 2.1 ps earlier in the second.

Stage delay spread
~~~~~~~~~~~~~~~~~~

A stage is 1.70 to 1.85 times slower at ss than at ff for every size that was
tried (1.67 for the old cell), so 4.8 ps at ff and 8 ps at ss cannot both
hold. The stage is sized for the chain span at ff (5.07 ps, 243 ps over
48 stages), which gives 9.07 ps at ss. Quantisation at ss is then up to
4.5 ps instead of 4 ps.

Time step
~~~~~~~~~

With a 4 ps maximum step the trapezoidal integration slowed the old chain by 8
% and lost two counts. With the present chain a 4 ps step costs 35 % less CPU
time, but it moved the balance figure of the first five draws at tt by up to
1.5 ps. In copies of the first pair deck of draw ``pwc-01`` at tt (commit
a415c7f) with only the step changed, the 17th stage's arrival in the high
window moves by +0.13 ps from a 1 ps to a 2 ps step, +0.42 ps at 3 ps and +1.0
ps at 4 ps, where the two windows also disagree by 0.4 ps. The half difference
of the skews moves from its 1 ps value by 0.04 ps at 3 ps and 0.24 ps at 4 ps.
A 4 ps step with Gear integration was no better, and a trtol of 1 with an 8 ps
ceiling stopped with "Timestep too small". The bench therefore uses 3 ps at tt
and ss, which saves 28 % of the steps, and keeps 2 ps at ff.

First clear against the first window
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

With the first clock edge 90 ps into the run, the clear that follows power-up
still held ``x`` low at ss and cut the first high phase short. The first edge
now comes at 130 ps, and the bench stops if the clear is released after the
mux output rises.

The margin is still small at ss (open). On draw ``pwc-01`` the clear ends 10 ps
before the mux output rises, and a single-phase run resumed inside that clear,
which ended it 2 ps earlier, moved the ``x`` edge by 0.14 ps. The high window's
skew at ss therefore carries about 0.07 ps for each picosecond by which a draw
shifts the clear. High-phase runs now resume before the first ``sel`` edge and
reproduce the pair run to 0.002 ps. A later first edge would give more margin
at the cost of about 7 steps a run.

Dummy gate with source and drain on one net
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

The load that balances the two input inverters was first a pmos and an nmos
gate on ``ckt`` with source and drain on the rails. At ff the settling run
reported a singular matrix at the internal nodes of those devices. The load is
now an inverter of the same size driving a wire node.

Cold start at ff (open)
~~~~~~~~~~~~~~~~~~~~~~~

The cold-start deck (``tests/cases/startup.sp``, see the modulator's note)
stopped at ff at a 4 ps ceiling 86 ps after its start, when the old chain
first propagated. Its cells were two stages of about 2.5 ps each. The
present stages take about 5 ps, and the deck now runs past the chain's
first windows. With this block it stops at 1.2 ns, where the fastest nodes
are those of the modulator's set circuit (``xpwm.xset``), which swing 0.3 to
0.4 V in one 4 ps step. A copy of the deck with the converter replaced by one
inverter load stops at 2.1 ns, at the modulator's reset circuit. The
remaining stop is in the modulator and is not the converter's.

Bench cost (open)
~~~~~~~~~~~~~~~~~

A block bench may take 2 CPU minutes a corner in CI. The old block took 537 to
674 s and the present one 346 to 437 s with a pair run for every step of the
search (commit a415c7f, tt 346 s, ss 437 s, ff 354 s). Every run takes about
18 ms of CPU time a step, nearly all of it in the device models, and nearly
every step is at the ceiling. A single-phase run that powered up on its own
cost as much as half a pair run, so at tt, where the pair search needed two
runs a draw, it saved nothing. Resumed from the pair run and with its low
phase opening after the clear, it takes 135 to 149 steps at 3 ps against 321
for a pair run. With the 3 ps step at tt and ss, the bench now takes 232 s at
tt, 270 s at ss and 248 s at ff (commit c645910), still 2.6 to 3.0 times the
cap. An earlier run of commit 51726d5, which prints the same figures, took
225, 269 and 281 s on the shared machine.

A flip point read from one pair run per draw, without the bisection, would
still cost about 130 s at tt and ss, and it would not have the same meaning.
The run gives each stage's arrival, and the flip depends on the width of ``x``
at which the first latch that was not set would set. That latch needs its stage
to stay switched for some 7 to 13 ps past its mid-rail crossing, and this time
differs from draw to draw. From the pair runs' brackets at commit a415c7f, the
18th latch at tt needs at least 10.95 ps on draw ``pwc-15`` and at most 8.94 ps
on ``pwc-03``, a spread of at least 2.0 ps. The spread is at least 1.2 ps for
the 12th latch at ss and 1.6 ps for the 25th at ff. With one such time for
every draw, a one-run read errs on one of these draws by at least half the
spread (1.0, 0.6 and 0.8 ps), against the bisection's 0.75 ps, so the bench
keeps the bisection. The remaining levers are the pair run itself (321 steps at
3 ps, 449 at 2 ps, of which about 130 ps is power-up and clear) and the step at
ff.

The table gives the cost at commit c38704c (``signoff sim signoff/telduty.toml
converter --corner CORNER``, schematic), run beside the modulator bench on the
shared machine with five or six of its eight cores busy. In CI on commit
504758a, before the clear devices (398 transistors against 446 now), the bench
took 3.3 to 4.0 CPU minutes a corner (design review, R26).
The time of one iteration grows with the machine's load, and in these runs
alone the pair runs of 321 steps at tt took 2.0 to 5.0 s each.

.. list-table:: Cost of the bench at commit c38704c
   :header-rows: 1

   * - Corner
     - tt
     - ss
     - ff
   * - Runs: pair (known answer and draws), high phase, low phase
     - 22, 21, 17
     - 22, 29, 22
     - 22, 20, 12
   * - Accepted steps
     - 13,024
     - 15,090
     - 16,741
   * - Steps of the pair runs
     - 7,168 (55 %)
     - 7,208 (48 %)
     - 10,028 (60 %)
   * - Newton iterations
     - 47,042
     - 53,607
     - 58,359
   * - CPU time of the bench
     - 121.9 s
     - 120.2 s
     - 106.5 s

To take 2 CPU minutes in CI the bench would need about half of these
iterations. The pair runs alone take 48 to 60 % of the steps, and each draw
needs its own pair run, for the skews that bound its search and for the states
that its single-phase runs resume from. The pair run leaves a bracket of 1.3 to
4.3 ps, and the search times at least one phase after it. With exactly one
single-phase run a draw, the bench would take 79 %, 68 % and 85 % of today's steps at tt, ss and
ff. The single-phase runs have little slack. At ss a word is
read at least 31.6 ps after ``x`` falls (27.9 ps after its last bit settles),
against the 20 ps that the bench requires, and the clear before each phase is
what washes out the device-internal nodes, which restart at zero. About a fifth
of the steps follow the breakpoints of ``src`` and ``sel``, because ngspice
restarts with a short step after every corner of a PWL or pulse source. Written
as behavioural PWL sources, which set no breakpoints, the sources of one
high-phase run at tt (``pwc-01``) took 153 steps and 1,670 iterations against 148
and 547, so the bench keeps its voltage sources.

Two changes were measured that leave every figure within 0.011 ps, on the bench
of c38704c (not committed). The search timed the low phase first at each new
high time, and the draws' pair runs opened their low phase 120 ps after ``sel``
rises, as the low-phase runs do, instead of a period later. Every pair run and
every count at a high time that both searches timed came out the same. The
iterations fell to 42,565 at tt (60 to 53 runs, 9.5 % fewer), 51,621 at ss (73
to 71 runs, 3.7 %) and 57,368 at ff (54 runs, 1.7 %), because the phase that
settles a step on its own differs from corner to corner. The bench would still
need at least 1.5 times the iterations that fit 2 CPU minutes in CI.

Operating point
~~~~~~~~~~~~~~~

The DC operating point of the old block needed 1,000 to 2,400 iterations
because of its 48 latches, and with the bench driver in place it did not
converge at ff. The testbench starts from zero with a supply ramp (``uic``)
and clears the word with the first ``sel`` edge.

Twice the wire load (open)
~~~~~~~~~~~~~~~~~~~~~~~~~~

With 0.3 fF on every local net the cell delay grew from 6.73 to 8.94 ps at tt and from 5.07
to 6.61 ps at ff. The bench stopped at every corner because the clear after power-up was not
over before the first window (at tt and ff on draw 14, at ss on the known-answer run), the
margin that is already small at ss (see First clear against the first window). The cell run
of the loop script reached only 6 cells at ss, against 8 needed, so the loop bench and the
closed-loop runs at ss stopped too. A later first clock edge in the bench would mend the
first failure. Wider stage devices would make the chain less sensitive to the wire, at a cost
in power and input load. Neither has been tried (Wire-load report, Analysis).

Bits left set with ss devices at -40 C
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

At the crossing of ss devices and -40 C (0.665 V) the clear rails alone did
not clear every latch. A pmos passes a low and an nmos passes a high only to
within a threshold of the rail, and the cold thresholds left the set node
near the feedback inverter's trip point. In draw ``pwc-01`` the bits cleared
42 to 73 ps after ``clrb0`` fell, against a clear of 66 ps. The low-phase run,
then resumed 5 ps into the clear, left bits 4, 9, 10, 11 and 13 set. Once it
resumed before the ``sel`` edge, draw ``pwc-02`` stopped in its pair run,
where bit 12 stayed set through the whole clear. Each output now has a
one-fin nmos to ground gated by ``clr1``. These 48 devices are placed after
the latches, so the bench's mismatch draws of the other devices are the same
as before.

The converter bench with the change (``signoff sim signoff/telduty.toml
converter --corner ss --at temp=-40``, schematic) reads a worst balance of
4.93 ps over the 20 draws with ``count_ok`` = 1, for 268 CPU seconds. At ss
the worst balance moved from 3.936 to 3.927 ps and the cell delay from 9.071
to 9.068 ps (``signoff sim signoff/telduty.toml converter --corner ss`` on
4ee2a54 and with the change, which became 741ec81). At tt the worst balance
is 3.755 ps and at ff 2.212 ps, against 3.75 and 2.22 ps in CI on 30af7aa
(the same command on 741ec81 and on 4daaeec). The closed-loop runs contain
the converter and were not rerun.
