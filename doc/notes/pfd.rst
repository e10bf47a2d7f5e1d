Phase-frequency detector
========================

The detector in ``blocks/pfd.sp`` compares the reference with the divided
feedback and drives the current-steering charge pump with complementary UP and
DN pulses. It also raises the sticky flag ``wide`` when the phase error exceeds
0.55 to 0.6 of its own reset pulse (15.8 ps at ff, 19.6 ps at tt, 26.8 ps at ss),
which the logic uses for frequency lock and loss of lock.

Ports
-----

======  =========  ==================================================
Port    Direction  Function
======  =========  ==================================================
ref     input      reference clock, 300 MHz
fb      input      divided feedback, up to 1.21 GHz (ff)
clr     input      each edge clears ``wide``
up      output     UP to the charge pump
upb     output     complement of UP, edges aligned with it
dn      output     DN to the charge pump
dnb     output     complement of DN, edges aligned with it
wide    output     sticky flag, set by a phase error beyond the threshold
vdd     supply
vss     ground
======  =========  ==================================================

The ref pin loads its driver with about 0.40 fF and the fb pin with about
0.33 fF, from the charge into each pin on a rising edge at tt, with the
pump's input loads on up and dn. These two figures come from a one-off deck
of the block alone, not from the testbench. The clr pin loads its driver with
0.24 fF (tt).

Operation
---------

Two dynamic flops with the data input tied high are clocked by ref and fb. A
flop arms while its clock is low and sets on the rising edge. The clock
transistor sits next to the output node, so arming cannot share charge with it.
When both outputs are set, a NOR gate, one 50 nm delay cell and a driver reset
both flops. Every UP and DN pulse therefore lasts at least the reset pulse, and
the detector has no dead zone.

The outputs to the charge pump are taken from the flop node through a pass gate
and one inverter (up, dn) and through two inverters (upb, dnb). The pass gate
stands in for the missing inversion, which keeps the complementary edges within
3 ps of each other.

UP is sampled at the rising edge of ``ref_late`` and DN at that of
``fb_late``. The two samplers are flops with D = sample or flag, so a one stays
until it is cleared, and ``wide`` is their OR. You need both samplers: when the
feedback leads, both outputs have reset by the time the late reference
arrives, and only the late feedback sees the long DN pulse.

Each edge of ``clr``, rising or falling, produces a short pulse (clr XOR clr
delayed by four inverters) that clears both flags. Toggle clr once per logic
clock, right after the logic has sampled ``wide``. An event whose sampling
instant falls inside the clear pulse is lost.

Wide threshold
--------------

The sampling instant is timed by a copy of the detector's own reset loop, so
the threshold is a fixed fraction of the reset pulse and spreads as the pulse
does (1.76 from ff to ss). A chain of gate delays, whose threshold is the
difference between the chain and the reset path, spread 2.9. Each late clock
has its own copy, clocked by ref or fb, which contains:

* the flop (arm stage, output stage), clocked by the same pin, with a 1-fin
  precharge pmos on its output node;
* the NOR with its other input held on, the 50 nm reset delay cell and the
  reset driver, whose load includes an inverter in place of the other flop's
  reset gates;
* the pass gate and output inverter, and the two inverters of the raw and
  complementary outputs, as loads of the copied output node;
* the sampler's input stage, with its flag and clock inputs held on.

Every copied device has the size, length and load of the one it copies, and
every copied node carries ``{cwire}``. The copy fires on the clock edge and
resets itself one reset pulse later, so its input stage rises exactly when the
sampler's input stage would rise at a phase error of zero. One more delay cell
and one NOR, both of the reset path's kinds, then raise the late clock. The
delay cell is 85 nm long, which sets the threshold to 0.55 to 0.6 of the reset
pulse. The NOR's second input is the copy's arm node, which holds the late
clock low until the copy has reset and again once the clock pin falls. The late
clock is therefore low while its pin is low, and the sampler precharges then,
as before.

At the lag threshold the reset starts on DN, through the output-side pmos of
the NOR, so both copies switch that pmos. The feedback's copy does not mirror
the lead case, where UP comes last on the supply-side pmos: that mirror made
the lead threshold 1.7 ps larger than the lag threshold at ss (see Design
failures). With equal copies the lead threshold lies 0 to 1.7 ps below the lag
threshold.

The precharge pmos holds the copy's output node high while the pin is low.
The detector's own flops need an initial condition from the testbench for
that node, and the copy must not, because every deck that includes the block
would otherwise have to set one.

Lock margin
-----------

