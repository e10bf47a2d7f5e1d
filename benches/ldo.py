"""Regulator testbench, ring as the load"""

import re
import sys
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from model.measure import (MeasureError, band_max, bandwidth, crossings, margin_from_overshoot,  # noqa: E402
                           mean, phase_margin, step_overshoot, value_at, whole_periods)
from model.spice import NODE_SHUNT, Corner, SimError, run  # noqa: E402

LOW = 0.25
STEP_V = 0.010
BANDS = (0, 15)
NOISE_LOW, NOISE_HIGH = 1e6, 150e6
NOISE_POINTS = (1e6, 10e6, 150e6)

# Ring frequencies at each point of the window in bands 0 and 15, GHz, as this testbench
# measured them on commit a415c7f. The step timing of each point follows from them, so
# copy the frequencies it prints into this table when the ring or the regulator changes.
EXPECTED_GHZ = {
    "tt": ((0.105, 0.446), (0.562, 2.055), (1.221, 3.990), (1.823, 5.517)),
    "ss": ((0.170, 0.802), (0.437, 1.855), (0.761, 2.988), (1.071, 3.973)),
    "ff": ((0.059, 0.203), (0.825, 2.459), (2.113, 5.447), (3.163, 7.449)),
}

# Step timing. After the ring starts, vring settles with the regulator's slowest time
# constant, that of the Miller capacitor and its series resistor (0.6 ns, scaled by rfac
# and cfac), and four of them bring the tracking error within 0.1 mV. After the step,
# three are enough for the slope. Each window then holds whole periods of the ring, and
# is sized for a ring SLOW times slower than expected, so that a period fits at any
# phase. A single half period is not enough: at 40 steps a period the means of the two
# halves of a period alternate, and the slope read over one half period at the top of
# the tt window was 4 % high. The time step is a fiftieth of the period for the same
# reason, and with 17 to 26 steps a period the ripple on vring reads as overshoot.
TAIL = 0.6e-9
START_TAILS = 4
STEP_TAILS = 3
WINDOW_HALVES = 2
SLOW = 1.1
STEPS = 50
MIN_STEPS = 45

# Largest time step. At 50 ps the bottom of the window stops with a time step too small
# at every corner. Above the bottom, at ff (-40 C), the kit's gate-tunnelling model
# stopped the second point in band 0 at vctrl at 25 and 20 ps, and at tt the margin from
# the step there moved from 70.0 to 69.7 degrees between 25 and 12.5 ps.
CEILING = 25e-12
CEILING_ABOVE_BOTTOM = 12.5e-12
LONGEST = 240e-9
FINEST = 1e-12
TOP_RUN = ((1e-9, 2e-9), 2e-9, 5e-12)


def levels(corner):
    """Bottom of the window, the two thirds points and the top."""
    top = corner.vdd - 0.15
    span = top - LOW
    return [LOW, LOW + span / 3, LOW + 2 * span / 3, top]


def expected_period(corner, index, band):
    """Ring period that EXPECTED_GHZ gives for a point and band at this corner."""
    if corner.name not in EXPECTED_GHZ:
        raise SimError(f"no expected ring frequencies for corner {corner.name}")
    return 1e-9 / EXPECTED_GHZ[corner.name][index][BANDS.index(band)]


def settle_times(corner):
    """Settling before the first window and after the step."""
    tail = TAIL * corner.params["rfac"] * corner.params["cfac"]
    return START_TAILS * tail, STEP_TAILS * tail


def ceiling(index):
    """Largest time step at a point of the window."""
    return CEILING if index == 0 else CEILING_ABOVE_BOTTOM


