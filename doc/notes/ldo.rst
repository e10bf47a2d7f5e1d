Ring supply regulator
=====================

Design
------

The regulator (``blocks/ldo.sp``) drives the ring supply ``vring`` to the
loop filter voltage ``vctrl`` with unity gain. A two-stage amplifier compares
``vctrl`` with ``vring`` and drives the gate ``g`` of a PMOS pass device of
1000 fins from ``vdd``.

The first stage has to accept inputs from 0.25 V to ``vdd`` - 0.15 V, which
at ss is 0.25 V to 0.515 V on a 0.665 V supply. No single pair covers that,
so a PMOS pair and an NMOS pair work side by side, each with its own current
mirror, and both mirrors drive the same output node ``x``. One PMOS tail of
about 0.2 mA feeds the PMOS pair. Above ``vref`` (0.52 ``vdd``) a PMOS
current switch takes the tail current and mirrors it into the tail of the
NMOS pair, so the input transconductance stays roughly constant across the
window. All input devices run in weak inversion, where both pairs have
headroom and the most gm per current, which sets the noise.

The second stage is a PMOS common-source device with a current-source load
of 0.2 mA. A Miller capacitor of 0.9 pF with a 500 ohm series resistor
from ``x`` to ``g`` sets the dominant pole. ``vring`` carries 0.5 pF of
decoupling inside the block. The feedback runs through a 2 ohm sense
resistor ``Rs`` to ``fb``, which the testbench opens to measure the loop
gain.

A weak-inversion beta multiplier makes a bias current of 15 uA that rises
with temperature, so the weak-inversion gm of the amplifier stays nearly
constant over temperature. Both bias lines pass RC filters of about 20 ns,
because the core's noise would otherwise reach the pass gate through the
second-stage load and dominate the output noise at 150 MHz.

.. list-table:: Ports
   :header-rows: 1

   * - Port
     - Direction
     - Function
   * - ``vctrl``
     - in
     - Loop filter voltage, no DC current, about 11 to 13 fF
   * - ``en``
     - in
     - Enable, ``vdd`` level, high to regulate
   * - ``vring``
     - out
     - Ring supply, follows ``vctrl``
   * - ``vdd``, ``vss``
     - supply
     -

Enable and start-up
-------------------

While ``en`` is low, the bias core is held off, the pass gate is pulled to
``vdd`` and ``vring`` is discharged to ``vss`` by an NMOS device. The block
then draws 12 to 15 uW, mostly the ``vref`` divider and the leakage of the
pass device.

When ``en`` rises, the core starts through its kick device within a few
nanoseconds. The filtered bias takes a few tens of nanoseconds more, and the
pass gate is held at ``vdd`` until the filtered NMOS bias reaches a quarter of
its final current, because a second stage running on a fraction of its
current is unstable. The swing of ``x`` is clamped about 0.15 V above its
normal level by a PMOS device whose gate ``vcl`` sits two PMOS diodes below
``vdd``. Without the clamp, ``x`` rests at ``vdd`` while ``vring`` is low,
and its fall through the Miller capacitor kicks the pass gate down when
``vring`` arrives, which overshoots ``vring``. ``vcl`` starts at 0 V and
rises slowly on 2 pF, so early in the start-up the clamp holds ``x`` low and
paces the rise of ``vring``. You can expect ``vring`` within 10 mV of
``vctrl`` 50 to 160 ns after ``en`` rises, with no overshoot past
``vdd`` - 0.1 V.

Load and loop stability
-----------------------

The loop crosses over where ``gm1 / Cc`` times the gain of the pass stage
(pass gm over the load conductance) reaches one. That gain depends on the
load. The ring behaves like a square-law load, so with the pass device in
weak inversion at light load the pass stage has a gain of 5 to 8 and the
crossover moves to 3 or 4 GHz at ff, where the pass gate pole sets the phase
margin. At very light load the output pole, the load conductance over the
0.5 pF, falls below the crossover. The phase margin is therefore lowest in
two places: at ff at the top of the window, and wherever the ring draws only
a few tens of microamperes.

The present ring draws 7 uA to 1.4 mA over the window, well below the
0.5 to 6 mA the regulator was sized for. The testbench reports the figures
twice, once with the load held at 0.5 mA or more and once with the ring's own
current. At the bottom of the window the ring draws 7 to 36 uA, and the phase
margin there is 29 degrees at ff and 43 degrees at tt. If the ring stays this
light, the options are a bleed of about 0.1 mA that behaves like a diode at
``vring``, or a smaller pass device if 6 mA is no longer needed. In a trial
with the earlier compensation (0.55 pF, 1400 fins) an ideal 0.1 mA diode
bleed raised the margin to 55 degrees or more at every point; built from
transistors it would cost about 70 uW of the bias budget.

Verification
------------

The testbench ``benches/ldo.sp`` is a deck. It first runs the ring from an
ideal source at each of seven points across the window (0.25 V to
``vdd`` - 0.15 V, band code 15) and averages its supply current. At each
point a diode-connected NMOS load is then sized to draw that current (or
0.5 mA, whichever is more), and the testbench measures:

* the DC tracking error and the bias power (``vdd`` current less the load
  current, times ``vdd``),
* the closed-loop bandwidth from ``vctrl`` to ``vring``,
* the loop gain, with ``Rs`` opened to 1e15 ohm, ``fb`` driven through 1 F
  and held at its DC level through 1 kH from ``vring``; the phase margin is
  taken where the gain falls below one and stays there, and the lower of this
  and the margin of H / (1 - H) from the closed-loop response is kept,