In lock the detector sees a static offset, the pump's UP and DN difference
times the reset pulse, and a random error of about the loop's integrated
jitter. Frequency lock needs 16 clear cycles, so the smaller threshold must
be at least 4 sigma of that error (telduty architecture, Budgets, lock test
against the in-lock phase error). The testbench measures the pump's
``updn_sigma_pct`` at the corner from the charge pump bench's threshold draws
(16 fixed-seed draws, the same function and seed) and takes the jitter as
the fixed figure of 2.63 ps rms, from ``signoff sim signoff/telduty.toml noise
--corner tt`` on 289abc8. The noise bench runs at tt only and costs about 5 CPU
minutes, so it is not run again here. Then

* ``lock_offset_ps`` = ``updn_sigma_pct`` / 100 times ``reset_pulse_ps``;
* ``lock_sigma_ps`` = the root sum of squares of ``lock_offset_ps`` and the
  jitter;
* ``margin_sigma`` = the smaller of ``wide_lag_ps`` and ``wide_lead_ps``, over
  ``lock_sigma_ps``;
* ``wide_ratio`` = the smaller threshold over ``reset_pulse_ps``, for the
  loop model.

The upper bound of 30 ps on either threshold comes from loss of lock. A cycle
slip or a 1 % frequency error, 33 ps of phase a reference cycle at 3.6 GHz,
must set ``wide`` within one window.

Figures
-------

From ``signoff sim signoff/telduty.toml pfd --corner CORNER`` on a4187ac,
schematic, with the charge pump as the load. The cold column is the crossing of
ss devices and -40 C, which the ss command runs for the row
``pfd_fb_max_cold``. The ff corner is itself at -40 C.

==================  ======  ======  ======  ======  ===========================================
Figure              tt      ss      ff      ss, -40 Meaning
==================  ======  ======  ======  ======  ===========================================
reset_pulse_ps      34.06   46.56   26.44   39.24   UP width at zero phase error
min_pulse_ps        32.72   44.42   25.20   37.79   narrowest UP or DN pulse, every case
updn_mismatch_ps    1.41    2.01    0.96    0.87    DN width minus UP width at zero phase error
wide_lag_ps         20.87   28.46   15.80   22.56   phase error that sets ``wide``, fb late
wide_lead_ps        19.60   26.77   15.80   21.71   phase error that sets ``wide``, fb early
wide_ratio          0.575   0.575   0.598   0.553   smaller threshold over the reset pulse
updn_sigma_pct      8.40    6.98    9.72    9.73    pump's UP and DN difference under draws, rms
lock_offset_ps      2.86    3.25    2.57    3.82    updn_sigma_pct times the reset pulse
lock_sigma_ps       3.89    4.18    3.68    4.64    with 2.63 ps rms of jitter
margin_sigma        5.04    6.40    4.30    4.68    smaller threshold over lock_sigma_ps
clear_pulse_ps      19.37   27.57   13.94   22.36   shortest clear pulse after a clr edge
skew_ps             2.22    2.79    1.89    1.60    worst edge offset between up and upb, dn and dnb
delay_ps            19.04   24.81   14.91   21.52   input edge to UP or DN, both at vdd/2
fb_max_ghz          0.881   0.642   1.141   0.853   feedback rate of the fb_max_ok run
CPU, s              48      43      65      45      the whole bench, all its runs
==================  ======  ======  ======  ======  ===========================================

CPU is the user and system time of the bench on the shared machine, with two
runs side by side. At every corner ``wide_fast_ok``, ``wide_clear_ok``,
``wide_set_ok``, ``clr_ok`` and ``fb_max_ok`` are 1. The thresholds are read
to 0.42 ps.

Testbench
---------

``benches/pfd.py`` drives ref, fb and clr from PWL sources through 1 kOhm,
2 fF and two kit inverters, and loads the outputs with the real charge pump at
code 1 and vctrl held mid-window. It makes these runs:

* the ring and its regulator in band 15 with vctrl at ``vdd``, for the
  ring's top frequency (as in the divider's note), from which
  fb_max = 1.1 times that frequency over 8;
* the operating point of the reset detector with every input low, which the
  later runs take as nodesets;
* one run of phase errors of -300, -35, -8, 0, +8, +35 and +300 ps, one edge
  pair each. ``wide`` is read 0.3 ns after the later edge (0.55 reference
  periods after the first edge in the +35 ps case, so the flag must hold as
  long as the logic needs), then a clr edge, rising and falling in turn, must
  clear it within 0.2 ns;
* six bisection runs for the two thresholds, each with a lagging pair and
  then a leading pair. The phase cases set the first bracket, 8 to 35 ps when
  the 8 ps cases leave the flag clear and the 35 ps cases set it. The 8 ps
  cases lie well inside the smallest threshold, and the 35 ps cases just past
  the 30 ps bound;
