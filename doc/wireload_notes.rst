Running the report
------------------

You make the report with ``make wireload BASE=FOLDER BASE_COMMIT=COMMIT``, where FOLDER holds a
CI run's ``values.csv`` and its ``logs/BENCH/CORNER/command.log``. Each run is kept in
``build/wireload/cwire0.3/BENCH/CORNER``, so a second call only runs what is missing and then
writes the report again. ``FORCE=1`` runs everything again, and ``CORES=N`` sets how many cores
the runs may take (the ``wholeloop`` bench counts as two). A bench added to the configuration
later is picked up by the next call. When the CI run has no log of that bench, the target also
runs it at 0.15 fF in ``build/wireload/cwire0.15`` and marks its rows.

A run whose bench exits with an error does not stop the target. Its rows say "run failed", or
show the figures that the bench printed before it stopped, marked "bench failed". A log line
that names a row's figure but holds no number stops the target, because a figure that cannot
be read must not be taken for a missing one.

The report's unit tests were run against eleven copies of the script, each with one deliberate
bug: the sign of the max side swapped, the larger of the two sides taken, the best value taken
in place of the worst, the move taken the other way round, a garbled line skipped, a failed
bench read as finished, a CI log without figures read as finished, a figure of a failed bench
left unmarked, the ``wholeloop`` bench counted as one core, the heaviest runs not started
first, and kept runs started again. The tests failed on every copy.

Analysis
--------

This section is written by hand from the runs in the tables above. The runs come from
several commits, which the report lists. The regulator, detector, divider, converter and
closed-loop runs and the loop bench at ss and ff ran at 6a1da96, which holds the converter's
clear devices and the regulator's 800 kΩ bias filters. The loop bench at tt ran at b237425,
with the divider run's retry at a 2 ps ceiling, and the noise bench at 7a04fef (with a
README change not yet committed). The ring, pump and modulator runs carry no record of their
commit. They were started ahead of the target with its own command on the product files of
5f61fe3, and the changes since then to those benches only act where a run would otherwise
stop. Doubling the wire load
leaves the charge pump, the regulator, the divider and the ring's tuning range nearly
unchanged, because their rows are set by DC levels, large devices or the filter. It hurts the
blocks whose timing rests on small gates with a fixed wire on every net: the modulator's code
banks, the detector's ``wide`` delay line and the converter's delay chain.

The largest losses are these (schematic, ``make wireload`` above):

.. list-table::
   :header-rows: 1

   * - Row
     - Corner
     - Margin at 0.15 fF
     - Margin at 0.3 fF
   * - ``modulator_land``
     - ss
     - 0.27 ps
     - −34.2 ps
   * - ``modulator_step``
     - tt, ss, ff
     - 0.95, 0.97, 0.67 ps
     - −0.89, −0.16, −1.12 ps
   * - ``pfd_wide_lag``, ``pfd_wide_lead``
     - ss
     - 3.5, 4.5 ps
     - −5.9, −5.9 ps
   * - ``pfd_wide_set``
     - ss
     - 0 (flag set)
     - −1 (flag not set)
   * - ``transistor_cycles``
     - tt
     - 0 (check passed)
     - −1 (code step wrong)
   * - ``duty_error``
     - tt
     - 3.61 %
     - 2.84 %
   * - ``ring_lock_margin``
     - ss
     - 25.8 mV
     - 6.4 mV
   * - ``range_high``
     - ss
     - 0.30 GHz
     - 0.094 GHz

The loop rows move little where they could be measured. At tt the worst loop bandwidth
rises from 9.74 to 10.57 MHz, the phase margin stays at 68.7° and the lock time at 1.82 µs;
at ff the bandwidth falls from 10.82 to 10.61 MHz and the margin from 64.4° to 64.2°. The
jitter estimate rises from 2.63 to 2.70 ps (noise bench, model estimate). At tt the closed
loop still locks on transistors. Its settling run holds a duty error of 1.16 % (0.40 % at
0.15 fF), the model matches it to 10.9 % of the step (13.6 %), and the power is 1.90 mW
(1.92 mW). The settling run (993 transistors) took 2,912 CPU seconds and the whole bench 66
CPU minutes.

Runs that failed
~~~~~~~~~~~~~~~~

Transistor run at tt
  The bench finished, but ``cycles_ok`` is 0. The converter read equal words (13 and 13) at
  the transistor run's preset code 28, and the logic stepped the code up, where the check
  expected a step down because the short runs had put the loop's dither at codes 24 and 25.
  On the pin the high and low phases differed by 3.5 ps, less than one cell (8.71 ps). The
  preset lies 3 codes from the flip, about 3.4 ps, which was less than one cell at 0.15 fF as
  well (6.49 ps), so the sign of the first step rests on where inside a cell the flip falls.

Loop bench at tt
  The first run of the report stopped in the loop bench's divider run, 1.8 ns in, with the
  time step too small at the bench's own clock buffer (``xckbuf.mid``, a plain kit inverter)
  at its 3 ps ceiling. The divider run now repeats once at a 2 ps ceiling when the time step
  collapses (``model/blocks.py``), and the run above is the loop bench with that retry. The
  noise bench's divider run needed the same retry at 0.3 fF.

