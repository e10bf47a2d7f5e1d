"""Ring oscillator testbench: tuning, lock points and start-up through the regulator"""

import sys
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from model.measure import MeasureError, crossings, kvco  # noqa: E402
from model.spice import Corner, SimError, run  # noqa: E402

RATES = (2.4e9, 3.0e9, 3.6e9)
LOW = 0.25
BANDS = 16
STEP_V = 0.010
SETTLE_START = 2.5e-9
SETTLE_TOP = 5e-9
SETTLE_STEP = 2.5e-9

# Time for the regulator to recover from a band change, and the span measured
# after it for bands 0 and 15 at each control level (at least 1.3 times 5/8 of
# the longest period seen at any corner)
GUARD = {"low": 4e-9, "mid": 0.5e-9, "top": 0.5e-9}
WINDOW = {"low": (10.5e-9, 4.0e-9), "mid": (1.2e-9, 0.5e-9), "top": (0.75e-9, 0.35e-9)}

# Gray order, so that a single bit changes between windows
GRAY = [band ^ (band >> 1) for band in range(16)]

RING_NODES = [f"{side}{stage}" for stage in range(4) for side in "pn"]


def window(level, band):
    slow, fast = WINDOW[level]
    return GUARD[level] + slow + (fast - slow) * band / (BANDS - 1)


def loads():
    """Divider and modulator inputs and their routing on outp, a matched dummy on outn."""
    lines = []
    for out in ("outp", "outn"):
        lines.append(f"Croute{out} {out} 0 2f")
        for name, pfins, nfins in (("div", 4, 3), ("pwmr", 2, 2), ("pwmf", 2, 2)):
            node = f"{name}{out}"
            lines += [f"N{node}p {node} {out} vdd vdd pmos_lvt l=20n nfin={pfins}",
                      f"N{node}n {node} {out} 0 0 nmos_lvt l=20n nfin={nfins}",
                      f"C{node} {node} 0 1f"]
    return "\n".join(lines)


def pwl(points):
    return "pwl(" + " ".join(f"{t:.6e} {v:.6g}" for t, v in points) + ")"


def band_sources(corner, schedule):
    """Bit sources for a list of (time, code), 20 ps edges, through 1 kOhm."""
    lines = []
    for bit in range(4):
        points = []
        level = None
        for time, code in schedule:
            value = corner.vdd if (code >> bit) & 1 else 0.0
            if level is None:
                points.append((0.0, value))
            elif value != level:
                points += [(time, level), (time + 20e-12, value)]
            level = value
        lines.append(f"Vb{bit} bs{bit} 0 {pwl(points)}")
        lines.append(f"Rb{bit} bs{bit} b{bit} 1k")
    return "\n".join(lines)


def deck(corner, name, vctrl, schedule, ic, stop, max_step, probes):
    return f"""* ring {name}
.include {corner.header}
{corner.cells(["ring", "ldo"])}
* level shifter on its own supply, so that its current can be read
Vdd vdd 0 {{vdd}}
Vddring vddring 0 {{vdd}}
* regulator enabled in the operating point, so no run waits for its start-up
Ven en 0 {{vdd}}
Vctrl ctrl 0 {pwl(vctrl)}
Rctrl ctrl vctrl 1k
{band_sources(corner, schedule)}
Xreg vctrl en reg vdd 0 ldo
* zero-volt ammeter for the ring supply current
Vsense reg vring 0
Xring vring b3 b2 b1 b0 outp outn vddring 0 ring
{loads()}
.ic {ic}
.control
tran 1p {stop:.6e} 0 {max_step}
write {name}.raw {" ".join(probes)}
rusage all
.endc
.end
"""


def simulate(corner, name, max_step, **kwargs):
    """Run a deck; on a time-step failure try once more with half the step."""
    step = max_step
    for attempt in range(2):
        text = deck(corner, name, max_step=f"{step:g}", **kwargs)
        try:
            result = run(text, name, corner.directory)
        except SimError as error:
            if attempt or "too small" not in str(error):
                raise
            print(f"{name}: time step too small at {step * 1e12:.0f} ps, rerun at half the step",
                  flush=True)
            step /= 2
            continue
        print(result.report(), flush=True)
        return result