* feedback 3 % fast for four reference cycles, starting with DN set by a
  feedback edge 3.19 ns ahead of the first reference edge, as 33 cycles into
  a run from zero phase error. The cycle slip, where a feedback edge falls
  inside the reset pulse, lies inside the window. ``wide_fast_ok`` needs DN
  to outlast UP in every reference cycle and ``wide`` set 0.3 ns after the
  window's last reference edge;
* feedback at fb_max against the reference for four reference cycles, clr
  every cycle. ``fb_max_ok`` needs DN to outlast UP in cycles 3 and 4 and
  ``wide`` set at the reads after them;
* the operating points of the charge pump bench's 16 threshold draws, two
  decks of eight pumps, for ``updn_sigma_pct``.

The timing runs take fixed 3 ps trapezoidal steps. Against 1 ps steps they
read the reset pulse 0.5 ps long and the delay 0.2 ps long (tt). The two
feedback runs only read logic levels and take 5 ps gear steps. A run that
stops with the time step too small is repeated once on 3 ps gear steps, which
at ff happens to both feedback runs.

To show that the feedback checks can fail, the ref and fb ports were swapped
on a copy of the block, which swaps UP and DN. The bench gave
``wide_fast_ok = 0`` and ``fb_max_ok = 0`` (DN minus UP of -2.64 ns in a
cycle at 0.95 GHz, tt) and exited with 1. The flag thresholds and the
clear checks passed, because the swap keeps the detector symmetrical.

To show that the lock margin can fail, two copies of the block were run at ff
with ``signoff sim signoff/telduty.toml pfd --corner ff`` and the bench of
a4187ac. The first had the old sampling delay of eight inverters back, as on
c38704c. It gave ``wide_lag_ps`` and ``wide_lead_ps`` 5.98 ps,
``margin_sigma`` 1.62 and ``wide_clear_ok`` 0 (the 8 ps cases set ``wide``),
and the bench exited with 1, so no row was met. The second had the 50 nm
length of the reset delay cell on the added delay cells. It gave 12.85 ps for
both thresholds and ``margin_sigma`` 3.50, so ``pfd_lock_margin`` missed while
every other row of the bench was met.

Design failures
---------------

Wide set at zero phase error
  With the first gate-delay sampling delay of six cells the late reference
  came 4 ps before UP fell, so ``wide`` set at any positive error. The chain
  then had eight cells, until the copy of the reset loop replaced it.

Minimum pulse below 25 ps at ff
  With the charge pump as the load the narrowest pulse at ff was 23.2 ps. The
  stack change below and a 50 nm first reset delay cell (40 nm before) give
  26.0 ps.

Floating flag node above the supply
  The sampler's output node floated while its clock was low, and the rising
  ``wide`` lifted it 0.14 V above vdd through the NAND gate's gate-drain
  capacitance. The run also stalled there. A weak 60 nm keeper now holds the
  node, and the clearing pmos was doubled to overcome it.

Charge sharing on arming
  With the clock transistor at the bottom of the stack, arming connected the
  output node to the discharged stack node, and at ff the node sagged to
  0.63 V. Putting the clock transistor next to the output removed the sag. A
  full keeper was tried first but added 7 ps to the clock-to-UP delay.

Simulation stalls
  ngspice stalled (timestep too small) at bench nodes that had no capacitance
  besides the device's own, and with 5 ps trapezoidal steps at ff. Every bench
  node now carries a wire or load capacitance, and the two long runs take gear
  steps.

Ringing charge reading
  The charge read through an ideal vctrl source rang, and the detector gain
  from the charges at +-5 ps came out 35 % low. A 100 Ohm, 1 pF network in
  front of the source damped it, and it stays as the vctrl load.

Time step too small on long steps
  Trapezoidal and gear steps of 6 ps or more, and trapezoidal steps of 5 ps
  in the 3 % fast run, stopped at ff with the time step too small during a
  reset. ngspice's default charge tolerance (10 fC) lies
  above every charge in the detector, so its truncation check never shortens a
  step and the step size alone sets the accuracy. A tolerance of 0.03 fC let
  the step follow the edges, but the runs cost more CPU than fixed steps, so
  the bench keeps fixed steps and repeats a failed run on shorter ones.

Bench cost
  The first bench took 284 CPU seconds at tt. Most of it went to 109 ns of
  3 % fast feedback on 5 ps steps and to 19 operating points, each about a
  second of gmin stepping. The fast feedback now covers the one window that
  holds the cycle slip, the phase cases share one run, each threshold run
  bisects both sides, and nodesets from one operating point let every later
  run converge at once.

