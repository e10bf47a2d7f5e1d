Pulsewidth converter
====================

The converter (``blocks/pwc.sp``) turns one phase of the output clock into a
thermometer word. With ``sel`` low it times the high phase of ``ck``, and with
``sel`` high the low phase. Both phases are timed on the same chain of 48
gated stages and caught by the same 48 latches, so the logic can compare the
two counts and the stage delay cancels. The converter follows the gated delay
chain of "A Portable All-Digital Pulsewidth Control Loop for SOC Applications"
(Wang, Wey, Wu and Wu, section II.A). Every stage of the chain is one bit, and
every latch is five transistors, so the block has 398 transistors: 7 for each
bit and 62 for the input, the window and the clear.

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
state, and between clears they are supplies and the latch is static. A latch
holds the farthest stage reached by any window until the next clear.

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
on the width of the pulse on ``x``. The flip of ``count_high >= count_low`` then
lies less than half a stage below half the period plus half the difference
between the two paths' pulse skews. The first run of a draw measures those
skews on ``x``, and one or two more runs bisect the rest to within 1.5 ps. The
printed figure is the middle of that bracket. A run lasts two periods after
its first clock edge plus 100 ps for the last word to settle, 450 to 600
accepted steps at a 2 ps maximum step and 6 to 10 s of CPU time.

.. list-table:: Results at 3.6 GHz, ``signoff sim signoff/telduty.toml converter --corner CORNER`` on the schematic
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
     - 6.71
     - 9.07
     - 5.07
   * - ``count_ok``
     - 1
     - 1
     - 1
   * - Worst ``balance_err_ps`` of 20 draws (limit 10)
     - 3.52
     - 3.96
     - 2.22
   * - ``power_mw``
     - 0.035
     - 0.027
     - 0.048
   * - Runs and CPU time
     - 43, 331 s
     - 56, 415 s
     - 42, 326 s

Note that the logic treats a tie as "lengthen", so the loop settles where
``count_high`` exceeds ``count_low``. That point mirrors the bench's flip about
half the period plus the skew term, so it too lies within half a stage plus
the skew term of half the period, but above it.

The bench fails when it should. A copy of the block with the odd latches'
keeper and output taken from the supplies instead of the clear rails stops on
the first word, which is not a thermometer code, and the bench exits with an
error. A copy with the input inverter at 1 pmos and 8 nmos fins reads
``count_ok`` = 0 and 17.3 and 18.4 ps of balance error on the first two draws
at tt.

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

With a 4 ps maximum step the trapezoidal integration slowed the old chain by
8 % and lost two counts. With the present chain a 4 ps step costs 35 % less
CPU time, but it moved the balance figure of the first five draws at tt by up
to 1.5 ps, so the testbench keeps a 2 ps step.

First clear against the first window
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

With the first clock edge 90 ps into the run, the clear that follows power-up
still held ``x`` low at ss and cut the first high phase short. The first edge
now comes at 130 ps, and the bench stops if the clear is released after the
mux output rises.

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

Bench cost
~~~~~~~~~~

A block bench may take 90 s of CPU time a corner. The old block took 537 to
674 s and the present one takes 326 to 415 s, because it has 38 % fewer
transistors. Ending each run 100 ps after
its last clock edge, as the words need at ss, shortens it by 2 %. A flip point
computed from one run per draw was tried on draw pwc-01 at tt. The run gives
each counted cell's arrival and the time its flop takes to set, but not the
arrival of the first cell that was not counted, which never fires, and the
flip point depends on exactly that cell's edge. One run therefore places the
flip only to within a cell (6.4 ps at tt), so the bench keeps the bisection.
A bisection needs at least two runs a draw, 42 runs in all, so at a 2 ps
step the 90 s cap is not met.

Operating point
~~~~~~~~~~~~~~~

The DC operating point of the old block needed 1,000 to 2,400 iterations
because of its 48 latches, and with the bench driver in place it did not
converge at ff. The testbench starts from zero with a supply ramp (``uic``)
and clears the word with the first ``sel`` edge.
