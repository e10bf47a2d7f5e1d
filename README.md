# telduty

telduty is a 2.4 to 3.6 GHz clock generator for on-chip serial links, designed on the
ASAP7 predictive FinFET kit for 0.7 V ±5 % and −40 to 125 °C. Because the links clock
data on both edges, it delivers a programmed duty cycle as well as a frequency. A
supply-regulated ring PLL sets frequency and phase from a 300 MHz reference, and an
all-digital pulsewidth control loop around the PLL's output sets the duty cycle. The
loop's converter times the high phase and then the low phase on one chain of delay
cells, so the ratio of the two counts does not depend on the cell delay. The design is
pre-layout: hand-written SPICE for the analog blocks and SystemVerilog for the logic.

## Block diagram

```
ref 300 MHz -> PFD -> CP -> LF --vctrl--> LDO --vring--> RING + level shifter -+-> PWM -> OBUF -> clk_out
                ^                                         ^ band                |     ^ code          |
                +---------------- fb <-- DIV /2 (4|5|6) <-+-----------------------+     |               v
LOGIC (clk75 = ref / 4) <-------------- count words <--------------------- PWC (converter) senses clk_out
  sequencer, band search, lock detectors, pulsewidth loop, registers --> band, rate, icp, preset, code M, sel
```

The divider taps the ring ahead of the modulator, so the duty correction never enters
the PLL. The modulator moves only the falling edge, and the converter senses the output
pin, so the output buffer's own duty error is inside the loop.

| Block | File | Circuit |
|---|---|---|
| Phase-frequency detector | `blocks/pfd.sp` | tri-state, with the `wide` phase-error flag at a fixed fraction of the reset pulse |
| Charge pump | `blocks/cp.sp` | current steering, Icp = V/(5R) on the filter's resistor type |
| Loop filter | `blocks/lf.sp` | second-order passive, R shorted during preset |
| Regulator | `blocks/ldo.sp` | two-stage amplifier, PMOS pass device |
| Ring | `blocks/ring.sp` | four pseudo-differential stages, 16 capacitor bands, level shifter |
| Divider | `blocks/div.sp` | TSPC ÷2, then ÷4, ÷5 or ÷6 |
| Converter | `blocks/pwc.sp` | 48 gated stages, one a bit, and 48 five-transistor latches, each with a clear device |
| Modulator | `blocks/pwm.sp` | current-starved stages with switched capacitors, retimed code |
| Output buffer | `blocks/obuf.sp` | tapered inverter chain |
| Logic | `rtl/*.sv` | start-up sequencer, band search, fb counter, lock detectors, pulsewidth loop, registers |

Each block has a note in `doc/notes/` with its design, testbench, figures and the design
failures met on the way, and `doc/notes/noise.rst` describes the noise bench and the jitter
estimate. The review of the plan is in `doc/design_review.rst`.

## Results

The figures below come from `signoff run signoff/telduty.toml`, run by `.ci/run` on a clean
clone of commit 96d618e with an empty HOME, which cost 105.0 core-minutes of processor time
and 28.1 minutes on 8 cores, the ff closed-loop runs (29.0 CPU minutes) being the critical
path. Each row names the run that made it: a block bench on the schematic; the loop bench (a model: the blocks
simulated again at the corner on the schematic, a linear loop model and a behavioural cold
start); the closed-loop runs (`wholeloop`: the settling run with a fitted oscillator and
divider and every other block on transistors, and the transistor run with every block on
transistors); or the logic bench. There is no layout, so no figure is from an extracted
netlist. Where a row has several figures at a corner (rates, mismatch draws), the table
gives the worst, or the range.