def kick(level):
    """Stages held at alternate states, so the ring starts at once."""
    values = []
    for stage in range(4):
        high = stage % 2 == 0
        values.append(f"v(xring.p{stage})={level if high else 0:g}")
        values.append(f"v(xring.n{stage})={0 if high else level:g}")
    return " ".join(values)


def stage_flips(result):
    """Times at which any stage's two sides cross, in order."""
    t = result["time"]
    times = []
    for stage in range(4):
        difference = result[f"xring.p{stage}"] - result[f"xring.n{stage}"]
        for edge in ("rise", "fall"):
            times.append(crossings(t, difference, 0.0, edge))
    return np.sort(np.concatenate(times))


def average(t, values, span):
    t, values = t[span], values[span]
    return np.sum((values[1:] + values[:-1]) * np.diff(t)) / (2.0 * (t[-1] - t[0]))


def output_shape(result, start, stop):
    """Duty, 20-80 % rise time and swing of outp over the whole cycles between start and stop."""
    t = result["time"]
    outp = result["outp"]
    vdd = outp.max()
    rises = crossings(t, outp, vdd / 2, "rise")
    falls = crossings(t, outp, vdd / 2, "fall")
    rises = rises[(rises >= start) & (rises <= stop)]
    duties = []
    for first, second in zip(rises[:-1], rises[1:]):
        inside = falls[(falls > first) & (falls < second)]
        if inside.size == 1:
            duties.append((inside[0] - first) / (second - first))
    if not duties:
        return {"duty": float("nan"), "rise": float("nan"), "low": float("nan"), "high": float("nan")}

    # pair each 20 % crossing with the next 80 % crossing
    lower = crossings(t, outp, 0.2 * vdd, "rise")
    upper = crossings(t, outp, 0.8 * vdd, "rise")
    lower = lower[(lower >= rises[0] - 0.1e-9) & (lower <= rises[-1])]
    edges = [upper[upper > time][0] - time for time in lower if np.any(upper > time)]
    span = (t >= rises[0]) & (t <= rises[-1])
    return {"duty": float(np.mean(duties)), "rise": float(np.mean(edges)) if edges else float("nan"),
            "low": outp[span].min(), "high": outp[span].max()}


def measure_window(result, flips, start, stop, label):
    """Frequency and mean ring current from start to stop.

    Four successive flips make half a period, so the first flip after start
    and the fourth after it bound one half-period.
    """
    inside = flips[(flips >= start) & (flips <= stop)]
    if inside.size < 5:
        raise MeasureError(f"{label}: {inside.size} stage flips in the window, five are needed")
    halves = inside[4:] - inside[:-4]
    frequency = 1.0 / (2.0 * halves.mean())
    t = result["time"]
    span = (t >= inside[0]) & (t <= inside[4])
    vring = result["vring"][span]
    return {"f": frequency, "ring_a": average(t, result["i(vsense)"], span),
            "shifter_a": -average(t, result["i(vddring)"], span),
            "vring": vring.mean(), "drift": vring.max() - vring.min(),
            **output_shape(result, inside[0], stop)}


def sweep_levels(corner, name, levels, max_step):
    """Every band at each control level; levels rise only, so the regulator never sinks."""
    vctrl = []
    schedule = []
    windows = []
    time = 0.0
    for index, (level, value) in enumerate(levels):
        schedule.append((time, 0))
        if index == 0:
            vctrl.append((0.0, value))
            time = SETTLE_START
        else:
            vctrl += [(time, levels[index - 1][1]), (time + 0.2e-9, value)]
            time += SETTLE_TOP
        for order, band in enumerate(GRAY):
            if order:
                schedule.append((time, band))
            length = window(level, band)
            windows.append((level, band, time, time + length))
            time += length
    vctrl.append((time, levels[-1][1]))
    probes = ["v(outp)", "v(outn)", "v(vring)", "v(vctrl)", "i(vsense)", "i(vddring)"]
    probes += [f"v(xring.{node})" for node in RING_NODES]
    result = simulate(corner, name, max_step, vctrl=vctrl, schedule=schedule,
                      ic=kick(levels[0][1]), stop=time, probes=probes)
    flips = stage_flips(result)
    points = {}
    for level, band, start, stop in windows:
        points[level, band] = measure_window(result, flips, start + GUARD[level], stop,
                                             f"{name} {level} band {band}")
    return points