def schedule(period, largest, settle):
    """Step time, windows before and after the step, stop and largest time step for a ring period.

    largest is the time step's ceiling, and settle holds the settling times before the
    first window and after the step.
    """
    if not (np.isfinite(period) and period > 0):
        raise MeasureError(f"a ring period of {period!r} s gives no step timing")
    window = (WINDOW_HALVES + 1) * SLOW * period / 2
    start, after_step = settle
    step_time = start + window
    after = (step_time + after_step, step_time + after_step + window)
    if after[1] > LONGEST:
        raise MeasureError(f"a ring period of {period * 1e9:.3g} ns needs a run of {after[1] * 1e9:.3g} ns "
                           f"for whole periods, longer than {LONGEST * 1e9:g} ns")
    if period / STEPS < FINEST:
        raise MeasureError(f"a ring period of {period * 1e12:.3g} ps needs a time step below {FINEST * 1e12:g} ps")
    return step_time, (start, step_time), after, after[1], min(largest, period / STEPS)


def run_period(edges, name):
    """Ring period over a whole run, from the median half period."""
    if edges.size < 3:
        raise MeasureError(f"{name}: the run holds {edges.size} edges of the ring, too few for its period")
    return 2 * float(np.median(np.diff(edges)))


def halves_in(edges, window):
    """Whole half periods inside a window."""
    return max(int(np.sum((edges >= window[0]) & (edges <= window[1]))) - 1, 0)


def bits(corner, band):
    return "\n".join(f"Vb{bit} b{bit} 0 {corner.vdd if (band >> bit) & 1 else 0.0:g}" for bit in range(4))


def ring_deck(corner, name, vctrl, band, ic_level, stop, max_step):
    """Regulator feeding the transistor ring."""
    ic = []
    for stage in range(4):
        high = stage % 2 == 0
        ic.append(f"v(xring.p{stage})={ic_level if high else 0:g}")
        ic.append(f"v(xring.n{stage})={0 if high else ic_level:g}")
    return f"""* regulator {name}
.include {corner.header}
{corner.cells(["ldo", "ring"])}
Vdd vdd 0 {{vdd}}
* level shifter and band inverters on their own supply, so that vdd carries the regulator alone
Vddring vddring 0 {{vdd}}
Ven en 0 {{vdd}}
Vctrl ctrl 0 {vctrl}
Rctrl ctrl vctrl 1k
Xreg vctrl en reg vdd 0 ldo
* zero-volt ammeter for the ring current
Vsense reg vring 0
{bits(corner, band)}
Xring vring b3 b2 b1 b0 outp outn vddring 0 ring
Coutp outp 0 5f
Coutn outn 0 5f
{NODE_SHUNT}
* source stepping finds the operating point in a fifth of the iterations of gmin stepping
.options gminsteps=0
.ic {" ".join(ic)}
.control
set num_threads=1
tran 1p {stop:.6e} 0 {max_step:g}
write {name}.raw v(vring) v(vctrl) i(vsense) i(vdd) v(xring.p3) v(xring.n3)
rusage all
.endc
.end
"""


def half_periods(result):
    """Crossings of the last stage's two sides, two a period."""
    t = result["time"]
    difference = result["xring.p3"] - result["xring.n3"]
    return np.sort(np.concatenate([crossings(t, difference, 0.0, "rise"),
                                   crossings(t, difference, 0.0, "fall")]))


def window_figures(result, edges, window, vdd):
    """Means over the whole periods inside a window."""
    first, last, count = whole_periods(edges, *window)
    t = result["time"]
    ring = mean(t, result["i(vsense)"], first, last)
    return {
        "span": (first, last),
        "vring": mean(t, result["vring"], first, last),
        "vctrl": mean(t, result["vctrl"], first, last),
        "ring_a": ring,
        "freq": count / (2 * (last - first)),
        "power": (-mean(t, result["i(vdd)"], first, last) - ring) * vdd,
    }