| Row | Limit | tt | ss | ff | Run |
|---|---|---|---|---|---|
| range_low | ≤ 2.4 GHz | 0.105 | 0.169 | 0.059 | ring bench, schematic |
| range_high | ≥ 3.6 GHz | 5.51 | 3.90 | 7.46 | ring bench, schematic |
| band_overlap | ≥ 5 % | 79.9 | 28.2 | 95.1 | ring bench, schematic |
| loop_bw | 6 to 24 MHz | 9.75 to 11.25 | 7.46 to 8.80 | 10.82 to 12.63 | loop bench (model), N = 8, 10, 12 |
| phase_margin | ≥ 50° | 68.6 | 70.2 | 64.4 | loop bench (model), worst of N = 8, 10, 12 |
| lock_time | ≤ 6 µs | 1.70 | 1.90 | 1.53 | loop bench (model cold start with the in-lock errors), worst of N = 8, 10, 12, fb lagging and leading |
| duty_error | ≤ 4 % | 0.14 | 1.25 | 0.42 | settling run |
| balance | ≤ 10 ps | 3.76 | 3.93 | 2.21 | converter bench, schematic, worst of 20 draws |
| rise_step | ≤ 2 ps | 0.57 | 0.73 | 1.06 | modulator bench, schematic, worst over codes and phases |
| jitter | ≤ 5 ps | 2.63 |  |  | noise bench, model estimate from `.noise` and the ring's ISF on the schematic, tt only |
| power | ≤ 16 mW | 1.92 | (1.82) | (2.26) | transistor run, analog blocks; ss and ff printed, not judged |
| logic_power | ≤ 16 mW |  |  |  | logic flow, not built |
| typical_lock | = 1 | 1 |  |  | settling run |
| corner_lock | = 1 | 1 | 1 | 1 | settling run |
| transistor_cycles | = 1 | 1 | 1 | 1 | transistor run |
| model_match | ≤ 20 % | 3.5 | 14.4 | 4.9 | settling run against the model from its start |
| logic_failures | 0 | 0 |  |  | logic bench (no corner) |
| cal_fail_flag | 1 | 1 |  |  | logic bench (no corner) |
| reset_unknowns | 0 | 0 |  |  | logic bench (no corner) |
| setup_slack, hold_slack, route_drc | ≥ 0, ≥ 0, 0 |  |  |  | logic flow, not built |
| duty_range_low (stretch) | ≤ 35 % | 35.9 | 33.8 | 38.1 | modulator bench, schematic |
| duty_range_high (stretch) | ≥ 65 % | 62.8 | 63.4 | 63.7 | modulator bench, schematic |
| code_step (stretch) | ≤ 2.5 % | 0.60 |  |  | modulator bench, schematic |

The closed-loop runs go through at every corner. At ff and −40 °C the kit's device model
stops Newton at large time steps (six kit inverters alone, `tests/cases/kit_chain.sp`, stop
the same way), so each run takes the largest step ceiling that went through there by
measurement: 3 ps for the settling run (4 ps at tt and ss) and 2.75 ps for the transistor run
(3 ps at tt and ss). Power is the analog blocks' share of the 16 mW budget, and the
logic's share will come from its flow. The logic's slack, routing and power wait for its
flow. The stretch row `duty_range_high` is missed at every
corner and `duty_range_low` at tt and ff (a `note:` in the report, not a failure). The
project's own rows of the charge pump, regulator, detector, divider, ring, modulator and
converter benches (`[[spec]]` rows in `signoff/telduty.toml`) are met at every corner.

The loop bench's figures at each rate and the closed-loop runs' lock times, codes, words
and costs are in `doc/notes/loop.rst`. The settling run applies the 20 ps phase error at the
release (6 ns) and ends by the lock rules, 30 ns after both flags have risen and held. In CI
duty lock was set at 74.4 ns at every corner and frequency lock at 87.7 ns (tt, ss) and
101.1 ns (ff), and the runs ended at 117.8, 117.8 and 131.1 ns, with the phase error over the
last 30 ns at −3.6 ps (tt), −13.0 ps (ss) and −1.1 ps (ff), negative when fb leads. At ss the
phase error lies inside the detector's threshold from the release on, so frequency lock sets
after the first clear windows while the phase is still recovering. The settling run took
13.0, 11.2 and 19.3 CPU minutes at tt, ss and ff, and the ten-cycle run 5.4, 5.1 and 6.8.

