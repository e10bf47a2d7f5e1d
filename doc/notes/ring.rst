Ring oscillator
===============

Design
------

The ring (``blocks/ring.sp``) is a four-stage pseudo-differential ring
supplied from the regulator output ``vring``. Each side of a stage is an
inverter, and an inverter pair crossed between the two sides of every stage
holds them complementary. Stage 0 is fed crossed from stage 3 (``n3`` drives
``p0`` and ``p3`` drives ``n0``), which closes the loop with a differential
inversion. The swing on the ring nodes is ``vring``, and a level shifter on
stage 3 gives full-swing outputs at ``vdd``.

Every device has a length of 40 nm to keep flicker noise down.

.. list-table:: Devices of one stage side
   :header-rows: 1

   * - Device
     - Fins
     - Purpose
   * - Main NMOS
     - 24
     - Sets the speed of the top band
   * - Main PMOS
     - 48
     - Twice the NMOS, near-equal edges
   * - Cross NMOS
     - 36
     - 1.5 times the main NMOS, removes the common-mode state
   * - Cross PMOS
     - 72
     - 1.5 times the main PMOS, removes the common-mode state

Each of the eight ring nodes carries four capacitors of 2, 4, 8 and 16 fF
(scaled by ``cfac``). The bottom plate of each capacitor is switched to
``vss`` by an NMOS device of 3 fins per fF, so the switch time constant is
about 2 ps. A bit at 1 opens its switches, so code 15 is the fastest band and
code 0 the slowest. The bits are inverted by local inverters at ``vdd``, so
``b3`` to ``b0`` are ordinary logic inputs that load the driving gate with a
few fins only.

The level shifter consists of two comparators with a PMOS input pair, an
NMOS mirror load and an always-on PMOS tail of up to 40 µA. The PMOS pair
works with the low common mode of the ring nodes, down to a swing of 0.25 V.
Comparator ``a`` is high while ``p3`` is high and comparator ``b`` while
``n3`` is high. Each is followed by an inverter and an output driver of 10 and
6 fins. A weak cross-coupled pair between the two inverters trims the skew
between the comparators.

.. list-table:: Ports
   :header-rows: 1

   * - Port
     - Direction
     - Function
   * - ``vring``
     - supply
     - Ring supply from the regulator, 0.25 V to ``vdd`` - 0.15 V
   * - ``b3`` to ``b0``
     - in
     - Band code at ``vdd`` levels, static, 15 is the fastest band
   * - ``outp``
     - out
     - Clock at ``vdd`` swing, in phase with ``p3``
   * - ``outn``
     - out
     - Complement of ``outp``
   * - ``vdd``, ``vss``
     - supply
     - Level shifter and band inverters

Operation
---------

The frequency rises with ``vring`` and with the band code. Because the
band capacitors are linear, the 16 tuning curves are scaled copies of each
other, and adjacent bands overlap almost completely. At 0.25 V the devices
are in weak inversion, so each band starts between 0.08 GHz and 0.9 GHz,
far below the 2.4 GHz rate.

The lock point of a rate is found as the band search finds it. With the
control preset to the middle of the window, the search takes the fastest
band that stays at or below the rate, and the loop then raises the control
until the rate is reached. Because the bands are 4 % to 13 % apart at
mid-window, every lock lies between the middle of the window and about
20 mV above it, except where band 15 is still slow at mid-window (ss).
Near 0.4 V the overdrive of the devices is only 0.1 V to 0.15 V, so Kvco/f
there is 5 /V to 7.5 /V, against a target of 2.5 /V. At the top of the
window it falls to about 3.5 /V. You can only approach the target with a
higher preset for the band search, for example three quarters of the
window, or with a window that starts higher.

The ring current from ``vring`` depends on ``vring`` and the corner but
hardly on the band, because each band's frequency scales inversely with its
capacitance. It has a ripple at twice the ring frequency.

.. list-table:: Ring current from ``vring``, mA, any band
   :header-rows: 1

   * - Corner
     - 0.25 V
     - Middle of the window
     - Top of the window
   * - tt
     - 0.016
     - 0.25
     - 0.85
   * - ss
     - 0.039
     - 0.20
     - 0.55
   * - ff
     - 0.007
     - 0.37
     - 1.42

The level shifter draws 0.05 mA to 0.11 mA from ``vdd`` at the 3.6 GHz lock,
and its tails keep running while the ring is stopped.

The outputs swing from ``vss`` to ``vdd`` with 20 % to 80 % rise times of
7 ps to 14 ps into the divider and modulator inputs plus 2 fF of routing.
The duty cycle of ``outp`` is 50.3 % to 51.2 % near the lock points. A band
change kicks ``vring`` by up to 10 mV through the charge of the switch gates.
The regulator recovers within 0.5 ns in the upper half of the window and
within about 4 ns at 0.25 V, which matters only during band search.

Common-mode state
-----------------

The four stages with crossed feedback form a loop of eight inverters, and a
state in which both sides of every stage are equal and alternate from stage
to stage is consistent around it. In that state the cross inverter of each
node sees its own voltage at its input, so it acts as a diode-connected
inverter load on the main inverter. The common-mode loop is then a chain of
four stages, each a main inverter loaded by such a diode. If the slope of
that stage's DC transfer curve is below 1 everywhere, the chain is a
contraction and its only equilibrium has all nodes at the same middle level,
so the latched state does not exist.

