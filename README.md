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
| Phase-frequency detector | `blocks/pfd.sp` | tri-state, with the `wide` phase-error flag |
| Charge pump | `blocks/cp.sp` | current steering, Icp = V/(5R) on the filter's resistor type |
| Loop filter | `blocks/lf.sp` | second-order passive, R shorted during preset |
| Regulator | `blocks/ldo.sp` | two-stage amplifier, PMOS pass device |
| Ring | `blocks/ring.sp` | four pseudo-differential stages, 16 capacitor bands, level shifter |
| Divider | `blocks/div.sp` | TSPC ÷2, then ÷4, ÷5 or ÷6 |
| Converter | `blocks/pwc.sp` | 48 gated stages, one a bit, and 48 five-transistor latches |
| Modulator | `blocks/pwm.sp` | current-starved stages with switched capacitors, retimed code |
| Output buffer | `blocks/obuf.sp` | tapered inverter chain |
| Logic | `rtl/*.sv` | start-up sequencer, band search, fb counter, lock detectors, pulsewidth loop, registers |

Each block has a note in `doc/notes/` with its design, testbench, figures and the design
failures met on the way. The review of the plan is in `doc/design_review.rst`.

## Results

The figures below come from `signoff run signoff/telduty.toml`, run by `.ci/run` on a clean
clone of commit 9729bed. The commits after it changed documents, the `lock` target and
the loop script's list of cells, and rebuilt the logic and its testbench. The logic row
comes from `python3 benches/logic.py` on the rebuilt logic. The closed-loop runs in the
table used the earlier logic and have not been run with the new one. Each row
names the run that made it: a block bench on the schematic, the closed-loop runs
(`wholeloop`: the settling run with a fitted oscillator and divider and every other block
on transistors, and the transistor run with every block on transistors), or the logic
bench. There is no layout yet, so no figure is from an extracted netlist.

| Row | Limit | tt | ss | ff | Run |
|---|---|---|---|---|---|
| range_low | ≤ 2.4 GHz | 0.144 | 0.246 | 0.078 | ring bench, schematic |
| range_high | ≥ 3.6 GHz | 5.77 | 4.19 | 7.75 | ring bench, schematic |
| band_overlap | ≥ 5 % | 98.8 | 95.7 | 99.7 | ring bench, schematic |
| balance, worst of 20 draws | ≤ 10 ps | 3.74 | 2.83 | 3.04 | converter bench, schematic |
| rise_step | ≤ 2 ps | 0.002 | 0.001 | 0.002 | modulator bench, schematic |
| duty_range_low (stretch) | ≤ 35 % | 32.7 | 32.1 | 32.6 | modulator bench, schematic |
| duty_range_high (stretch) | ≥ 65 % | 67.7 | 69.0 | 67.7 | modulator bench, schematic |
| code_step (stretch) | ≤ 2.5 % | 0.60 | | | modulator bench, schematic |
| typical_lock | = 1 | 1 | | | settling run |
| corner_lock | = 1 | 1 | 1 | stops at 0.13 ns | settling run |
| duty_error | ≤ 4 % | 0.36 | 1.47 | none | settling run |
| transistor_cycles | = 1 | 1 | 1 | none | transistor run |
| power | ≤ 16 mW | 0.93 | | | transistor run |
| logic_failures, cal_fail_flag, reset_unknowns | 0, 1, 0 | 0, 1, 0 | | | logic bench (no corner) |

At ff the settling run stops 0.13 ns after its start (ngspice finds no time step in the
converter and modulator), so the bench gives no figure at that corner and its rows are
open there (`doc/notes/loop.rst`). Power is the analog blocks' share of the 16 mW
budget; the logic's share will come from its flow. The rows with no figure yet are open in
`signoff/pending`: loop bandwidth, phase margin and cold-start time (the loop model),
jitter (the noise bench), the model's match to the closed-loop run, and the logic's flow
(slack, routing and logic power).

The settling runs also print the lock times and the phase error at the end (negative when
fb leads):

| Settling run | tt | ss |
|---|---|---|
| frequency lock, ns | 111 | 124 |
| duty lock, ns | 164 | 164 |
| phase error over the last 30 ns, ps | −1.4 | −1.5 |
| code moves after duty lock | 0 | 0 |

![Settling run at tt](doc/img/lock.png)

The lock transient above is the settling run at tt, written by `make lock`. In its first
25 ns the run recovers from its own start: device-internal nodes begin at zero under
`uic`, which lifts vctrl by 10 to 20 mV for a few nanoseconds, so fb runs up to 210 ps
ahead before the loop pulls it back.

## Registers

The logic has a register block on a simple bus, synchronous to the rising reference edge
(`reg_write`, `reg_addr[2:0]`, `reg_wdata[7:0]`, `reg_rdata[7:0]`, read data one edge after
the address). Bits that are not listed read 0. The reset values below are the silicon's, a
cold start at N = 12 and D = 32. They are parameters of `telduty_logic`, so that the
co-simulation top can start a run from presets. `doc/notes/logic.rst` describes the
sequence that the writes start.

| Address | Name | Bits | Reset | Access | Function |
|---|---|---|---|---|---|
| 0 | RATE | [1:0] | 2 | RW | divider ratio: 0 N = 8, 1 N = 10, 2 and 3 N = 12; a write starts a new band search |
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
| `make lock` | the settling run at tt: prints the lock times, duty error and phase error, and writes `doc/img/lock.png`; the rows that the settling run does not measure (power, transistor_cycles, model_match) show as not measured |
| `make coldstart` | the loop bench at ss, and the plot of its cold start at N = 12 in `doc/img/coldstart.png` |
| `make halfstep` | the settling run at tt at half its time step (2 ps), to see how its figures move |
| `make test` | the project's own tests, `signoff lock` and the whole `signoff run signoff/telduty.toml` |

`make test` takes about 40 minutes on 8 cores, and `make lock` about 40 minutes on one.
To run one bench at one corner while you work, use
`signoff sim signoff/telduty.toml BENCH --corner tt`.
