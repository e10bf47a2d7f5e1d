Pulsewidth converter
====================

The converter (``blocks/pwc.sp``) turns one phase of the output clock into a
thermometer word. With ``sel`` low it times the high phase of ``ck``, and with
``sel`` high the low phase. Both phases are timed on the same chain of 48 gated
cells and caught by the same 48 flops, so the logic can compare the two counts
and the cell delay cancels. The converter follows the gated delay chain of "A
Portable All-Digital Pulsewidth Control Loop for SOC Applications" (Wang, Wey,
Wu and Wu, section II.A).

Operation
---------

The input inverter gives ``cka`` (not ``ck``), and a second inverter gives
``ckt`` (``ck``). A pair of transmission gates passes ``ckt`` when ``sel`` is low
and ``cka`` when it is high, so the chain input ``x`` always rises at the start
of the phase being timed. Every gate after the mux sees the same edges in both
phases, so only the two inverters can skew one phase against the other. A
dummy inverter on ``ckt``, driving a wire load, gives both inverters the same
load.

Each cell is a NAND of ``x`` and the previous cell's output, followed by an
inverter. A rising ``x`` travels down the chain one cell delay per cell, and a
falling ``x`` clears every cell at once. Each flop is a pair of cross-coupled
inverters with a set device on the cell output and a clear device on
``clrb``. The set and clear devices have twice the fins of the keepers, so the
flop holds the farthest cell reached by any pulse until the next clear.

Every edge of ``sel`` starts a clear pulse (``sel`` XOR ``sel`` delayed by ten
inverters). The first clear buffer also holds ``x`` low, and the mux switches
from later taps of the same delay line, so the mux glitch does not reach the
chain. A phase that has already started when the clear ends is timed short,
and the next whole phase extends the word to the full count. A phase longer
than the chain reads as all ones.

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
     - Thermometer word, ``q0`` is the first cell, the count is the number of ones
   * - ``vdd``, ``vss``
     - supply
     -

.. list-table:: Interface figures (3.6 GHz, driven like the output buffer into 20 fF)
   :header-rows: 1

   * - Figure
     - tt
     - ss
     - ff
   * - Cell delay (ps)
     - 6.4
     - 8.4
     - 5.1
   * - Count at 50 % duty, high and low
     - 21, 20
     - 16, 15
     - 27, 26
   * - Clear pulse on ``clr`` (ps)
     - 67
     - 94
     - 52
   * - ``ck`` edge to ``x`` edge (ps)
     - 38
     - 52
     - 30

The word is complete at most 0.7 ns after a ``sel`` edge. This was measured at
2.4 GHz and 55 % duty at ss and ff, for both edges of ``sel``, each placed just
after the phase to be timed had begun, so that the clear cuts that phase and
the word waits for the next whole one. Read the word before you toggle
``sel``, because the toggle clears it. At 2.4 GHz and ff a 55 % high phase
reads 45, so the chain still has three cells in hand.

``ck`` loads the clock pin with 0.41 fF and ``sel`` loads the logic with
0.12 fF. The block has 638 transistors, 12 for each bit.

Testbench
---------

``benches/converter.py`` runs the block at 3.6 GHz from a pulse source through
an inverter pair sized like the last two stages of the output buffer (16 and 8
fins, then 40 and 20 fins) into the 20 fF pin load. Each run powers up, clears
on a falling ``sel``, times one high phase, raises ``sel`` and times one low
phase.
Two nominal runs at 40 % and 60 % duty check the counts against the phase
times over the cell delay (``count_ok``). For each of 20 named mismatch draws,
the bench then bisects the high time at which ``count_high`` first reaches
``count_low`` and prints the distance from half the period
(``balance_err_ps``).

Because both windows share the chain and the ``x`` driver, a count depends only
on the width of the pulse on ``x``. The flip of ``count_high >= count_low`` then
lies less than half a cell below half the period plus half the difference
between the two paths' pulse skews. The first run of a draw measures those
skews on ``x``, and one or two more runs bisect the rest to within 1.5 ps. The
printed figure is the middle of that bracket. A run lasts two periods after its
first clock edge plus 100 ps for the last word to settle, about 440 accepted
steps at a 2 ps maximum step and 13 to 15 s of CPU time. The 42 to 51 runs that
20 draws need take 537 to 674 s a corner (see Design failures).