Offset and gain from the pump's charge
  The first bench read the detector gain and static offset from the charge
  into vctrl over a whole reference cycle. With the phase cases in one run,
  the window shrinks to about 0.5 ns, which leaves out the pump's slow
  settling and moved the offset by 2 ps, so the figures were dropped. The
  detector's own share is ``updn_mismatch_ps``, and the pump's current and
  matching are the charge pump bench's.

Threshold at twice the wire load (open)
  With 0.3 fF on every local net the gate-delay threshold rose from 16.5 to
  25.9 ps at ss, above the 20 ps bound it then had, because the eight inverters of
  the old sampling delay each gained the same wire and the three gates of the
  reset path gained less. The copy of the reset loop now tracks the wire as
  well: at ss with ``--at cwire=0.3e-15`` on a4187ac the reset pulse is
  62.5 ps and the thresholds 35.5 and 33.9 ps (``wide_ratio`` 0.543), so the
  fraction holds. The thresholds pass the 30 ps bound, though, and the 35 ps
  cases no longer set ``wide`` (``wide_set_ok`` = 0). A reset pulse that
  grows less with wire is needed (Wire-load report, Analysis). ``margin_sigma``
  there is 6.66.

Wide threshold at half the reset pulse
  The first copy had a 50 nm delay cell after it, as in the reset path, and
  gave 0.49 of the reset pulse at tt and ff (12.9 ps at ff, 3.5 sigma). The
  added cell's length was raised: at ff the lag threshold came to 0.57 of the
  pulse at 70 nm and 0.60 at 80 nm. At 85 nm the smaller threshold is
  4.3 sigma at ff and the larger 28.5 ps at ss.

Copy without its output loads
  Leaving out the copied pass gate and output inverter lowered the lag
  threshold from 20.0 to 13.7 ps at tt, so these loads are a large share of
  the flop's output node and stay in the copy.

Floating copy at the operating point
  Like the flop, the copy's output node has no path to either rail while its
  pin is low, and the testbench's start run found no operating point at tt.
  A 60 nm keeper from the copy's raw output held the node, but it fought the
  copy's falling edge, and the threshold came out 5 ps larger than with the
  precharge pmos that replaced it (20.0 against 15.0 ps at tt, with a 40 nm
  added cell). That delay is set by contention rather than by a copied
  gate.

Late clock high while the pin is low
  With the added NOR's second input held on, the late clock was the copy's
  inverted output, high while the pin is low, so the samplers sat in their
  evaluation phase between edges. The operating point failed at ff and at the
  ss, -40 C crossing. Taking the NOR's second input from the copy's arm node
  keeps the late clock low while the pin is low and until the copy has reset.

Lead threshold above the lag threshold
  With the feedback's copy switching the NOR's supply-side pmos, as UP does at
  the lead threshold, the lead threshold came 1.7 ps above the lag threshold
  at ss (27.6 and 29.3 ps at 80 nm), 0.7 ps below the bound. The likely
  cause, not checked further, is the node between the two pmos: in the copy it
  sits one threshold above ground at every edge, while in the detector it can
  still hold charge from the earlier edge, so the mirror is slower than the
  case it copies. Both copies now switch the output-side pmos.

Retry on a collapsed time step never ran
  ngspice exits with 1 when a run stops with the time step too small, and the
  bench raised that exit before it looked at the message, so the retry on
  finer steps never came. The bench now reads the run's log for the failure.
  With the copies in the block, both feedback runs at ff need the retry.

Ring's top frequency at ss and -40 C
  At the crossing of ss devices and -40 C (0.665 V) the bench stopped before
  its first case, because the run that measures the ring's top frequency
  (ring, regulator and filter with ``vctrl`` at the supply, shared with the
  divider bench) found no operating point at ``vctrl``. That run now puts a
  1 GOhm shunt on every node, as the ring bench does, and starts. With the
  passives 20 % low as well it needs a nodeset of ``vctrl`` at the supply
  and ``vring`` 50 mV below it, which it now has. At the crossing the ring
  tops out at 6.20 GHz with ``vring`` at 0.619 V, and every row of the bench
  is met (``wide_lag_ps`` and ``wide_lead_ps`` 8.5 ps, ``fb_max_ok`` = 1 at
  0.853 GHz). At ss the top frequency moved from 4.6710 to 4.6713 GHz and
  every other figure stayed the same (``signoff sim signoff/telduty.toml pfd
  --corner ss`` on 5f61fe3 and on cdad631, schematic). The case is kept as
  the row ``pfd_fb_max_cold``, which costs 68 CPU seconds.