def simulate(corner, name, deck, max_step):
    """Run deck(max_step); on a time-step failure try once more at half the step."""
    for attempt in range(2):
        try:
            result = run(deck(max_step), name, corner.directory)
        except SimError:
            log = Path(corner.directory) / f"{name}.log"
            if attempt or not log.is_file() or "Timestep too small; time" not in log.read_text(errors="replace"):
                raise
            print(f"{name}: time step too small at {max_step * 1e12:.1f} ps, rerun at half the step", flush=True)
            max_step /= 2
            continue
        print(result.report(), flush=True)
        return result


def ring_step(corner, level, index, band, period=None):
    """Step the control by STEP_V with the ring running; return the ring's load and the damping.

    The step's timing follows the expected ring period of the point, or the period given.
    """
    name = f"step_l{index}_b{band}"
    period = expected_period(corner, index, band) if period is None else period
    settle = settle_times(corner)
    for attempt in range(3):
        step_time, before, after, stop, max_step = schedule(period, ceiling(index), settle)
        vctrl = (f"pwl(0 {level:.6f} {step_time:.6e} {level:.6f} "
                 f"{step_time + 10e-12:.6e} {level + STEP_V:.6f})")
        result = simulate(corner, name, lambda step: ring_deck(corner, name, vctrl, band, level, stop, step), max_step)
        edges = half_periods(result)

        # a ring far slower than expected leaves too few edges for its period, so guess twice the run
        if edges.size < 3 and attempt == 0:
            print(f"{name}: {edges.size} ring edges in {stop * 1e9:.1f} ns against a {period * 1e9:.3f} ns "
                  f"period expected, rerun for a period of {2 * stop * 1e9:.1f} ns", flush=True)
            period = 2 * stop
            continue

        measured = run_period(edges, name)
        short = min(halves_in(edges, before), halves_in(edges, after)) < WINDOW_HALVES
        coarse = measured / max_step < MIN_STEPS
        if not (short or coarse):
            break
        if attempt == 2:
            raise MeasureError(f"{name}: ring period {measured * 1e9:.3f} ns leaves a window without a whole "
                               f"period or a time step of {max_step * 1e12:.2f} ps too coarse")
        timing, following = "the measured period", measured

        # At the bottom of the window the step can speed the ring up by a third, and then the
        # median period undersizes the first window, so the last try takes the longest half period.
        if attempt == 1:
            timing, following = "the longest half period", max(measured, 2 * float(np.max(np.diff(edges))))
        print(f"{name}: ring period {measured * 1e9:.3f} ns against {period * 1e9:.3f} ns expected, "
              f"rerun with the timing of {timing}", flush=True)
        period = following

    start = window_figures(result, edges, before, corner.vdd)
    end = window_figures(result, edges, after, corner.vdd)
    width = 1 / (8 * start["freq"])
    overshoot, moved = step_overshoot(result["time"], result["vring"], step_time,
                                      start["span"], end["span"], width)
    if not 0.5 * STEP_V < moved < 1.5 * STEP_V:
        raise MeasureError(f"{name}: vring moved {moved * 1e3:.2f} mV for a {STEP_V * 1e3:g} mV step")
    point = {
        "level": level, "band": band, "name": name,
        "vring": start["vring"], "ring_a": start["ring_a"], "freq": start["freq"],
        "g": (end["ring_a"] - start["ring_a"]) / (end["vring"] - start["vring"]),
        "csw": start["ring_a"] / (start["vring"] * start["freq"]),
        "track": start["vring"] - start["vctrl"],
        "power": start["power"],
        "overshoot": overshoot,
        "pm_step": margin_from_overshoot(overshoot),
    }
    if point["g"] <= 0 or point["ring_a"] <= 0:
        raise MeasureError(f"{name}: ring current {point['ring_a']:g} A and slope {point['g']:g} S")
    print(f"{name}: control {level:.4f} V, band {band}: ring {point['freq'] / 1e9:.3f} GHz, "
          f"{point['ring_a'] * 1e3:.4f} mA, slope {point['g'] * 1e3:.2f} mS, "
          f"switched {point['csw'] * 1e15:.0f} fF, tracking {point['track'] * 1e3:.2f} mV, "
          f"overshoot {overshoot * 100:.1f} %, margin from the step {point['pm_step']:.1f} deg", flush=True)
    return point


