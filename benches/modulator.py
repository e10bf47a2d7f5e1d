"""Pulsewidth modulator testbench"""

import sys
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from model.measure import MeasureError, crossings  # noqa: E402
from model.spice import Corner, SimError, run  # noqa: E402

FREQUENCY = 3.6e9
PERIOD = 1 / FREQUENCY
CODES = 64
BITS = 6
SETTLE = 3
PER_CODE = 2
CODE_AT = 280e-12
POWER_AT = 200e-12
MID_CODE = 32
EDGE = 20e-12


def code_time(code):
    """When the code sources step to a code."""
    return (SETTLE + PER_CODE * code) * PERIOD + CODE_AT


def code_sources():
    """One PWL source per code bit: code k holds for PER_CODE periods after SETTLE periods of code 0."""
    lines = []
    for bit in range(BITS):
        points = [(0.0, 0)]
        for code in range(1, CODES):
            level = (code >> bit) & 1
            if level == points[-1][1]:
                continue
            start = code_time(code)
            points += [(start, points[-1][1]), (start + EDGE, level)]
        pwl = " ".join(f"{time:.5e} {{{level}*vdd}}" for time, level in points)
        lines.append(f"Vm{bit} mdrv{bit} 0 pwl({pwl})")
        lines.append(f"Rm{bit} mdrv{bit} m{bit} 1k")
    return "\n".join(lines)


def deck(corner):
    stop = (SETTLE + PER_CODE * CODES + 2) * PERIOD
    high = PERIOD / 2 - EDGE
    return f"""* modulator code sweep
.include {corner.header}
{corner.cells(["pwm", "obuf"])}

* supplies, with the modulator and buffer on a source of their own
Vdd vdd 0 {{vdd}}
Vdut vdut 0 {{vdd}}

* clock through an inverter pair sized like the ring's output drivers
Vsrc src 0 pulse(0 {{vdd}} 20p {EDGE:.4e} {EDGE:.4e} {high:.5e} {PERIOD:.5e})
Rsrc src ck1 500
Nd1p ck2 ck1 vdd vdd pmos_lvt l=40n nfin=4
Nd1n ck2 ck1 0 0 nmos_lvt l=40n nfin=3
Nd2p in ck2 vdd vdd pmos_lvt l=40n nfin=10
Nd2n in ck2 0 0 nmos_lvt l=40n nfin=6
Cw1 ck1 0 {{cwire}}
Cw2 ck2 0 {{cwire}}
Cw3 in 0 {{cwire}}

* divider's clock input, about 20 fins of gate
Nkp divload in vdd vdd pmos_lvt l=20n nfin=10
Nkn divload in 0 0 nmos_lvt l=20n nfin=10
Cw5 divload 0 {{cwire}}

* code bits
{code_sources()}

* modulator and buffer
* The output latch starts cleared, because output edges are paired with input edges by count.
.ic v(shaped)=0
Xpwm in m5 m4 m3 m2 m1 m0 shaped vdut 0 pwm
Xobuf shaped clk_out vdut 0 obuf

* pin load and the converter's input
Cload clk_out 0 {{cload}}
Nlp sense clk_out vdd vdd pmos_lvt l=20n nfin=4
Nln sense clk_out 0 0 nmos_lvt l=20n nfin=4
Cw4 sense 0 {{cwire}}

* A 1 ps step ceiling keeps the edge times within 0.01 ps of a 0.4 ps run.
.control
tran 0.5p {stop:.5e} 0 1p
write modulator.raw v(in) v(clk_out) i(vdut)
rusage all
.endc
.end
"""


def sweep(result, vdd):
    """Rise and fall of clk_out against the input's rising edge, one pair for each code.

    The rising-edge delay is longer than a period, so output edges are paired with input
    edges by count: the latch starts cleared and each input cycle gives one output cycle.
    """
    time = result["time"]
    level = vdd / 2
    inputs = crossings(time, result["in"], level, "rise")
    rises = crossings(time, result["clk_out"], level, "rise")
    falls = crossings(time, result["clk_out"], level, "fall")
    last = SETTLE + PER_CODE * CODES - 1
    if min(inputs.size, rises.size, falls.size) <= last:
        raise MeasureError(f"{inputs.size} input, {rises.size} rising and {falls.size} falling edges "
                           f"for {last + 1} cycles")
    rises, falls, inputs = rises[:last + 1], falls[:last + 1], inputs[:last + 1]
    if np.any(falls < rises) or np.any(rises[1:] < falls[:-1]):
        raise MeasureError("output edges do not alternate")
    delay = rises - inputs
    if np.ptp(delay[SETTLE:]) > 0.1 * PERIOD:
        raise MeasureError(f"rising-edge delay wanders over {np.ptp(delay[SETTLE:]) * 1e12:.1f} ps")

    cycles = SETTLE + PER_CODE * np.arange(CODES) + PER_CODE - 1
    input_falls = crossings(time, result["in"], level, "fall")
    input_high = np.array([input_falls[input_falls > edge][0] - edge for edge in inputs[cycles]])
    return delay[cycles], (falls - inputs)[cycles], input_high


def power(result, vdd, start):
    """Mean power of the modulator and buffer over one whole period from start."""
    time = result["time"]
    current = result["i(vdut)"]
    inside = (time >= start) & (time <= start + PERIOD)
    if np.count_nonzero(inside) < 10:
        raise MeasureError("too few time points in the power period")
    mean = np.trapezoid(current[inside], time[inside]) / (time[inside][-1] - time[inside][0])
    return -mean * vdd


def main():
    # sweep every code in one run
    corner = Corner()
    print(f"modulator at {corner.name}: {CODES} codes, {PER_CODE} periods each at {FREQUENCY / 1e9:.1f} GHz",
          flush=True)
    result = run(deck(corner), "modulator", corner.directory)
    print(result.report(), flush=True)

    # list the edges of each code
    rise, fall, input_high = sweep(result, corner.vdd)
    ps = 1e12
    duty = (fall - rise) / PERIOD * 100
    print("code  rise_ps  fall_ps  duty_pct")
    for code in range(CODES):
        print(f"{code:4d}  {rise[code] * ps:7.2f}  {fall[code] * ps:7.2f}  {duty[code]:8.2f}")

    # reduce to figures
    rise_steps = np.diff(rise) * ps
    fall_steps = np.diff(fall) * ps
    figures = {
        "rise_step_ps": np.max(np.abs(rise_steps)),
        "rise_span_ps": (rise.max() - rise.min()) * ps,
        "step_ps_max": fall_steps.max(),
        "step_ps_min": fall_steps.min(),
        "step_ps_mean": fall_steps.mean(),
        "step_pct": np.max(np.abs(np.diff(duty))),
        "duty_min_pct": duty[0],
        "duty_max_pct": duty[-1],
        "duty_mid_pct": duty[MID_CODE],
        "input_duty_pct": input_high[MID_CODE] / PERIOD * 100,
        "range_ps": (fall.max() - fall.min()) * ps,
        "delay_ps": rise[MID_CODE] * ps,
        "power_uw": power(result, corner.vdd, code_time(MID_CODE) + POWER_AT) * 1e6,
    }
    for name, value in figures.items():
        print(f"{name} = {value:.4g}")


if __name__ == "__main__":
    try:
        main()
    except (SimError, MeasureError) as error:
        print(f"modulator bench failed: {error}", file=sys.stderr)
        sys.exit(1)