* the output noise density at 10 MHz and 150 MHz by ``.noise`` (default
  sparse solver; flicker noise is included by the BSIM-CMG defaults, and the
  load diode's own noise is counted).

The bandwidth and phase margin are repeated with the ring's own current.
At mid-window the testbench then measures the input capacitance, the
settling after a 10 mV step of ``vctrl`` (to within 1 mV), and the dip after
a 0.5 mA load step. It starts the block at the top of the window, finds the
dropout with 6 mA drawn (where the tracking error reaches 10 mV), checks the
disabled state, and finally runs the ring on ``vring`` to measure the ripple.

.. list-table:: Results
   :header-rows: 1

   * - Figure
     - Target
     - tt
     - ss
     - ff
   * - Tracking error, mV
     - 10
     - 2.1
     - 2.8
     - 2.6
   * - Bandwidth, load 0.5 mA or more, MHz
     - 400
     - 254
     - 151
     - 400
   * - Phase margin, load 0.5 mA or more, degrees
     - 50
     - 72
     - 76
     - 47
   * - Phase margin, ring's own current, degrees
     - 50
     - 43
     - 53
     - 29
   * - Settling, 10 mV step, ns
     -
     - 0.35
     - 0.66
     - 0.11
   * - Bias power, uW
     - 500
     - 441
     - 464
     - 467
   * - Start-up, ns
     - 200
     - 92
     - 156
     - 48
   * - Start-up peak below ``vdd`` - 0.1 V, mV
     - 0
     - 50
     - 48
     - 45
   * - Noise at 10 MHz, nV/rtHz
     - 6
     - 4.3
     - 5.7
     - 3.4
   * - Noise at 150 MHz, nV/rtHz
     - 6
     - 4.2
     - 6.0
     - 3.2
   * - Input capacitance, fF
     - 20
     - 11.6
     - 10.9
     - 13.1
   * - Dropout at 6 mA, mV
     - 150
     - 63
     - 124
     - 38
   * - Ripple with the ring running, mV p-p
     -
     - 1.5
     - 1.0
     - 2.0

The bandwidth misses its target only at the bottom of the window (0.25 V,
and 0.3 V at ss), where the load is light and the NMOS pair is off. The
regulator contains 41 transistors.

Design failures
---------------

Bias noise at 150 MHz
~~~~~~~~~~~~~~~~~~~~~

The first version gave 20 nV/rtHz at 150 MHz at ss, almost all from the bias
core through the second-stage current source, where the loop gain is too low
to suppress it. RC filters of about 20 ns on both bias lines removed it.

Start-up limit cycle
~~~~~~~~~~~~~~~~~~~~

At start-up ``vring`` overshot to 0.64 V at tt and then oscillated for
tens of nanoseconds. ``x`` sat at ``vdd`` while ``vring`` was low, and its
fall through the Miller capacitor kicked the pass gate on harder each time
``vring`` reached ``vctrl``. A clamp on ``x`` fixed it.

Clamp reference
~~~~~~~~~~~~~~~

A clamp referenced to a fraction of ``vdd`` leaked at ss, where the PMOS
threshold is low, and shifted the tracking by 11 mV, while at ff it clamped
too late. The reference is now two weak-inversion PMOS diodes below ``vdd``,
which follows the PMOS threshold as the second stage does.

Oscillation while the bias settles
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

With 2 pF bias filters the loop oscillated during start-up, because the
second stage ran on a fraction of its current and its pole fell below the
crossover. The pass gate is now held off until the filtered bias reaches a
quarter of its current.

Tail starved at high vctrl
~~~~~~~~~~~~~~~~~~~~~~~~~~

At ff the PMOS tail had only 60 mV across it at the top of the window and
delivered 156 uA instead of about 200 uA, which raised the noise. A wider
current switch and a tail at half the density keep it saturated.

Light ring load
~~~~~~~~~~~~~~~

The ring draws far less than the 0.5 to 6 mA assumed, so the pass device ran
in weak inversion, its stage gain rose to 5 to 8 and the phase margin at ff
fell to 32 degrees. The Miller capacitor went from 0.55 pF to 0.9 pF and the
pass device from 1400 to 1000 fins, which still delivers 6 mA at ss. The
margin at very light load remains open (see Load and loop stability).

Overshoot at light load
~~~~~~~~~~~~~~~~~~~~~~~

With a light load the start-up overshot ``vdd`` - 0.1 V by up to 50 mV at
ff, because nothing pulled ``vring`` back once the pass device had turned on.
A slower rise of the clamp reference (2 pF on ``vcl``) now paces the
start-up.

Floating tail node at ff
~~~~~~~~~~~~~~~~~~~~~~~~

At ff a transient stopped with a time step too small. With the current
switch off, the NMOS tail node ``sn`` floated up to ``vdd``. A 2 uA keeper
holds it.

Spurious crossover in the opened loop
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

At one point at ss the opened loop showed a gain above one up to 3.2 GHz,
although the closed-loop response at the same point gave a crossover near
670 MHz, and the node voltages of the two runs agreed. The cause was not
found. The testbench now takes the crossover only where the gain stays below
one, and keeps the lower of the two margins.

Testbench time step at the enable edge
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

At ff the start-up run stopped at the 100 ps enable edge with a time step too
small at ``enb``. The testbench now raises ``en`` in 1 ns.

Testbench operating point after many changes
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

At ff the transient that measures the ring current failed to find an
operating point after the earlier analyses had changed many elements. The
ring currents are now measured first, with the block disabled.

Measure lines read as figures
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

The sign-off command takes every ``name = value`` line as a figure,
including the output of ``meas``. The testbench computes its figures with
vector arithmetic and prints only the figures.