def top_run(corner):
    """Control held at vdd with the fastest band running: the highest vring."""
    window, stop, max_step = TOP_RUN
    name = "top_b15"
    result = simulate(corner, name, lambda step: ring_deck(corner, name, f"{corner.vdd:g}", 15, corner.vdd - 0.1,
                                                           stop, step), max_step)
    figures = window_figures(result, half_periods(result), window, corner.vdd)
    print(f"{name}: control at vdd, band 15: vring {figures['vring']:.4f} V, ring "
          f"{figures['freq'] / 1e9:.3f} GHz, {figures['ring_a'] * 1e3:.3f} mA", flush=True)
    return figures


def inner_nodes(corner, cell):
    """Nets inside a cell, from the netlist that signoff wrote or, for a cell it left out, from blocks/."""
    pattern = rf"^\s*\.subckt\s+{cell}\s+([^\n]*)\n(.*?)^\s*\.ends"
    match = None
    for path in (corner.netlist, ROOT / "blocks" / f"{cell}.sp"):
        match = re.search(pattern, path.read_text().lower(), re.M | re.S) if path.is_file() else None
        if match:
            break
    if not match:
        raise SimError(f"cell {cell} is neither in {corner.netlist} nor in blocks/")
    ports = set(match.group(1).split())
    nodes = set()
    for line in match.group(2).splitlines():
        fields = line.split("$")[0].split()
        if not fields:
            continue
        count = {"n": 4, "r": 2, "c": 2}.get(fields[0][0])
        if count:
            nodes.update(fields[1:1 + count])
    return sorted(nodes - ports)


def ac_deck(corner, points):
    """Loop gain, closed loop and output noise with the equivalent load of each point.

    Each point's own operating point is handed back as the node set of its analyses,
    because ngspice otherwise repeats a slow gmin stepping before every one of them.
    """
    nodes = inner_nodes(corner, "ldo")
    keep = "\n".join(f"alterparam ns_{node} = $&v(xreg.{node})" for node in nodes)
    analyses = []
    for index, point in enumerate(points):
        analyses.append(f"""
alterparam ldv = {point['vring']:.6e}
alterparam ldi = {point['ring_a']:.6e}
alterparam ldg = {point['g']:.6e}
alterparam ldc = {point['csw']:.6e}
alterparam ldctrl = {point['level']:.6e}
reset
op
{keep}
destroy all
reset
alter vctrl ac = 1
ac dec 20 1e5 1e11
wrdata closed{index}.txt v(vring) i(vctrl)
alter vctrl ac = 0
noise v(vring) vctrl dec 20 {NOISE_LOW:g} {NOISE_HIGH * 1.2:g}
setplot noise1
wrdata noise{index}.txt onoise_spectrum
destroy noise1 noise2
setplot const
alter r.xreg.rs resistance = 1e15
alter cb capacitance = 1
alter vinj ac = 1
ac dec 20 1e5 1e11
wrdata loop{index}.txt v(vring) v(xreg.fb)
alter vinj ac = 0
alter cb capacitance = 1e-18
alter r.xreg.rs resistance = {2 * corner.params['rfac']:g}
destroy all
""")
    return f"""* regulator small signal
.include {corner.header}
{corner.cells(["ldo"])}
.param ldv=0.4 ldi=0.1m ldg=1m ldc=100f ldctrl=0.4
.param {" ".join(f"ns_{node}={corner.vdd / 2:g}" for node in nodes)}
.nodeset {" ".join(f"v(xreg.{node})={{ns_{node}}}" for node in nodes)}
Vdd vdd 0 {{vdd}}
Ven en 0 {{vdd}}
Vctrl vctrl 0 dc {{ldctrl}} ac 0
Xreg vctrl en vring vdd 0 ldo
* ring: mean current, slope and switched capacitance from its own run
Bring vring 0 i = {{ldg * 2m}} * ln(1 + exp((v(vring) - {{ldv}} + {{ldi / ldg}}) / 2m))
Cring vring 0 {{ldc}}
* open the loop at the sense line: Rs opened, fb held at its level through Lb and driven through Cb
Lb vring xreg.fb 1e3
Cb xreg.fb inj 1e-18
Vinj inj 0 dc 0 ac 0
.control
set num_threads=1
{"".join(analyses)}
reset
* With ss devices at -40 C the disabled operating point needs node shunts. They are
* set here, after the small-signal analyses, so that those stay as they were.
option rshunt=1e9
alter ven dc = 0
op
let supply = -i(vdd)
echo "disabled $&v(vring) $&supply"
rusage all
.endc
.end
"""


