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
two fins and 1 fF. The results table below gives it for each corner.

The ``ck`` input drives 22 fins, 11 of each type: the TSPC clock devices
``Nt1p2`` (4), ``Nt2p`` (2), ``Nt2n2`` (3) and ``Nt3n1`` (3), the local
inverter ``Nckp`` and ``Nckn`` (2 and 2), and the retiming flop's clock
devices (6). Read as the charge into the pin on each rising edge at 3.6 GHz
over ``vdd``, that is 0.94 fF at tt, 0.83 fF at ss and 1.10 fF at ff. The
ring's level shifter drives it together with the modulator's two input
inverters and the routing.

Verification
------------

The testbench ``benches/divider.py`` first finds the highest frequency that
the ring can reach. It runs the ring and its regulator in band 15 with vctrl
held at ``vdd`` through the loop filter. The charge pump cannot drive vctrl
above its own supply, and the present pump, with UP held on into the filter,
settles within 1 mV of ``vdd`` at every corner (operating point, 0.02 mV at
tt, 0.78 mV at ss). The ring's outputs carry inverter loads. Putting a
22-fin inverter, the modulator's inputs and 2 fF of routing on ``outp``
instead changed the top frequency by less than 0.01 % at tt and ss, because
the level shifter isolates the core.

The divider is then driven at 1.1 times that frequency from a pulse source
through 1 kOhm and 2 fF, an inverter and an output driver sized as the level
shifter's last two stages. The ``ck`` net also carries the modulator's two
input inverters and 2 fF of routing. In one run the select steps through
N = 8, 10 and 12 (30, 42 and 50 ring periods), and the bench counts ring
cycles in every fb cycle of each span, at least three of each rate.
``count_ok`` is 1 when every count is exact. A second run at 3.6 GHz and
N = 12 gives the delay, the power of the divider's own supply and the clock
load.

The runs take fixed trapezoidal steps, 50 to a ring period in the count run
and 70 in the 3.6 GHz run. A run that stops with the time step too small is
repeated once on steps two thirds as long.

To show that the count can fail, every TSPC device was set to
``l=200n nfin=1`` on a copy of the block. The copy still counts exactly at
3.6 GHz, but at 7.61 GHz (tt) fb completes one cycle in the N = 8 span where
three are needed, and the bench fails.

Results
-------

From ``signoff sim signoff/telduty.toml divider --corner CORNER``, schematic:

.. list-table::
   :header-rows: 1

   * - Corner
     - Ring top, GHz
     - Test, GHz
     - Counts
     - Delay, ps
     - Power at 3.6 GHz, µW
     - ``ck`` load, fF
     - CPU, s
   * - tt
     - 6.92
     - 7.61
     - 8, 10, 12
     - 19.0
     - 7.4
     - 0.94
     - 59
   * - ss
     - 5.20
     - 5.72
     - 8, 10, 12
     - 25.9
     - 6.6
     - 0.83
     - 59
   * - ff
     - 8.77
     - 9.65
     - 8, 10, 12
     - 14.5
     - 8.9
     - 1.10
     - 60

CPU is the whole bench at that corner, user and system time of ``signoff
sim`` on the shared machine. The count runs alone also gave exact counts at
9.5 GHz at ss and 17 GHz at ff, well above the test frequencies, so no device
was resized. The divider contains 114 transistors.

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

Time step at 3.6 GHz at ff
~~~~~~~~~~~~~~~~~~~~~~~~~~

With 50 steps a ring period (5.6 ps at 3.6 GHz) the power run stopped with
the time step too small, first at tt with 500 Ohm and 0.15 fF on the source
node, then at ff once the source drove 2 fF through 1 kOhm. The 3.6 GHz run
now takes 70 steps a period, and a run that stops so is repeated once on
shorter steps.

Ring's top frequency at ss and -40 C
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

At the crossing of ss devices and -40 C (0.665 V) the bench stopped in the
run that measures the ring's top frequency, which found no operating point
at ``vctrl``. The run is shared with the detector bench and now puts a 1
GOhm shunt on every node, with a nodeset of ``vctrl`` and ``vring`` that the
passives 20 % low also need. At the crossing the divider then counts 8, 10
and 12 at 6.82 GHz (1.1 times 6.20 GHz). At ss the test frequency moved from
5.1381 to 5.1384 GHz and the counts stayed exact (``signoff sim
signoff/telduty.toml divider --corner ss`` on 5f61fe3 and on cdad631,
schematic). The case is kept as the row ``divider_count_cold``, which costs
49 CPU seconds.
