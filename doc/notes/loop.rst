Closed-loop runs
================

The ``wholeloop`` mode of ``model/loop.py`` closes the loop at one corner. It
measures the transistor ring and regulator at that corner, fits the
behavioural oscillator to them, finds the modulator code at which the
converter's comparison flips, and then runs two decks side by side, each on one
thread:

* the settling run, with the fitted oscillator and divider
  (``model/va/osc.va``) and every other block on transistors, which runs
  until both lock flags have held 30 ns;
* the transistor run, with every block on transistors, for ten reference
  cycles from lock.

The logic (``rtl/telduty_cosim.sv``) is co-simulated in both decks through
d_cosim and Icarus, with one input and one output vector.

Fitting the oscillator
----------------------

The band is chosen by a binary search with vctrl at the middle of the control
window. The ring and regulator are then run at five control voltages in that
band, 3 ns each (10 ns where the ring is slow). Frequency and the current drawn
from vring are fitted as quadratics in vring, and Kvco at the lock point comes
from the frequency fit. A run with the modulator and divider as the load gives
the output duty and edge time that the oscillator model reproduces.

The oscillator integrates only its departure from the nominal frequency, so
the excess phase stays small and the outputs are a smooth function of phase
(the tanh of a sine). OpenVAF compiles ``idtmod``, ``transition`` and
``timer`` but they do not work, so none is used.

Starting point
--------------

The settling run starts in the preset band with vctrl and the filter's zero
node at the lock voltage, the modulator one code above the flip and the
reference 20 ps after fb at the detector. The detector starts reset. The logic
starts from the presets given as plusargs (duty code, rate, band, modulator
code, fast start), so the duty loop begins in tracking.

The ``uic`` start is not quiet. Device-internal nodes take no ``.ic`` and begin
at zero, and the logic's bridges begin low, so vctrl jumps by about 10 mV in
the first step and the ring runs fast for a few nanoseconds. At tt fb then
leads by up to 210 ps, and the loop takes about 25 ns to bring it back to
the 20 ps step. The filter's zero node moves by less than 0.1 mV, so the
slow tail stays small. The transistor run checks the pump's sign on the charge of both
filter capacitors, which the exchange between C2 and C1 through R does not
change.

Design failures
---------------

No operating point with the logic in the deck
  ngspice found no operating point for the whole settling deck once the
  co-simulated logic was part of it. Newton ended in NaN on the detector,
  pump and regulator nodes, with or without nodesets, gmin and source
  stepping. Each half of the deck converges with the logic's outputs held by
  plain sources at their start values: the loop with the duty path stubbed
  out, and the duty path with detector and pump stubbed. Both decks now start
  with ``uic`` from these two partial solutions (a short transient with the
  ``.ic`` nodes held), each node taken from the half that holds its driver.

Ports wider than 32 bits
  A 48-bit input port of the co-simulated module arrived garbled through
  d_cosim and Icarus. The top of the co-simulation has one control vector and
  the converter's word split into two 24-bit vectors.

Logic outputs start low
  d_cosim outputs are zero until the logic first responds to an input event,
  so a regulator enable or band bit that must be high from the start was low
  for the first picoseconds. Those outputs are ORed with a 100 ps start pulse.

Logic silent in one run folder
  ngspice lowercases the model line, so d_cosim looked for the logic image under
  a lowercased path, failed to open it and ran on with a warning, the logic's
  outputs stuck low. The image is now named relative to the run's folder, a
  name with capitals is refused, and the runner treats the warnings of d_cosim
  (file not opened, port counts that differ) as errors.

Filter zero node off its lock voltage
  The first settling runs started the filter at the lock vctrl of the ring's own
  tuning, which differs by about 1 mV from the vctrl at which the regulator holds
  the fitted oscillator at 3.6 GHz. With Icp·R at 75 mV, 1 mV on C1 holds a
  phase error of about 44 ps, which decays only with R·C1 (120 ns), so ``wide``
  stayed set and frequency lock never came in 60 ns. The run now finds that
  vctrl from the regulator and the fitted oscillator alone (two operating
  points) and starts both filter nodes there.

No operating point for the converter words at ff
  The short run that reads the converter's words at fixed codes found no
  operating point at ff (singular matrix at a modulator load device). It now
  powers the supply up from zero in 10 ps with ``uic``, as the converter's own
  testbench does. With the windows where they were, the first high window at ss
  still saw the power-up and read 44 cells, so the flip came out one code low.
  The windows now open one output period later, and the words at tt, ss and ff
  are those of the operating-point runs.

Settling run at ff stops after 0.13 ns (open)
  At ff the settling run stops with a time step too small 0.13 ns after the
  start, with a singular matrix reported at the internal nodes of converter and
  modulator devices whose source and drain are one net (the dummy gate and the
  switched loads). Tying the dummy gate as an inverter moved the failure to the
  modulator's loads, and starting the converter's select line and code at their
  reset values moved it to 0.25 ns. With 3 ps steps in place of 4 ps the run
  passed the start but stopped at 1.7 ns on the modulator's b5 line. The
  modulator's own testbench uses steps of at most 1 ps, so its switched loads
  at ff likely need steps that the settling run cannot afford (at 4 ps it
  already takes about 32 CPU minutes). The corner stays open in
  ``signoff/pending``.
