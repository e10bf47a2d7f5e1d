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
  lock detectors, pulsewidth loop --> band, rate, icp, preset, code M, sel
```

The divider taps the ring ahead of the modulator, so the duty correction never enters
the PLL. The modulator moves only the falling edge, and the converter senses the output
pin, so the output buffer's own duty error is inside the loop.

| Block | File | Circuit |
|---|---|---|
| Phase-frequency detector | `blocks/pfd.sp` | tri-state, with the `wide` phase-error flag |
| Charge pump | `blocks/cp.sp` | current steering, Icp = V/R on the filter's resistor type |
| Loop filter | `blocks/lf.sp` | second-order passive |
| Regulator | `blocks/ldo.sp` | two-stage amplifier, PMOS pass device |
| Ring | `blocks/ring.sp` | four pseudo-differential stages, 16 capacitor bands, level shifter |
| Divider | `blocks/div.sp` | TSPC ÷2, then ÷4, ÷5 or ÷6 |
| Converter | `blocks/pwc.sp` | 48 gated delay cells and 48 capture flops |
| Modulator | `blocks/pwm.sp` | coarse stages and switched-load fine steps |
| Output buffer | `blocks/obuf.sp` | tapered inverter chain |
| Logic | `rtl/*.sv` | ÷4 clock, pulsewidth loop, lock detectors |

Each block has a note in `doc/notes/` with its design, testbench, figures and the design
failures met on the way. The review of the plan is in `doc/design_review.rst`.

## Results

RESULTS

## Running it

The checks are made by `signoff`, the project's sign-off command, which must be
installed on the machine. Its last line is the verdict, and only `SIGNOFF PASS` means
the design is signed off. `SIGNOFF OPEN` means that every failure is on the list of
open items in `signoff/pending`. The benches also need ngspice, OpenVAF and Icarus
Verilog, and Python 3 with the packages in `requirements.txt`, which each make target
installs into `build/venv`.

| Command | What it does |
|---|---|
| `make lock` | the settling run at tt: prints the lock times, duty error and phase error, and writes `doc/img/lock.png` |
| `make test` | the project's own tests, `signoff lock` and the whole `signoff run signoff/telduty.toml` |

`make test` takes up to an hour on 8 cores, and `make lock` about half an hour on one.
To run one bench at one corner while you work, use
`signoff sim signoff/telduty.toml BENCH --corner tt`.
