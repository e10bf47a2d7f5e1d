Feedback divider
================

Design
------

The divider (``blocks/div.sp``) divides the ring clock ``ck`` by 8, 10 or 12
and gives the PFD its feedback clock ``fb``. A TSPC flop toggles on every
rising edge of ``ck`` and makes a half-rate clock. Three static flops on the
half-rate clock form a shift counter (``q0`` to ``q2``) that runs through 4,
5 or 6 states, so N is twice the state count. The next state of ``q0`` is a
single complex gate::

    d0 = not( q2 and (s1 or s0)  or  q1 and (not s1 or not q0) )

A fourth static flop, clocked by ``ck`` itself, retimes ``q0`` into ``fb``.
The fb rising edge therefore follows a ``ck`` rising edge by one flop delay,
whatever the delays of the TSPC stage and the counter. The retiming flop is
static rather than TSPC because a TSPC output stage dips at each clock edge
while its output stays high, and ``fb`` must give the PFD clean edges.

.. list-table:: Ports
   :header-rows: 1

   * - Port
     - Direction
     - Function
   * - ``ck``
     - in
     - Ring clock, full ``vdd`` swing, rising edges counted
   * - ``s1``, ``s0``
     - in
     - Division ratio, static
   * - ``rstb``
     - in
     - Clear, active low
   * - ``fb``
     - out
     - Feedback clock to the PFD, rising edge used
   * - ``vdd``, ``vss``
     - supply
     -

.. list-table:: Division ratio
   :header-rows: 1

   * - ``s1``
     - ``s0``
     - N
     - fb high, ring periods
     - fb low, ring periods
   * - 0
     - 0
     - 8
     - 4
     - 4
   * - 0
     - 1
     - 10
     - 4
     - 6
   * - 1
     - 0
     - 12
     - 6
     - 6
   * - 1
     - 1
     - 12
     - 6
     - 6

Every one of the eight counter states leads into the main cycle for every
select code, so the counter cannot lock up. When you change ``s1`` or ``s0``
while the divider runs, one fb cycle can have an irregular length, and the
next one is already regular.

Reset
-----

While ``rstb`` is low, the counter and the retiming flop are cleared
asynchronously, so ``fb`` falls a few tens of picoseconds after ``rstb``
falls, with or without a clock. The TSPC stage is held low on each ``ck`` rising edge, which
needs ``ck`` to run. After ``rstb`` rises, the first fb rising edge follows
the second ``ck`` rising edge, and fb then repeats every N ring cycles.

Timing and load
---------------

The delay from a ``ck`` rising edge to the fb rising edge is measured at
``vdd``/2 on both, at 3.6 GHz with N = 12 and ``fb`` loaded by an inverter of
two fins and 1 fF. The results table below gives it for each corner. The
``ck`` input presents about 0.93 fF (typical corner,
charge per rising edge at 3.6 GHz).

Verification
------------

The testbench ``benches/divider.py`` drives ``ck`` from a pulse source
through two inverters, the second sized as the ring's output driver. It
first measures the top frequency of the ring with its regulator (band 15,
control at ``vdd`` - 0.15 V) and drives the divider at 1.1 times that
frequency. While ``blocks/ring.sp`` or ``blocks/ldo.sp`` is missing, it uses
a fixed 5.5 GHz and says so. In one run it steps the select through N = 8,
10 and 12 and counts ring cycles in at least three regular fb cycles of
each. A second run at 3.6 GHz and N = 12 gives the delay and the power of
the divider's own supply.

.. list-table:: Results
   :header-rows: 1

   * - Corner
     - Ring top, GHz
     - Test, GHz
     - Counts
     - Delay, ps
     - Power at 3.6 GHz, µW
   * - tt
     - 5.54
     - 6.10
     - 8, 10, 12
     - 18.0
     - 7.4
   * - ss
     - 4.01
     - 4.41
     - 8, 10, 12
     - 24.6
     - 6.6
   * - ff
     - 7.47
     - 8.21
     - 8, 10, 12
     - 13.6
     - 9.0

The divider contains 114 transistors.

Design failures
---------------

Operating point at ff
~~~~~~~~~~~~~~~~~~~~~

At ff the first testbench run stopped because gmin and source stepping both
failed to find an operating point with the supply on. The keepers of the
static flops and the TSPC nodes give ngspice several solutions to choose
from. Every supply in the testbench now ramps up from zero in 100 ps, so the
operating point is the trivial one at 0 V.

Reset fight on the TSPC input stage
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

The reset device that holds the TSPC input node low fights the two series
PMOS devices while ``ck`` is low. With a two-fin device the node rose to
0.37 V at ff, close to the threshold of the evaluating NMOS. A three-fin
device keeps it below 0.22 V.

Cost line without time points
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

The first cost lines showed zero accepted steps, because ngspice prints its
time point count in batch mode only when asked. Each control section now
ends with ``rusage all``.
