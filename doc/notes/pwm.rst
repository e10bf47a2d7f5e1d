Pulsewidth modulator and output buffer
======================================

Design
------

The modulator (``blocks/pwm.sp``) sets the duty of the ring clock with the
6-bit code M from the duty logic. The output is set by a rise path timed from
the input's rising edge and reset by a fall path timed from the input's
falling edge, so the code moves only the falling edge.

Both paths are chains of eight delay cells. In each cell a 2-fin nmos pulls the
node ``x`` down through a load of nmos gates whose source and drain sit on a
buffered code line. An enabled line (low) gives the load an inverted channel
while ``x`` falls through half supply, and a disabled line (high) gives it
none. Bit k enables 2^k fins in every one of the eight cells, so one code step
is eight 1-fin units spread evenly along the chain. The coarse bits (m5 to m3)
and the fine bits (m2 to m0) are made of the same unit, and the step at a
coarse transition equals the sum of the fine steps at every corner. The step
also barely moves over corners (table below), whereas a gate delay spreads by
a factor of 1.8 between ss and ff.

The rise path is a copy of the fall path with its load fixed at code 33,
which puts code 32 at 50 % duty on the pin and keeps it there over corners.
Each path ends in a pulse generator three inverter delays wide. The set pulse
turns on an 8-fin pmos and the reset pulse a 4-fin nmos on ``out``, and a 1-fin
keeper holds ``out`` in between. No node that the code loads lies on the
rising-edge path.

The output buffer (``blocks/obuf.sp``) is four inverters tapered by about
three (2/1, 6/3, 16/8 and 40/20 pmos/nmos fins). Its edges into the pin load
take 9 ps rising and 13 ps falling (20 % to 80 %, tt). The duty converter
senses ``clk_out``, so the buffer's own duty error is corrected by the loop.

.. list-table:: Ports
   :header-rows: 1

   * - Port
     - Direction
     - Function
     - Input load (tt)
   * - ``in``
     - in
     - Ring clock after the level shifter, full ``vdd`` swing
     - 0.47 fF
   * - ``m5`` to ``m0``
     - in
     - Code M, ``m5`` the MSB, a larger M gives a longer high time
     - 1.39, 0.70, 0.35, 0.17, 0.12, 0.12 fF
   * - ``out``
     - out
     - Shaped clock to ``obuf``
     -
   * - ``vdd``, ``vss``
     - supply
     -
     -

Timing
------

The rising edge of ``clk_out`` follows the rising edge of ``in`` by a fixed
delay of 224 ps at tt (283 ps at ss, 184 ps at ff). This is longer than a
period at 3.6 GHz, so the fall path holds edges of two cycles at a time.

A code change reaches the falling edge of a cycle whose input falls at least
150 ps later to within 0.2 ps, and the next cycle's exactly. The one or two
falling edges in flight at the change can land outside the old and new values.
For a single step across the coarse transition (31 to 32) they stay within
2.8 ps at ss, and a jump from 0 to 63 can give one edge up to 17 ps early. The
rising edge is never moved.

Results
-------

The testbench ``benches/modulator.py`` drives ``in`` at 3.6 GHz from a pulse
source through 500 ohm and an inverter pair sized like the ring's output
drivers, with a 20-fin gate for the divider's input. It loads ``clk_out`` with
``cload`` and a 4-fin inverter, and steps M through all 64 codes, two periods
each. Each code is measured in its second period, and a code changes 100 ps
after the input falls, when no edge of the measured cycle is in the fall path.
Edge times are taken against the input's rising edge at half supply.

.. list-table:: Bench figures at 3.6 GHz
   :header-rows: 1

   * - Figure
     - tt
     - ss
     - ff
   * - ``rise_step_ps``
     - 0.002
     - 0.001
     - 0.002
   * - ``step_ps_min`` to ``step_ps_max``
     - 1.49 to 1.66
     - 1.53 to 1.73
     - 1.45 to 1.65
   * - ``step_ps_mean``
     - 1.54
     - 1.63
     - 1.55
   * - ``range_ps``
     - 97.2
     - 102.6
     - 97.6
   * - ``duty_min_pct`` to ``duty_max_pct``
     - 32.7 to 67.7
     - 32.1 to 69.0
     - 32.6 to 67.7
   * - ``duty_mid_pct``
     - 50.69
     - 50.98
     - 50.76
   * - ``input_duty_pct``
     - 50.73
     - 51.13
     - 50.55
   * - ``power_uw``, modulator and buffer
     - 158
     - 134
     - 194

The output duty follows the input duty one to one, so with a 50 % input code
32 gives 50.0 % at tt, 49.9 % at ss and 50.2 % at ff. At tt the modulator
takes 107 µW and the buffer 51 µW. A 1 ps time-step ceiling keeps the step
figures within 0.01 ps of a run with a 0.4 ps ceiling. At 2.4 GHz the duty
spans 38 % to 62 %.

Design failures
---------------

Latch that did not set
~~~~~~~~~~~~~~~~~~~~~~

The first output stage was a NOR set-reset latch driven by three-inverter
pulses. At tt the 8 ps set pulse pulled the latch's inner node only to 0.28 V
and ``out`` never rose, because the latch needs two gate delays of feedback
within the pulse. The pulses now drive ``out`` directly through a large pmos
and nmos, with a small keeper.

Code changes caught in flight
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

The first sweep changed the code 20 ps after the input's rising edge and showed
steps of 2.8 ps and -0.02 ps at codes 47 and 55, while runs at a fixed code
were regular. The previous cycle's falling edge was still in the fall path
when the next code arrived. The testbench now changes the code 100 ps after
the input falls and measures the second period of each code.

Loaded nodes that did not settle at ss
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

With four cells of 2-fin units (126 fins on each node), the step at ss fell
from 1.65 ps at low codes to 1.13 ps at high codes and the highest duty
missed 65 %. At code 63 the 2-fin pmos charged ``x`` only to 0.64 V of
0.665 V in the half period before the next falling edge. Eight cells of 1-fin
units halve the load on each node, and the steps at ss now stay between 1.53
and 1.73 ps.

Stronger restoring pmos
~~~~~~~~~~~~~~~~~~~~~~~

A 3- or 4-fin pmos restored ``x`` faster, but then ``x`` rose much faster than
it fell, and its low phase shrank at every cell. At ss with 4 fins the fall
path stopped toggling at code 62, and with 3 fins the top step grew to 2 ps.
The pmos stays at 2 fins, and the settling is fixed by spreading the load
instead.

Rising-edge delay longer than a period
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

With eight cells the rising-edge delay passed one period at ss (302 ps), and
the testbench, which looked for the output edge within a period of the input
edge, failed. The testbench now clears the output latch with ``.ic`` and pairs
output edges with input edges by count, and it fails if the delay wanders by
more than a tenth of a period.

Middle code off centre
~~~~~~~~~~~~~~~~~~~~~~

With the rise path loaded at code 32, code 32 gave 50.6 % to 50.8 % duty
from a 50.3 % input, because the set and reset paths and the buffer differ
slightly. Loading the rise path at code 33 moved it to within 0.2 % of the
input's duty.