With cross inverters 1.5 times the main inverters, the largest slope is
0.96 (ff, ``vring`` 0.30 V), and it is below 1 at every ``vring`` from
0.1 V to 0.6 V at all three corners. With equal sizes the slope reaches
1.02 at ss and 1.05 at ff, and a latched state can exist. Against equal
sizes, the stronger cross-coupling costs about a quarter of the top frequency
of the unloaded ring.

At the remaining equilibrium each cross-coupled pair is biased at its trip
point with a loop gain well above 1, so any difference between the sides
grows. In simulation it grows with a time constant of about 50 ps once
``vring`` is above 0.33 V and about 0.4 ns at 0.23 V (tt, band 0). From a
latched pattern of 0.25 V and 0 V with ``vctrl`` held at 0.25 V, the two
levels close to within 10 mV in about 10 ns at tt, and the ring starts by
itself after about 18 ns. At ff they are still 23 mV apart after 40 ns. A
perfectly symmetric simulation leaves the middle level only through
numerical noise of about 10 pV, which is why the testbench also starts one
case with a 1 mV offset. In silicon the threshold mismatch (15 mV sigma
for one fin) is many orders of magnitude larger than this.

Verification
------------

The testbench ``benches/ring.py`` drives the ring through the regulator
(``blocks/ldo.sp``), with ``vctrl`` from a source through 1 kΩ, band bits
with 20 ps edges through 1 kΩ, and ``outp`` loaded by inverters the size of
the divider and modulator inputs plus 2 fF. ``outn`` carries a matched dummy
load. The regulator is enabled in the operating point, so no run waits for
its own start-up.

Six start-up runs at bands 0 and 15 hold the ring in the latched pattern
(sides equal, 0.25 V and 0 V alternating), at all-zero, and in the latched
pattern with 1 mV on ``n0``, then ramp ``vctrl`` to the top of the window in
2 ns. Each run must show at least three full-swing rising edges on ``outp``
between 4 ns and 7 ns, or the testbench exits with an error.

Two sweeps measure every band at the middle and top of the window and at
0.25 V, in Gray order so that one bit changes at a time. The frequency of
each window comes from the crossings of the two sides of all four stages,
since four successive crossings make half a period. A third run climbs in
10 mV steps from the middle of the window in the bands chosen by the band
search, and gives the lock point and Kvco by interpolation between the two
steps around each rate.

.. list-table:: Results
   :header-rows: 1

   * - Corner
     - f_low, GHz
     - f_high, GHz
     - Overlap, %
     - Kvco/f at 2.4, 3.0, 3.6 GHz, /V
     - Ring current at 3.6 GHz, mA
     - Testbench CPU, s
   * - tt
     - 0.144
     - 5.77
     - 98.8
     - 6.3, 6.3, 5.6
     - 0.31
     - 132
   * - ss
     - 0.246
     - 4.19
     - 95.7
     - 5.1, 4.3, 3.3
     - 0.38
     - 146
   * - ff
     - 0.078
     - 7.75
     - 99.7
     - 7.5, 7.0, 6.7
     - 0.41
     - 153

The power of the ring and level shifter at the 3.6 GHz lock is 0.27 mW at
tt. The ring contains 94 transistors.

Design failures
---------------

Ring latched without cross-coupling
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

A first ring of plain inverter pairs stayed static from a start with only
stage 0 set, at 0.40 V and 0.55 V. Without cross-coupling the eight
inverters form a single even loop, which latches. The cross inverters tie
the two sides of each stage together.

Equal cross-coupling left a common-mode state
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

With cross inverters equal to the main inverters, the common-mode stage
slope exceeded 1 (1.10 for an early sizing), and a half-circuit held at ff
and 0.25 V kept an alternating pattern for 60 ns. Cross inverters 1.5 times
the main ones bring the slope below 1 at every supply and corner.

Top band short of 3.6 GHz at ss
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

The first sizing gave 3.76 GHz for band 15 at the top of the ss window, too
close to 3.6 GHz. The drive was raised against the fixed load of the level
shifter, switches and wiring, which brought it to 4.19 GHz.

Band 0 above 2.4 GHz at ff
~~~~~~~~~~~~~~~~~~~~~~~~~~

Band 0 ran at 2.60 GHz at mid-window at ff, so the band search could not
place 2.4 GHz at or above the middle. The band capacitors were doubled
against the ring, which gives 1.90 GHz.

Kvco/f above target
~~~~~~~~~~~~~~~~~~~

Kvco/f at mid-window is 5 /V to 7.5 /V, because the devices have only
0.1 V to 0.15 V of overdrive there. A MOS varactor on every node, whose
capacitance grows with the swing, moved Kvco/f between 0.35 V and 0.40 V
from 7.7 /V to only 7.2 /V. Source resistors in every inverter brought it
between 0.40 V and 0.42 V from 6.6 /V to 4.9 /V, but cost 45 % of the top
frequency at tt, which the slow corner cannot spare. Neither was kept.

Time step collapse in the testbench
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

With a maximum step of 20 ps the runs stopped with "timestep too small",
naming ``vctrl`` or other nodes far from the cause. The load inverters on
the outputs had only the wire load on their own outputs, and a second source
of stiffness sits in the regulator. Each load inverter now drives 1 fF, and
the testbench uses 5 ps steps, or 10 ps at the bottom of the window, and
reruns once at half the step if a run still fails.

Band changes disturbed the measurement
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

Windows after a change of several bits showed ``vring`` up to 3 mV off and
frequencies that did not fit their neighbours. The switch gate charge kicks
``vring``, and the regulator recovers slowly at low current. The sweeps now
step the bands in Gray order and skip 0.5 ns (4 ns at 0.25 V) after each
change.
