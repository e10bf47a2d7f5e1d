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
MID_CODE = 32
EDGE = 20e-12
CLOCK_DELAY = 20e-12
SOURCE_RISE = CLOCK_DELAY + EDGE / 2
SETTLE = 11

# A change this early in a cycle waits for the code bank, so the next cycle has the new
# code in every stage.
SAFE = 0.2
PHASES = 8
STEPS = [(31, 32), (15, 16), (47, 48), (7, 8)]
JUMPS = [(32, 48), (0, 63)]

# Step ceiling and print step. A 4 ps step put 1 ps of noise on the edges, and at ff the
# kit model stops with "timestep too small" from 3 ps on.
STEP = 2e-12

# Every source reaches a gate through this RC (10 ps). At ff a gate driven straight from a
# source, or from the squared sine used before, stopped the run at a 2 ps step.
SOURCE_R = 5e3
SOURCE_C = 2e-15


def schedule():
    """Code changes as (cycle, phase, code), and the cycles that each part of the run measures.

    A change at phase p of cycle n comes n + p periods after the source's first rising
    edge. The sweep steps through every code, one cycle each, at the safe phase, so cycle
    n + 1 holds the new code alone. The phase sweep then moves each pair of codes up at
    one of 8 phases and back down half a period later, one phase a cycle, so every phase
    sees both directions and the bank samples one change a cycle.
    """
    changes = [(0, SAFE, 0)]
    sweep = {}
    cycle = SETTLE
    for code in range(1, CODES):
        changes.append((cycle - 1, SAFE, code))
        sweep[code] = cycle
        cycle += 1
    sweep[0] = SETTLE - 1

    # Hold the low code for a cycle before each pair, because the first edge after a long
    # jump lands up to 0.7 ps from the settled one (ff) and belongs to that jump.
    # Offset each pair's phases by a sixth of their spacing, so that the six pairs together
    # change the code every 5.8 ps of the period and no window between two phases goes untried.
    pairs = STEPS + JUMPS
    blocks = []
    for number, (low, high) in enumerate(pairs):
        changes.append((cycle, SAFE, low))
        cycle += 2
        first = cycle
        for index in range(PHASES):
            phase = (index + (number + 0.5) / len(pairs)) / PHASES
            changes.append((cycle, phase, high))
            changes.append((cycle, phase + 0.5, low))
            cycle += 1
        blocks.append((low, high, first, cycle + 1))
        cycle += 1
    return changes, sweep, blocks, cycle + 1


def code_sources(changes):
    """One PWL source per code bit, each through the source RC."""
    lines = []
    for bit in range(BITS):
        points = [(0.0, changes[0][2] >> bit & 1)]
        for cycle, phase, code in changes[1:]:
            level = code >> bit & 1
            if level == points[-1][1]:
                continue
            start = SOURCE_RISE + (cycle + phase) * PERIOD - EDGE / 2
            points += [(start, points[-1][1]), (start + EDGE, level)]
        pwl = " ".join(f"{time:.6e} {{{level}*vdd}}" for time, level in points)
        lines.append(f"Vm{bit} mdrv{bit} 0 pwl({pwl})")
        lines.append(f"Rm{bit} mdrv{bit} m{bit} {SOURCE_R:g}")
        lines.append(f"Cm{bit} m{bit} 0 {SOURCE_C:g}")
    return "\n".join(lines)


def deck(corner, changes, cycles):
    stop = (cycles + 2) * PERIOD
    high = PERIOD / 2 - EDGE
    return f"""* modulator code and phase sweep
.include {corner.header}
{corner.cells(["pwm", "obuf"])}

* supplies, with the modulator and buffer on a source of their own
Vdd vdd 0 pwl(0 0 10p {{vdd}})
Vdut vdut 0 pwl(0 0 10p {{vdd}})

* clock, smoothed by the source RC and squared by a kit inverter pair
Vsrc src 0 pulse(0 {{vdd}} {CLOCK_DELAY:.4e} {EDGE:.4e} {EDGE:.4e} {high:.6e} {PERIOD:.6e})
Rsrc src srcrc {SOURCE_R:g}
Csrc srcrc 0 {SOURCE_C:g}
Np1 mid srcrc vdd vdd pmos_lvt l=20n nfin=4
Nn1 mid srcrc 0 0 nmos_lvt l=20n nfin=2
Np2 in mid vdd vdd pmos_lvt l=20n nfin=8
Nn2 in mid 0 0 nmos_lvt l=20n nfin=4
Cmid mid 0 {{cwire}}
Cin in 0 {{cwire}}

* divider's clock input, about 20 fins of gate
Nkp divload in vdd vdd pmos_lvt l=20n nfin=10
Nkn divload in 0 0 nmos_lvt l=20n nfin=10
Cw5 divload 0 {{cwire}}

* code bits
{code_sources(changes)}

* modulator and buffer
Xpwm in m5 m4 m3 m2 m1 m0 shaped vdut 0 pwm
Xobuf shaped clk_out vdut 0 obuf

* pin load and the converter's input
Cload clk_out 0 {{cload}}
Nlp sense clk_out vdd vdd pmos_lvt l=20n nfin=4
Nln sense clk_out 0 0 nmos_lvt l=20n nfin=4
Cw4 sense 0 {{cwire}}

* The bias and the loads' bottom plates have no DC path while a switch is open, so the run
* starts from zero with the supplies ramped.
.options method=trap
.control
set num_threads=1
tran {STEP:.3e} {stop:.5e} 0 {STEP:.3e} uic
write modulator.raw v(in) v(clk_out) i(vdut)
rusage all
.endc
.end
"""