Loop and closed-loop runs at ss
  The converter cell run that both benches use to place the duty path stops with "the edge
  reached 6 cells", where the fit needs 8 (10 cells at 0.15 fF). The converter's cell delay
  grows by a third with the wire (6.73 to 8.94 ps a cell at tt and 5.07 to 6.61 ps at ff in
  the converter bench), so at ss the edge passes fewer cells before the run's window closes. Every closed-loop row at ss (``duty_error``, ``corner_lock``,
  ``transistor_cycles``, ``model_match``) and the loop rows at ss therefore have no figure.

Converter bench at tt and ss
  The bench stops a draw when the clear that follows power-up is not over before its first
  window opens ("the first clear cuts into the high window" at tt on draws 14 and 20, and at
  ss on the known-answer run). The clear's ten-inverter delay grows with the wire, and the
  margin was already small at ss (converter note, First clear against the first window). The
  18 draws that finished at tt hold the balance row with 7.8 ps of margin, and at ff every
  draw finished, with 7.4 ps.

Detector bench at ss
  The bench exits with an error because ``wide_set_ok`` is 0, and it prints every figure
  first.

Closed-loop runs at ff
  The bench stops before either run starts, 25 CPU seconds in, because no tuning window of
  band 5 holds a whole output cycle, so the oscillator model has no output shape (loop note,
  Ring shape from a window without whole cycles). At 0.15 fF it gets further, and both runs
  stop at their start in the kit model at −40 °C (loop note, Design failures), so the ff
  closed-loop rows have no figure at either wire load. A longer tuning window at the lock
  point would get the bench past the fit, after which the runs would be expected to stop as
  they do at 0.15 fF.

What would mend the rows
~~~~~~~~~~~~~~~~~~~~~~~~

None of the changes below has been made or simulated.

Modulator code step (``modulator_step``)
  The worst step is the coarse transition from code 31 to 32, 3.39 ps at tt against 1.55 ps at
  0.15 fF, while the smallest fine step falls from 0.90 to 0.65 ps. A disabled capacitor keeps
  part of its value through its floating bottom plate, and the wire on that plate is the same
  for every bit, so the small bits lose a larger share of their weight than the 8 fF bit does,
  and the coarse steps no longer equal the sums of the fine ones. Build bit k from 2^k unit
  capacitors of 0.25 fF, each with its own switch and bottom plate, so that the wire on each
  bit grows with its weight as its capacitor does.

Modulator code change at ss (``modulator_land``)
  A toggle of 31 and 32 put one falling edge at code 63's edge, 34.7 ps outside the two codes'
  edges. The second bank copied a mixed code (bit 5 new, bits 0 to 4 old), which the check
  should have rejected. This is the hazard of the first bank closing slowly at ss (modulator
  note, Design failures): the held bits must regenerate to a rail before ``z1`` freezes the
  check, and the wire slows the bank's closing and the regeneration more than it slows
  ``z1``. End the check from a later node of the rise path, or drive ``cbb`` harder again,
  and confirm with the bench at ss at both wire loads.

Detector ``wide`` threshold (``pfd_wide_lag``, ``pfd_wide_lead``, ``pfd_wide_set``)
  The threshold is set by the sampling delay of eight inverters against the reset path of
  three gates. Every one of the eight nets gains the same wire, so the delay line slows more
  than the reset path, and at 0.3 fF the threshold rises from 9.9 to 15.6 ps at tt and from
  16.5 to 25.9 ps at ss. It leaves its 5 to 20 ps window only at ss. Removing inverters would
  also lower ff, which is at 6.2 ps at 0.15 fF. Build the sampling delay from as many stages
  as the reset path, each a long-channel delay cell like the reset path's, so that both carry
  the same number of wired nets and track as the wire changes.

Converter cell delay (runs at ss)
  The chain's stages are small two-transistor gates, so the fixed wire on each stage is a
  large part of its load. Wider stage devices would make the delay less sensitive to the
  wire, at a cost in power and in the chain's input load. The cell run's window or its
  8-cell threshold in the loop script is the other place to look, since the product itself
  reads a short word rather than failing.

Converter bench start-up
  Start the bench's first clock edge later, as the converter note proposes, so that the first
  clear ends before the first window at 0.3 fF as well.

First correction in the transistor run (``transistor_cycles``)
  Place the transistor run's preset code more than one converter cell from the flip (more than
  8 codes at 0.3 fF, against 3 now), so that the words differ by at least a count and the sign
  of the first step is fixed. Finer converter cells, as above, would serve too.

Ring lock point at ss (``ring_lock_margin``, ``range_high``)
  Both stay inside their limits. At ss the top frequency falls from 3.90 to 3.69 GHz, so the
  3.6 GHz lock point moves to 0.499 V, 16.4 mV from the end of the window's upper third
  (10 mV is the limit). A layout whose ring nets carry more than twice the estimated wire
  would need the band table and its lock points checked again.