.. list-table:: Results at 3.6 GHz, ``signoff sim signoff/telduty.toml converter --corner CORNER`` on the schematic
   :header-rows: 1

   * - Figure
     - tt
     - ss
     - ff
   * - ``count_high``, ``count_low`` at 40 % duty
     - 17, 25
     - 12, 18
     - 21, 32
   * - ``count_high``, ``count_low`` at 60 % duty
     - 25, 16
     - 19, 12
     - 32, 21
   * - ``cell_ps``
     - 6.43
     - 8.43
     - 5.05
   * - ``count_ok``
     - 1
     - 1
     - 1
   * - Worst ``balance_err_ps`` of 20 draws (limit 10)
     - 3.74
     - 2.73
     - 3.02
   * - ``power_mw``
     - 0.078
     - 0.059
     - 0.111
   * - Runs and CPU time
     - 42, 537 s
     - 51, 674 s
     - 42, 615 s

Note that the logic treats a tie as "lengthen", so the loop settles where
``count_high`` exceeds ``count_low``. That point mirrors the bench's flip about
half the period plus the skew term, so it too lies within half a cell plus the
skew term of half the period, but above it.

Design failures
---------------

Flops stuck at one
~~~~~~~~~~~~~~~~~~

The first flop had one-fin set and clear devices against one-fin keepers, and
every word read all ones. The clear only pulled the storage node to mid-rail.
The set and clear devices now have two fins against one-fin keepers.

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
inverter moves the balance point by 1 to 3.5 ps.

Slow falling edge of the buffer
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

With a driver sized like the output buffer (pmos twice the nmos) the pin rises
in 8.9 ps and falls in 12.9 ps (20 to 80 % at tt). The input inverter is slower
on the slow edge, and the balance point fell 2 ps below half the period. The
input inverter now has 4 pmos and 3 nmos fins, which brings the skew term to
between -0.2 and 0.8 ps over the corners. If the buffer's edges change, run
the testbench again and retune this ratio.

Cell delay spread
~~~~~~~~~~~~~~~~~

The NAND-inverter cell is 1.7 times slower at ss than at ff, so 4.8 ps at ff
and 8 ps at ss cannot both hold. The cell is sized for the chain span at ff
(4.9 ps with a 1 ps time step, 236 ps over 48 cells), which gives 8.35 ps at
ss. Quantisation at ss
is then up to 4.2 ps instead of 4 ps.

Time step
~~~~~~~~~

With a 4 ps maximum step the trapezoidal integration slowed the chain by 8 %
and lost two counts. A 2 ps step keeps the cell delay within 2 % of a 1 ps run,
and the testbench uses it.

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

Cold start at ff
~~~~~~~~~~~~~~~~

The cold-start deck (``tests/cases/startup.sp``, see the modulator's note)
stops at ff at a 4 ps ceiling 86 ps after its start, when the chain first
propagates, although no device of the block now has its source and drain on one
net. At ff a cell takes 4.9 ps, about one step. A copy of the block with 1.5 fF
more on every cell output got past the start at 4 ps and stopped at 1.75 ns, at
a node of the select line's driver. The cell delay at ff is set by the chain's span, so the block
cannot be slowed for the simulator. A variant of the deck with its inputs driven
through resistors ran the whole 20 ns at ff with a 3 ps ceiling.

Bench cost
~~~~~~~~~~

A block bench may take 90 s of CPU time a corner, and this one takes 537 to
674 s. Ending each run 100 ps after its last clock edge, as the words need at
ss, shortens it by 2 %. A flip point computed from one run per draw was tried on draw pwc-01 at tt. The run
gives each counted cell's arrival and the time its flop takes to set, but not
the arrival of the first cell that was not counted, which never fires, and the
flip point depends on exactly that cell's edge. One run therefore places the
flip only to within a cell (6.4 ps at tt), so the bench keeps the bisection.

Operating point
~~~~~~~~~~~~~~~

The DC operating point of the block needs 1,000 to 2,400 iterations because
of its 48 latches, which settle with every ``q`` high. With the bench driver in
place it does not converge at ff. The testbench starts from zero with a supply
ramp (``uic``) and clears the word with the first ``sel`` edge.