def cycle_edges(time, clock, output, level):
    """Input rising edge, output rise and output fall of every input cycle that has them.

    Each output rise is paired with the last input rise before it, and each output fall
    with the output rise before it. Cycles with no output edges get NaN.
    """
    inputs = crossings(time, clock, level, "rise")
    rises = crossings(time, output, level, "rise")
    falls = crossings(time, output, level, "fall")
    if inputs.size < 2 or rises.size < 2 or falls.size < 2:
        raise MeasureError(f"{inputs.size} input, {rises.size} rising and {falls.size} falling edges")
    rise = np.full(inputs.size, np.nan)
    fall = np.full(inputs.size, np.nan)
    for edge in rises:
        cycle = np.searchsorted(inputs, edge) - 1
        if cycle < 0:
            continue
        later = falls[falls > edge]
        if not np.isnan(rise[cycle]):
            raise MeasureError(f"two output rises in input cycle {cycle}")
        rise[cycle] = edge - inputs[cycle]
        if later.size:
            fall[cycle] = later[0] - inputs[cycle]
    return inputs, rise, fall


def excess(values, bound_a, bound_b):
    """Largest distance of any value outside the interval between two bounds, 0 inside."""
    values = np.asarray(values, dtype=float)
    if values.size == 0 or not np.all(np.isfinite(values)):
        raise MeasureError("an edge is missing")
    low, high = min(bound_a, bound_b), max(bound_a, bound_b)
    return float(max(0.0, np.max(low - values), np.max(values - high)))


def power(result, vdd, start, stop):
    """Mean power of the modulator and buffer between two times."""
    time = result["time"]
    current = result["i(vdut)"]
    inside = (time >= start) & (time <= stop)
    if np.count_nonzero(inside) < 10:
        raise MeasureError("too few time points in the power window")
    mean = np.trapezoid(current[inside], time[inside]) / (time[inside][-1] - time[inside][0])
    return -mean * vdd


def main():
    # run the sweep and the phase sweep in one deck
    corner = Corner()
    changes, sweep, blocks, cycles = schedule()
    print(f"modulator at {corner.name}: {CODES} codes, then {len(STEPS)} steps and {len(JUMPS)} jumps "
          f"at {PHASES} phases, {cycles} periods at {FREQUENCY / 1e9:.1f} GHz", flush=True)
    result = run(deck(corner, changes, cycles), "modulator", corner.directory)
    print(result.report(), flush=True)

    # pair the edges with their input cycles
    inputs, rise, fall = cycle_edges(result["time"], result["in"], result["clk_out"], corner.vdd / 2)
    last = max(max(sweep.values()), max(block[3] for block in blocks))
    if inputs.size <= last or np.any(np.isnan(fall[SETTLE - 1:last + 1])):
        raise MeasureError(f"no output edges for some of the cycles {SETTLE - 1} to {last}")
    if np.nanmax(rise[SETTLE - 1:last + 1]) > PERIOD:
        raise MeasureError("the rising-edge delay exceeds a period, so cycles cannot be paired")

    # list the settled edges of each code
    ps = 1e12
    code_rise = np.array([rise[sweep[code]] for code in range(CODES)])
    code_fall = np.array([fall[sweep[code]] for code in range(CODES)])
    duty = (code_fall - code_rise) / PERIOD * 100
    print("code  rise_ps  fall_ps  duty_pct")
    for code in range(CODES):
        print(f"{code:4d}  {code_rise[code] * ps:7.2f}  {code_fall[code] * ps:7.2f}  {duty[code]:8.2f}")

    # check every cycle of the phase sweep against its pair's settled edges
    worst_land = 0.0
    for low, high, first, end in blocks:
        window = fall[first:end]
        land = excess(window, code_fall[low], code_fall[high])
        phases = [(SOURCE_RISE + (cycle + phase) * PERIOD - inputs[cycle]) / PERIOD
                  for cycle, phase, _ in changes if first <= cycle < end - 1]
        print(f"{low:2d} <-> {high:2d}: falling edges {np.min(window) * ps:.2f} to {np.max(window) * ps:.2f} ps, "
              f"settled {code_fall[low] * ps:.2f} and {code_fall[high] * ps:.2f} ps, "
              f"outside by {land * ps:.3f} ps; changes at {min(phases):.3f} to {max(phases):.3f} "
              f"of a period after the input rises", flush=True)
        worst_land = max(worst_land, land)

    # reduce to figures
    steps = np.diff(code_fall) * ps
    moves = np.abs(np.diff(rise[SETTLE - 1:last + 1])) * ps
    middle = code_fall[MID_CODE]
    figures = {
        "rise_step_ps": np.max(moves),
        "rise_span_ps": np.ptp(rise[SETTLE - 1:last + 1]) * ps,
        "land_excess_ps": worst_land * ps,
        "step_ps_max": steps.max(),
        "step_ps_min": steps.min(),
        "step_ps_mean": steps.mean(),
        "step_pct": np.max(np.abs(np.diff(duty))),
        "duty_min_pct": duty[0],
        "duty_max_pct": duty[-1],
        "duty_mid_pct": duty[MID_CODE],
        "range_ps": np.ptp(code_fall) * ps,
        "range_low_ps": (middle - code_fall.min()) * ps,
        "range_high_ps": (code_fall.max() - middle) * ps,
        "delay_ps": code_rise[MID_CODE] * ps,
        "power_uw": power(result, corner.vdd, inputs[sweep[MID_CODE]], inputs[sweep[MID_CODE] + 1]) * 1e6,
    }
    for name, value in figures.items():
        print(f"{name} = {value:.4g}")


if __name__ == "__main__":
    try:
        main()
    except (SimError, MeasureError) as error:
        print(f"modulator bench failed: {error}", file=sys.stderr)
        sys.exit(1)