The detector's `wide` threshold is a fixed fraction (0.575 to 0.60) of its own reset pulse:
15.8 ps at ff, 19.6 at tt and 26.8 at ss (the smaller of lag and lead), so it holds 4.30σ,
5.04σ and 6.40σ of the in-lock phase error (the pump's UP and DN difference over its
threshold draws times the reset pulse, with the noise bench's 2.63 ps of jitter), against a
row of 4σ (`pfd_lock_margin`, detector bench in CI). The logic catches both converter phases
in each logic step, so duty lock takes 5 updates (66.7 ns) from the flip (logic bench).

![Settling run at tt](doc/img/lock.png)

The lock transient above is the settling run at tt on commit cf1bf9b, written with
`WHOLELOOP_PLOT` as `make lock` does: the transistor loop (dots) against the behavioural model
from the same start (line) after the 20 ps reference phase error applied at the release, and
the code and lock flags. The cold start of the
behavioural loop at ss is in `doc/img/coldstart.png`.

## Jitter

The jitter is an estimate from simulated sensitivities and device noise, because ngspice has
no periodic noise analysis and its devices make no noise in a transient. The noise bench
(`python3 model/loop.py noise`, described in `doc/notes/noise.rst`) takes the ring's impulse
sensitivity from 40 charge kicks on the schematic, the device noise from `.noise` at 32 bias
points across a cycle, and the regulator, pump, filter resistor, detector, divider and output
path from their own `.noise` runs. It carries each source through the loop model at the
corner, and integrates the rising-edge jitter at 3.6 GHz from 1 to 150 MHz. The terms at tt,
from the noise bench in the CI run on commit 96d618e, with the detector whose threshold
follows its reset pulse, are:

| Source | Jitter, ps rms | Share of the budget, ps |
|---|---|---|
| Ring devices | 1.85 | 1.5 |
| Filter resistor | 1.70 | 2 |
| Regulator | 0.67 | 1.5 |
| Charge pump | 0.25 | 1, with the detector and divider |
| Detector | 0.12 | |
| Divider | 0.05 | |
| Level shifter, modulator and buffer | 0.27 | 1 |
| Root sum of squares (row `jitter`) | 2.63 | 3.5, against the specification's 5 |

The ring's term is above its share of the budget, and the sum is within it. Both large terms
peak near the loop's crossover (6.9 MHz). A transient of the bare ring with seeded random
current sources on its nodes, sized from `.noise` (`make noisecheck`, outside CI), grew its
timing variance 0.85 times as fast as the impulse sensitivity predicts.

![Phase noise by source at tt](doc/img/phase_noise.png)

## Reports outside CI

These runs are make targets, outside CI, and each report names the commit and command that
made it.

- **Wire load** (`make wireload BASE=... BASE_COMMIT=...`, `doc/wireload.rst`): every bench
  that a row uses, at tt, ss and ff, with the wire load on every local net doubled to 0.3 fF,
  against CI's figures at 0.15 fF. At 0.3 fF the modulator's code step (every corner) and
  code change at ss, the detector's `wide` threshold at ss and the transistor run's first
  correction at tt fall below their rows, and the converter bench (tt, ss) and the loop and
  closed-loop runs at ss stop, because the converter's cells slow by a third. The jitter
  estimate moves from 2.63 to 2.70 ps and the loop bench at tt from 9.74 to 10.57 MHz. The
  report gives a mend for each miss; none has been tried, and the misses are listed in
  `signoff/pending`.
- **Crossings** (`make crossings`, `doc/crossings.rst`): every block bench and the loop bench
  at ss devices at −40 °C, ff devices at 0.665 V and 125 °C, ss devices with R and C 20 % low
  and ff devices with R and C 20 % high. The loop holds 8.7 to 16.0 MHz and at least 61.7°
  there. Two rows are missed: `ring_kvco` at ss and −40 °C (5.15 to 5.87 /V against 5) and
  `modulator_land` at ss with low passives (31 ps against 0.5). Both stay open in
  `signoff/pending`. The converter's clear devices, the regulator's 800 kΩ bias filters and
  the node shunts of the ring's top-frequency run came from these runs, and four of the
  cases are kept as rows of `signoff/telduty.toml` (`pfd_fb_max_cold`, `divider_count_cold`,
  `regulator_noise_low_rc`, `chargepump_preset_time_high_rc`).
- **Mismatch** (`make -j2 mismatch`, `doc/data/mismatch_tt.txt`, `doc/data/mismatch_ss.txt`
  and the converter note): 200 draws of the converter's balance at tt and ss. No draw misses
  10 ps. The worst draws are 4.82 ps at tt (`pwc-30`) and 4.61 ps at ss (`pwc-62`), with
  sigmas of 1.03 and 1.24 ps. The sweep ran on the converter before its clear devices were
  added, and was not repeated (converter note, Mismatch sweep).

## Planted faults

Each `[[fault]]` entry in `signoff/telduty.toml` is a patch in `tests/faults/` that `signoff`
applies to a copy of the project, and each must turn a passing row into a failing one.

| Entry | Slip | Row that catches it |
|---|---|---|
| `ripple_cap` | the filter's ripple capacitor written 8p in place of 0.8p | `phase_margin` (loop bench, 41 to 44°) |
| `rate_gate` | a pump rate switch gated by `icp0` in place of `icp0_b` | `chargepump_match` (28 to 30 %) |
| `count_window` | the feedback counter's window closed after 28 reference cycles in place of 32 | `logic_failures` |

The fourth entry, a fault in the logic's layout, waits for the logic's flow.

## Registers

The logic has a register block on a simple bus, synchronous to the rising reference edge
(`reg_write`, `reg_addr[2:0]`, `reg_wdata[7:0]`, `reg_rdata[7:0]`, read data one edge after
the address). Bits that are not listed read 0. The reset values below are the silicon's, a
cold start at N = 12 and D = 32. They are parameters of `telduty_logic`, so that the
co-simulation top can start a run from presets. `doc/notes/logic.rst` describes the
sequence that the writes start.

| Address | Name | Bits | Reset | Access | Function |
|---|---|---|---|---|---|
| 0 | RATE | [1:0] | 2 | RW | divider ratio: 0 N = 8, 1 N = 10, 2 and 3 N = 12; a write starts a new band search, and the divider takes the ratio at the step that starts it |
| 1 | DUTY | [5:0] | 32 | RW | duty code D, duty D/64 |
| 2 | CONTROL | [0] | 0 | RW | preset start; a write restarts the sequencer, from the presets when the bit is set |
| 3 | BAND_PRESET | [3:0] | 8 | RW | band of a preset start |
| 4 | CODE_PRESET | [5:0] | 32 | RW | modulator code of a preset start and of the idle duty loop |
| 5 | STATUS | [6:0] | 0 | RO | [0] flock, [1] dlock, [2] cal_fail, [3] ready, [6:4] sequencer state |
| 6 | BAND | [3:0] | 8 | RO | band in use |
| 7 | CODE | [5:0] | 32 | RO | modulator code M in use |

## Running it

The checks are made by `signoff`, the project's sign-off command, which must be
installed on the machine. Its last line is the verdict, and only `SIGNOFF PASS` means
the design is signed off. `SIGNOFF OPEN` means that every failure is on the list of
open items in `signoff/pending`. The benches also need ngspice, OpenVAF and Icarus
Verilog, and Python 3 with the packages in `requirements.txt`, which each make target
installs into `build/venv`.

| Command | What it does |
|---|---|
| `make lock` | the settling run at tt: prints the lock times, duty error and phase error, and writes `doc/img/lock.png`; the rows that only the transistor run measures (power, transistor_cycles) show as not measured |
| `make coldstart` | the loop bench at ss, and the plot of its cold start at N = 12 in `doc/img/coldstart.png` |
| `make halfstep` | the settling run at tt at half its time step (2 ps), to see how its figures move |
| `make phasenoise` | the noise bench at tt, and the plot of phase noise by source in `doc/img/phase_noise.png` |
| `make noisecheck` | the ring's noise estimate against a transient with seeded random sources (about 22 CPU minutes) |
| `make wireload BASE=... BASE_COMMIT=...` | every bench that a row uses at 0.3 fF wire load, against a CI run kept in `BASE`; writes `doc/wireload.rst` |
| `make crossings` | block benches and the loop bench at the crossings of the corners; writes `doc/crossings.rst` (about 74 CPU minutes) |
| `make -j2 mismatch` | 200 mismatch draws of the converter's balance at tt and ss (about 66 CPU minutes) |
| `make test` | the project's own tests, `signoff lock` and the whole `signoff run signoff/telduty.toml` |

`make test` takes about 28 minutes and 105 core-minutes on 8 cores, `make lock` about 20 CPU
minutes and `make halfstep` about 25.
To run one bench at one corner while you work, use
`signoff sim signoff/telduty.toml BENCH --corner tt`.