def lock_search(corner, mid, top, tuning):
    """Band search at mid-window, then a rising staircase in each chosen band."""
    chosen = {}
    for rate in RATES:
        below = [band for band in range(BANDS) if tuning["mid", band]["f"] <= rate]
        if not below:
            raise MeasureError(f"band 0 at mid-window is above {rate / 1e9:g} GHz")
        band = max(below)
        low_f = tuning["mid", band]["f"]
        high_f = tuning["top", band]["f"]
        if high_f < rate:
            raise MeasureError(f"band {band} does not reach {rate / 1e9:g} GHz in the window")

        # bound the lock from above by a chord in log f, which bends down
        chord = mid + (top - mid) * np.log(rate / low_f) / np.log(high_f / low_f)
        chosen[rate] = (band, min(top, chord + 2 * STEP_V))

    # climb one staircase for all rates, visiting each band up to its bound
    steps = [(mid, sorted({band for band, _ in chosen.values()}))]
    value = mid
    while value < max(bound for _, bound in chosen.values()) - 1e-6:
        value = min(top, value + STEP_V)
        bands = sorted({band for band, bound in chosen.values() if value <= bound + 1e-6})
        steps.append((value, bands))

    vctrl = [(0.0, steps[0][0])]
    schedule = []
    windows = []
    time = SETTLE_START
    for index, (value, bands) in enumerate(steps):
        if index:
            vctrl += [(time, steps[index - 1][0]), (time + 0.1e-9, value)]
            time += SETTLE_STEP
        for band in bands:
            schedule.append((time if windows else 0.0, band))
            length = window("mid", band)
            windows.append((value, band, time, time + length))
            time += length
    vctrl.append((time, steps[-1][0]))
    probes = ["v(outp)", "v(vring)", "i(vsense)", "i(vddring)"]
    probes += [f"v(xring.{node})" for node in RING_NODES]
    result = simulate(corner, "lock", 5e-12, vctrl=vctrl, schedule=schedule,
                      ic=kick(steps[0][0]), stop=time, probes=probes)
    flips = stage_flips(result)
    curves = {}
    for value, band, start, stop in windows:
        point = measure_window(result, flips, start + GUARD["mid"], stop,
                               f"lock {value:.3f} V band {band}")
        curves.setdefault(band, []).append((value, point))

    locks = {}
    for rate in RATES:
        band = chosen[rate][0]
        control = np.array([value for value, _ in curves[band]])
        freq = np.array([point["f"] for _, point in curves[band]])
        voltage, slope = kvco(control, freq, rate)
        ring_a = np.interp(voltage, control, [point["ring_a"] for _, point in curves[band]])
        shifter_a = np.interp(voltage, control, [point["shifter_a"] for _, point in curves[band]])
        shape = {key: np.nanmean([point[key] for _, point in curves[band]])
                 for key in ("duty", "rise", "low", "high")}
        locks[rate] = {"band": band, "vctrl": voltage, "kvco": slope, **shape,
                       "ring_a": ring_a, "shifter_a": shifter_a}
    for band in sorted(curves):
        print(f"band {band} above mid-window: " + ", ".join(
            f"{value:.3f} V {point['f'] / 1e9:.3f} GHz" for value, point in curves[band]), flush=True)
    return locks


def startup(corner, band, start, offset, top):
    """Raise the control through the regulator from a state with no differential kick."""
    name = f"startup_b{band}_{start}" + ("_offset" if offset else "")
    level = LOW if start == "latched" else 0.0
    ic = []
    for stage in range(4):
        value = level if start == "latched" and stage % 2 == 0 else 0.0
        ic.append(f"v(xring.p{stage})={value:g}")
        ic.append(f"v(xring.n{stage})={value + (offset if stage == 0 else 0.0):g}")
    ic.append(f"v(vring)={level:g}")
    vctrl = [(0.0, level), (0.3e-9, level), (2.3e-9, top), (7e-9, top)]
    probes = ["v(outp)", "v(vring)", "v(xring.p3)", "v(xring.n3)"]
    result = simulate(corner, name, 5e-12, vctrl=vctrl, schedule=[(0.0, band)],
                      ic=" ".join(ic), stop=7e-9, probes=probes)

    # count full-swing output edges late in the run, and find when the two sides part
    t = result["time"]
    outp = result["outp"]
    late = t >= 4e-9
    swing = outp[late].max() - outp[late].min()
    edges = crossings(t, outp, corner.vdd / 2, "rise")
    late_edges = int(np.sum(edges >= 4e-9))
    apart = np.abs(result["xring.p3"] - result["xring.n3"]) > np.maximum(0.5 * result["vring"], 0.1)
    parted = t[np.argmax(apart)] if apart.any() else float("nan")
    ok = late_edges >= 3 and swing > 0.9 * corner.vdd
    state = "oscillates" if ok else "does not oscillate"
    print(f"start-up band {band} from {start}{' with 1 mV offset' if offset else ''}: {state}, "
          f"sides part at {parted * 1e9:.2f} ns, {late_edges} output edges after 4 ns", flush=True)
    return ok