def read_columns(path, complex_vectors):
    """wrdata output: frequency, then real and imaginary parts (or one value) per vector."""
    try:
        table = np.loadtxt(path, ndmin=2)
    except (OSError, ValueError) as error:
        raise SimError(f"{path.name} cannot be read: {error}") from None
    width = 3 * complex_vectors if complex_vectors else 2
    if table.shape[0] < 2 or table.shape[1] != width:
        raise SimError(f"{path.name} holds {table.shape} values, not columns of {width}")
    if complex_vectors == 0:
        return table[:, 0], [table[:, 1]]
    return table[:, 0], [table[:, 3 * k + 1] + 1j * table[:, 3 * k + 2] for k in range(complex_vectors)]


def small_signal(corner, points):
    name = "small_signal"
    result = run(ac_deck(corner, points), name, corner.directory, raw=False)
    print(result.report(), flush=True)
    directory = Path(corner.directory)
    disabled = None
    for line in result.log.splitlines():
        fields = line.split()
        if fields[:1] == ["disabled"] and len(fields) == 3:
            disabled = (float(fields[1]), float(fields[2]))
    if disabled is None:
        raise SimError(f"{name}: the log holds no disabled operating point")

    for index, point in enumerate(points):
        freq, (closed, source) = read_columns(directory / f"closed{index}.txt", 2)
        loop_freq, (output, feedback) = read_columns(directory / f"loop{index}.txt", 2)
        noise_freq, (noise,) = read_columns(directory / f"noise{index}.txt", 0)
        point["pm_ac"], point["crossover"] = phase_margin(loop_freq, -output / feedback)
        point["bw"] = bandwidth(freq, closed)
        at = np.nonzero(np.isclose(freq, 100e6, rtol=1e-6))[0]
        if at.size != 1:
            raise SimError(f"closed{index}.txt has no point at 100 MHz")
        point["cin"] = -np.imag(source[at[0]]) / (2 * np.pi * 100e6)
        point["noise_max"] = band_max(noise_freq, noise, NOISE_LOW, NOISE_HIGH)
        point["noise"] = [value_at(noise_freq, noise, f) for f in NOISE_POINTS]
        point["pm"] = min(point["pm_ac"], point["pm_step"])
        print(f"{point['name']}: loop margin {point['pm_ac']:.1f} deg at {point['crossover'] / 1e6:.0f} MHz, "
              f"bandwidth {point['bw'] / 1e6:.0f} MHz, "
              f"noise {' '.join(f'{v * 1e9:.2f}' for v in point['noise'])} nV/rtHz at 1, 10, 150 MHz, "
              f"largest {point['noise_max'] * 1e9:.2f}", flush=True)
    return disabled