def main():
    corner = Corner()
    top = corner.vdd - 0.15
    mid = (LOW + top) / 2
    print(f"ring at {corner.name}: window {LOW:.3f} to {top:.3f} V, middle {mid:.4f} V", flush=True)

    # start from the common-mode state and from zero, at both end bands
    started = []
    for band in (0, BANDS - 1):
        for start, offset in (("latched", 0.0), ("zero", 0.0), ("latched", 1e-3)):
            started.append(startup(corner, band, start, offset, top))

    # tune every band at the middle and top, then at the bottom, then find the locks
    print("tuning at the middle and top of the window", flush=True)
    tuning = sweep_levels(corner, "sweep", [("mid", mid), ("top", top)], 5e-12)
    print("tuning at the bottom of the window", flush=True)
    tuning.update(sweep_levels(corner, "bottom", [("low", LOW)], 10e-12))
    print("lock points", flush=True)
    locks = lock_search(corner, mid, top, tuning)

    # print the tuning of every band
    print("band  f_bottom_GHz  f_middle_GHz  f_top_GHz  ring_bottom_mA  ring_middle_mA  ring_top_mA"
          "  vring_bottom_V  vring_top_V")
    for band in range(BANDS):
        low, middle, high = (tuning[level, band] for level in ("low", "mid", "top"))
        print(f"{band:4d}  {low['f'] / 1e9:12.3f}  {middle['f'] / 1e9:12.3f}  {high['f'] / 1e9:9.3f}"
              f"  {low['ring_a'] * 1e3:14.4f}  {middle['ring_a'] * 1e3:14.3f}  {high['ring_a'] * 1e3:11.3f}"
              f"  {low['vring']:14.4f}  {high['vring']:11.4f}")
    drift = max(point["drift"] for point in tuning.values())
    print(f"largest vring ripple inside a window: {drift * 1e3:.1f} mV")

    # compare each band's top with the next band's bottom
    overlaps = []
    for band in range(BANDS - 1):
        span = tuning["top", band]["f"] - tuning["low", band]["f"]
        shared = tuning["top", band]["f"] - tuning["low", band + 1]["f"]
        overlaps.append(100.0 * shared / span)

    print(f"f_low_ghz = {tuning['low', 0]['f'] / 1e9:.4f}")
    print(f"f_high_ghz = {tuning['top', BANDS - 1]['f'] / 1e9:.4f}")
    print(f"overlap_pct = {min(overlaps):.2f}")
    for rate in RATES:
        lock = locks[rate]
        print(f"kvco_ghz_per_v = {lock['kvco'] / 1e9:.3f}")
        print(f"kvco_per_v = {lock['kvco'] / rate:.3f}")
        print(f"vctrl_lock_v = {lock['vctrl']:.4f}")
        print(f"band_lock = {lock['band']}")
    for rate in RATES:
        lock = locks[rate]
        print(f"outp near the {rate / 1e9:g} GHz lock: duty {lock['duty'] * 100:.1f} %, "
              f"20-80 % rise {lock['rise'] * 1e12:.1f} ps, swing {lock['low']:.3f} to {lock['high']:.3f} V")
    top_lock = locks[RATES[-1]]
    print(f"ring_ma = {top_lock['ring_a'] * 1e3:.4f}")
    power = corner.vdd * (top_lock["ring_a"] + top_lock["shifter_a"])
    print(f"power at the 3.6 GHz lock, ring through the regulator and level shifter: "
          f"{power * 1e3:.3f} mW")
    print(f"startup_ok = {int(all(started))}")
    if not all(started):
        print("a start-up case did not oscillate", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except (SimError, MeasureError) as error:
        print(f"ring bench failed: {error}", file=sys.stderr)
        sys.exit(1)