def startup_deck(corner, points, level, max_step):
    """Enable at 5 ns with the control at the top and the ring's current law as the load."""
    table = {0.0: 0.0}
    for point in points:
        table[point["vring"]] = max(table.get(point["vring"], 0.0), point["ring_a"])
    top = max(points, key=lambda point: point["vring"])
    table[corner.vdd] = top["ring_a"] + top["g"] * (corner.vdd - top["vring"])
    pairs = ", ".join(f"{v:.6e}, {i:.6e}" for v, i in sorted(table.items()))
    csw = max(point["csw"] for point in points)
    return f"""* regulator start-up
.include {corner.header}
{corner.cells(["ldo"])}
Vdd vdd 0 {{vdd}}
Ven en 0 pwl(0 0 5n 0 6n {corner.vdd:g})
Vctrl ctrl 0 {level:.6f}
Rctrl ctrl vctrl 1k
Xreg vctrl en vring vdd 0 ldo
Bring vring 0 i = pwl(v(vring), {pairs})
Cring vring 0 {csw:.6e}
.control
set num_threads=1
tran 50p 150n 0 {max_step:g}
write startup.raw v(vring)
rusage all
.endc
.end
"""


def startup(corner, points, level):
    result = simulate(corner, "startup", lambda step: startup_deck(corner, points, level, step), 50e-12)
    t = result["time"]
    v = result["vring"]
    final = mean(t, v, 130e-9, 150e-9)
    outside = np.nonzero(np.abs(v - level) > 10e-3)[0]
    if outside.size == 0 or t[outside[-1]] < 5.5e-9:
        raise MeasureError("vring sat at the control level before enable")
    if outside[-1] == t.size - 1:
        raise MeasureError(f"vring is at {v[-1]:.4f} V at the end of the start-up run, not within 10 mV of {level:.4f} V")
    settled = t[outside[-1]] - 5.5e-9
    print(f"start-up at {level:.3f} V: within 10 mV after {settled * 1e9:.1f} ns, "
          f"peak {v.max():.4f} V, final {final:.4f} V", flush=True)
    return settled, float(v.max())


def main():
    corner = Corner()
    steps = levels(corner)
    print(f"regulator at {corner.name}: window {LOW:.3f} to {steps[-1]:.3f} V, "
          f"points {' '.join(f'{v:.4f}' for v in steps)}", flush=True)

    # step the control with the ring running at each point and in both end bands
    points = [ring_step(corner, level, index, band) for index, level in enumerate(steps) for band in BANDS]

    # margin, bandwidth and noise with each point's equivalent load
    off_vring, off_supply = small_signal(corner, points)
    top = top_run(corner)
    settled, peak = startup(corner, points, steps[-1])

    upper = [point for point in points if point["level"] > LOW]
    print(f"disabled: vring {off_vring * 1e3:.1f} mV, {off_supply * corner.vdd * 1e6:.1f} uW")
    print(f"pm_ring_deg = {min(point['pm'] for point in points):.2f}")
    print(f"pm_step_deg = {min(point['pm_step'] for point in points):.2f}")
    print(f"pm_ac_deg = {min(point['pm_ac'] for point in points):.2f}")
    print(f"noise_max_nv = {max(point['noise_max'] for point in points) * 1e9:.3f}")
    for index, frequency in enumerate(NOISE_POINTS):
        print(f"noise_{frequency / 1e6:.0f}m_nv = {max(point['noise'][index] for point in points) * 1e9:.3f}")
    print(f"bw_min_mhz = {min(point['bw'] for point in upper) / 1e6:.1f}")
    print(f"track_mv = {max(abs(point['track']) for point in points) * 1e3:.3f}")
    print(f"power_uw = {max(point['power'] for point in points) * 1e6:.1f}")
    print(f"cin_ff = {max(point['cin'] for point in points) * 1e15:.2f}")
    print(f"startup_ns = {settled * 1e9:.2f}")
    print(f"startup_peak_v = {peak:.4f}")
    print(f"vring_max_v = {top['vring']:.4f}")
    print(f"ring_max_ghz = {top['freq'] / 1e9:.3f}")
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except (SimError, MeasureError) as error:
        print(f"regulator bench failed: {error}", file=sys.stderr)
        sys.exit(1)
