"""Ring oscillator testbench"""

import sys
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from model.measure import MeasureError, crossings  # noqa: E402
from model.spice import NODE_SHUNT, Corner, SimError, run  # noqa: E402

RATES = (2.4e9, 3.0e9, 3.6e9)
LOW = 0.25
BANDS = 16
MAX_STEP = 5e-12
EDGE = 20e-12
BOTTOM_STEP = 10e-12

# Gray order, so that a single bit changes between windows
GRAY = [band ^ (band >> 1) for band in range(BANDS)]

RING_NODES = [f"{side}{stage}" for stage in range(4) for side in "pn"]

# Settling after the start, after a band change (by the highest bit that
# changes) and after a control step, at tt. The regulator recovers faster at
# ff and slower at ss, so the times scale with the process.
START = 1.2e-9
GUARD = {0: 0.25e-9, 1: 0.5e-9, 2: 0.6e-9, 3: 0.6e-9}
MULTI_GUARD = 1.0e-9
STEP_SETTLE = 0.8e-9
SETTLE_SCALE = {"ss": 1.1, "tt": 1.0, "ff": 0.6}

# The search windows hold half a period of each band at the preset, sized from
# a guess of bands 0 and 15 that lies below every corner of the process. The
# search runs again with a guess below every corner when a window falls short.
# The tuning windows hold a whole period.
SHORTEST = 0.2e-9
SLOWEST = {"ss": (0.80e9, 3.1e9), "tt": (1.2e9, 3.9e9), "ff": (2.1e9, 5.3e9)}
SLOWEST_ANY = (0.6e9, 2.5e9)
BOTTOM_SETTLE = {"ss": 5.0e-9, "tt": 3.5e-9, "ff": 2.5e-9}
BOTTOM_SLOWEST = {"ss": (0.15e9, 0.7e9), "tt": (0.09e9, 0.38e9), "ff": (0.052e9, 0.185e9)}
# Band 0 at the bottom runs near 20 MHz with ss devices at -40 C
BOTTOM_SLOWEST_ANY = (0.012e9, 0.06e9)
CHECK_WINDOW = 0.75e-9
CHECK_STEP = 2.5e-12
CHECK_LIMIT = 1.0
STARTUP_CHECK = 3.2e-9
STARTUP_TOP = 3.6e-9
STARTUP_STOP = 4.6e-9


class ShortWindow(MeasureError):
    """A window that holds too few stage flips for its frequency."""


def levels(vdd):
    """Bottom, upper third, preset and top of the control window."""
    top = vdd - 0.15
    return {"low": LOW, "upper": LOW + 2.0 / 3.0 * (top - LOW), "preset": 0.68 * vdd, "top": top}


def ring_frequency(flips, start, stop, halves=2):
    """Frequency from the stage flips between start and stop.

    Four successive flips make half a period. The count of half periods used
    is the largest multiple of halves that fits, so that with halves = 2 both
    edges of every stage are counted equally.
    """
    flips = np.asarray(flips, dtype=float)
    if flips.ndim != 1 or not np.all(np.isfinite(flips)) or np.any(np.diff(flips) < 0):
        raise MeasureError("stage flips must be a sorted vector of finite times")
    inside = flips[(flips >= start) & (flips <= stop)]
    count = (inside.size - 1) // 4 // halves * halves if inside.size else 0
    if count < 1:
        raise ShortWindow(f"{inside.size} stage flips from {start:g} to {stop:g} s, "
                          f"{4 * halves + 1} are needed")
    return count / (2.0 * (inside[4 * count] - inside[0])), inside[0], inside[4 * count]


def choose_band(freqs, rate):
    """Fastest band at or below the rate at the preset, band 0 when none is."""
    freqs = np.asarray(freqs, dtype=float)
    if freqs.ndim != 1 or freqs.size < 2 or not np.all(np.isfinite(freqs)):
        raise MeasureError("band frequencies must be a vector of finite values")
    if np.any(np.diff(freqs) <= 0):
        raise MeasureError("band frequencies do not rise with the band code")
    below = np.nonzero(freqs <= rate)[0]
    return int(below[-1]) if below.size else 0


def band_step(freqs, low=RATES[0], high=RATES[-1]):
    """Largest step, %, between adjacent bands whose frequencies bracket a rate from low to high."""
    freqs = np.asarray(freqs, dtype=float)
    if freqs.ndim != 1 or freqs.size < 2 or not np.all(np.isfinite(freqs)):
        raise MeasureError("band frequencies must be a vector of finite values")
    if np.any(np.diff(freqs) <= 0):
        raise MeasureError("band frequencies do not rise with the band code")
    pairs = (freqs[:-1] < high) & (freqs[1:] > low)
    if not pairs.any():
        raise MeasureError(f"no adjacent bands bracket {low:g} to {high:g} Hz")
    return float(100.0 * np.max(freqs[1:][pairs] / freqs[:-1][pairs] - 1.0))


def lock_point(control, freq, target):
    """Control voltage and slope df/dv where a tuning curve passes target.

    The curve is taken as a parabola in log frequency through the three points
    around the crossing, or a line through two. A target outside the curve is
    reached by extending the end parabola, and the third value says so.
    """
    control = np.asarray(control, dtype=float)
    freq = np.asarray(freq, dtype=float)
    if control.ndim != 1 or control.size != freq.size or control.size < 2:
        raise MeasureError("a tuning curve needs two or more points of control and frequency")
    if not (np.all(np.isfinite(control)) and np.all(np.isfinite(freq))) or np.any(freq <= 0):
        raise MeasureError("tuning curve holds a value that is not finite and positive")
    order = np.argsort(control)
    control, freq = control[order], freq[order]
    if np.any(np.diff(control) <= 0):
        raise MeasureError("tuning curve repeats a control voltage")
    if np.any(np.diff(freq) <= 0):
        raise MeasureError("tuning curve is not rising")
    inside = bool(freq[0] <= target <= freq[-1])

    # pick the segment, then the neighbour nearer the target
    segment = int(np.clip(np.searchsorted(freq, target) - 1, 0, freq.size - 2))
    first = segment
    if freq.size > 2:
        middle = 0.5 * (np.log(freq[segment]) + np.log(freq[segment + 1]))
        below = segment > 0 and (np.log(target) < middle or segment + 2 >= freq.size)
        first = segment - 1 if below else segment
    pick = slice(first, first + min(3, freq.size))
    coeffs = np.polyfit(control[pick], np.log(freq[pick]), min(2, freq.size - 1))
    if coeffs.size == 2:
        coeffs = np.concatenate(([0.0], coeffs))

    # solve on the segment, starting from the chord
    left, right = control[segment], control[segment + 1]
    voltage = left + (right - left) * (np.log(target / freq[segment])
                                      / np.log(freq[segment + 1] / freq[segment]))
    for _ in range(50):
        value = np.polyval(coeffs, voltage) - np.log(target)
        slope = 2 * coeffs[0] * voltage + coeffs[1]
        if slope <= 0:
            raise MeasureError("tuning curve falls at the crossing")
        voltage -= value / slope
        if abs(value) < 1e-12:
            break
    slope = (2 * coeffs[0] * voltage + coeffs[1]) * target
    if not np.isfinite(voltage) or slope <= 0:
        raise MeasureError(f"no crossing of {target:g} Hz on the tuning curve")
    return float(voltage), float(slope), inside


def lock_margin(voltage, lower, upper):
    """Distance of a lock point to the nearer end of [lower, upper], negative outside."""
    if not (np.isfinite(voltage) and lower < upper):
        raise MeasureError("lock margin needs a finite voltage and lower < upper")
    return float(min(voltage - lower, upper - voltage))


def overlap_bound(top_slowest, low_slowest, low_fastest):
    """Least overlap of adjacent bands, % of the lower band's span, from the end bands.

    With the bands in order, the overlap of bands b and b + 1 is at least
    (f_top(0) - f_low(15)) / (f_top(0) - f_low(0)) for every b.
    """
    if not top_slowest > low_slowest or not low_fastest >= low_slowest:
        raise MeasureError("end bands out of order for the overlap bound")
    return 100.0 * (top_slowest - low_fastest) / (top_slowest - low_slowest)


def loads(divider=False):
    """Divider and modulator inputs with their routing on outp, a matched dummy on outn.

    Without the divider, an inverter of 7 fins at 40 nm into 2 fF stands for its
    clock input. It draws the same charge per edge from the level shifter and
    gives outp the same edges within 0.1 ps at tt.
    """
    lines = []
    if divider:
        lines += ["* divider at N = 12, fb into a small inverter",
                  "Xdiv outp vddload 0 vddload fb vddload 0 div",
                  "Nfbp fbl fb vddload vddload pmos_lvt l=20n nfin=2",
                  "Nfbn fbl fb 0 0 nmos_lvt l=20n nfin=2",
                  "Cfb fbl 0 1f"]
    for out in ("outp", "outn"):
        if out == "outn" or not divider:
            lines += [f"Ndiv{out}p div{out} {out} vddload vddload pmos_lvt l=40n nfin=7",
                      f"Ndiv{out}n div{out} {out} 0 0 nmos_lvt l=40n nfin=7",
                      f"Cdiv{out} div{out} 0 2f"]
        lines.append(f"Croute{out} {out} 0 2f")
        for name in ("pwmr", "pwmf"):
            node = f"{name}{out}"
            lines += [f"N{node}p {node} {out} vddload vddload pmos_lvt l=20n nfin=2",
                      f"N{node}n {node} {out} 0 0 nmos_lvt l=20n nfin=2",
                      f"C{node} {node} 0 1f"]
    return "\n".join(lines)


def pwl(points):
    return "pwl(" + " ".join(f"{t:.6e} {v:.6g}" for t, v in points) + ")"


def band_sources(corner, schedule):
    """Bit sources for a list of (time, code), through 1 kOhm."""
    lines = []
    for bit in range(4):
        points = []
        level = None
        for time, code in schedule:
            value = corner.vdd if (code >> bit) & 1 else 0.0
            if level is None:
                points.append((0.0, value))
            elif value != level:
                points += [(time, level), (time + EDGE, value)]
            level = value
        lines.append(f"Vb{bit} bs{bit} 0 {pwl(points)}")
        lines.append(f"Rb{bit} bs{bit} b{bit} 1k")
    return "\n".join(lines)


def deck(corner, name, vctrl, schedule, ic, stop, max_step, probes, divider=False):
    return f"""* ring {name}
.include {corner.header}
{corner.cells(["ring", "ldo", "div"] if divider else ["ring", "ldo"])}
* level shifter on its own supply, so that its current can be read
Vdd vdd 0 {{vdd}}
Vddring vddring 0 {{vdd}}
* loads on a supply that ramps up, because the divider's flops find no operating point at ff
Vddload vddload 0 pwl(0 0 100p {{vdd}})
* regulator enabled in the operating point, so no run waits for its start-up
Ven en 0 {{vdd}}
Vctrl ctrl 0 {pwl(vctrl)}
Rctrl ctrl vctrl 1k
{band_sources(corner, schedule)}
Xreg vctrl en reg vdd 0 ldo
* zero-volt ammeter for the ring supply current
Vsense reg vring 0
Xring vring b3 b2 b1 b0 outp outn vddring 0 ring
{loads(divider)}
{NODE_SHUNT}
.ic {ic}
.control
tran 1p {stop:.6e} 0 {max_step:g}
write {name}.raw {" ".join(probes)}
rusage all
.endc
.end
"""


def simulate(corner, name, max_step, **kwargs):
    """Run a deck; on a time-step failure try once more with half the step."""
    step = max_step
    for attempt in range(2):
        text = deck(corner, name, max_step=step, **kwargs)
        try:
            result = run(text, name, corner.directory)
        except SimError as error:
            log = corner.directory / f"{name}.log"
            text = log.read_text(errors="replace") if log.is_file() else ""
            if attempt or "too small" not in str(error) + text:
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


def window_length(band, slowest, halves=1):
    """Window that holds the given half periods of a band at the guessed frequencies, plus a flip."""
    slow, fast = slowest
    guess = slow * (fast / slow) ** (band / (BANDS - 1))
    return max(SHORTEST, (halves / 2.0 + 0.15) / guess)


def settling(corner, time):
    """A settling time at tt, scaled for the corner's process."""
    return time * SETTLE_SCALE.get(corner.process, max(SETTLE_SCALE.values()))


def guard(corner, previous, band):
    """Settling after a band change, by the highest bit that changes."""
    changed = previous ^ band
    if changed & (changed - 1):
        return settling(corner, MULTI_GUARD)
    return settling(corner, GUARD[changed.bit_length() - 1])


def staircase(corner, name, segments, max_step, halves=2, shape=False, divider=False):
    """One run through (control, band, settle, length) segments, each measured after its settle.

    The control only rises, so the regulator never has to sink current.
    """
    vctrl = [(0.0, segments[0][0])]
    schedule = []
    windows = []
    time = 0.0
    level = segments[0][0]
    for value, band, settle, length in segments:
        if value < level - 1e-9:
            raise MeasureError(f"{name}: the control must not fall")
        if value > level + 1e-9:
            vctrl += [(time, level), (time + 0.1e-9, value)]
            level = value
        schedule.append((time, band))
        windows.append((value, band, time + settle, time + settle + length))
        time += settle + length
    vctrl.append((time, level))
    probes = ["v(outp)", "v(vring)", "i(vsense)", "i(vddring)"]
    probes += [f"v(xring.{node})" for node in RING_NODES]
    result = simulate(corner, name, max_step, vctrl=vctrl, schedule=schedule,
                      ic=kick(segments[0][0]), stop=time, probes=probes, divider=divider)
    flips = stage_flips(result)
    t = result["time"]
    points = []
    for value, band, start, stop in windows:
        label = f"{name} {value:.3f} V band {band}"
        try:
            freq, first, last = ring_frequency(flips, start, stop, halves)
        except ShortWindow as error:
            raise ShortWindow(f"{label}: {error}") from None
        span = (t >= first) & (t <= last)
        vring = result["vring"][span]
        point = {"vctrl": value, "band": band, "f": freq, "vring": float(vring.mean()),
                 "ripple": float(vring.max() - vring.min()),
                 "ring_a": float(average(t, result["i(vsense)"], span)),
                 "shifter_a": float(-average(t, result["i(vddring)"], span))}
        if shape:
            point.update(output_shape(result, first, stop))
        points.append(point)
    return points, result.cpu_s


def tune(corner, rates=RATES, prefix="ring"):
    """Band search at the preset and tuning of each chosen band over the upper third.

    Returns the preset, the upper third, every band's frequency at the
    preset, and for each rate the chosen band, its lock point, Kvco and the
    tuning points (vctrl, vring, f, ring current) of that band.
    """
    at = levels(corner.vdd)
    preset, upper, top = at["preset"], at["upper"], at["top"]

    # step every band at the preset
    guesses = [SLOWEST.get(corner.process, SLOWEST_ANY), SLOWEST_ANY]
    for attempt, slowest in enumerate(guesses):
        segments = []
        for index, band in enumerate(GRAY):
            settle = settling(corner, START) if index == 0 else guard(corner, GRAY[index - 1], band)
            segments.append((preset, band, settle, window_length(band, slowest)))
        try:
            search, cpu = staircase(corner, f"{prefix}_search", segments, MAX_STEP, halves=1)
            break
        except ShortWindow as error:
            if attempt or slowest == guesses[-1]:
                raise
            print(f"{error}; search again with longer windows", flush=True)
    at_preset = sorted(search, key=lambda point: point["band"])
    freqs = [point["f"] for point in at_preset]
    chosen = {rate: choose_band(freqs, rate) for rate in rates}
    print(f"bands at the preset {preset:.3f} V: "
          + " ".join(f"{f / 1e9:.3f}" for f in freqs) + " GHz", flush=True)

    # climb to the top in the chosen bands, from the bottom of the third when a lock lies below the preset
    bands = sorted(set(chosen.values()))
    controls = [(preset + top) / 2, top]
    if any(freqs[chosen[rate]] > rate for rate in rates):
        controls.insert(0, upper)
    segments = []
    for index, value in enumerate(controls):
        order = bands if index % 2 == 0 else bands[::-1]
        for position, band in enumerate(order):
            if not segments:
                settle = settling(corner, START)
            elif position == 0:
                settle = settling(corner, STEP_SETTLE)
            else:
                settle = guard(corner, order[position - 1], band)
            # a band runs up to a quarter slower at the bottom of the third than at the preset
            slower = 1.3 if value < preset else 1.0
            segments.append((value, band, settle, max(SHORTEST, 1.15 * slower / freqs[band])))
    tuning, more = staircase(corner, f"{prefix}_tune", segments, MAX_STEP, shape=True)
    cpu += more
    tuning += [point for point in at_preset if point["band"] in bands]

    locks = {}
    for rate in rates:
        band = chosen[rate]
        points = sorted((point for point in tuning if point["band"] == band),
                        key=lambda point: point["vctrl"])
        control = [point["vctrl"] for point in points]
        voltage, slope, inside = lock_point(control, [point["f"] for point in points], rate)
        # A window with no whole output cycle gives no shape, and with none in this band
        # the lock has no shape (None)
        shaped = [point for point in points if has_shape(point)]
        if shaped:
            nearest = min(shaped, key=lambda point: abs(point["vctrl"] - voltage))
        else:
            nearest = None
            print(f"no window of band {band} holds a whole output cycle, so the lock at "
                  f"{rate / 1e9:.1f} GHz has no output shape", flush=True)
        locks[rate] = {"band": band, "vctrl": voltage, "kvco": slope, "kvco_per_v": slope / rate,
                       "inside": inside, "margin": lock_margin(voltage, upper, top),
                       "ring_a": float(np.interp(voltage, control, [p["ring_a"] for p in points])),
                       "shifter_a": float(np.interp(voltage, control, [p["shifter_a"] for p in points])),
                       "shape": ({key: nearest[key] for key in ("duty", "rise", "low", "high")}
                                 if nearest else None),
                       "points": [{key: point[key] for key in ("vctrl", "vring", "f", "ring_a")}
                                  for point in points]}
    return {"preset": preset, "upper": (upper, top), "at_preset": freqs, "bands": at_preset,
            "locks": locks, "cpu_s": cpu}


def has_shape(point):
    """Whether a tuning window gave the output's duty and edge."""
    return "duty" in point and bool(np.isfinite(point["duty"])) and bool(np.isfinite(point["rise"]))


def startup(corner, band, top):
    """Raise the control through the regulator from the common-mode state, with no kick.

    The sides of every stage start equal, at 0.25 V and 0 V from stage to
    stage, the state that the cross-coupling must leave by itself. The run
    also gives the band's frequency at the top of the window.
    """
    name = f"startup_b{band}"
    ic = []
    for stage in range(4):
        value = LOW if stage % 2 == 0 else 0.0
        ic.append(f"v(xring.p{stage})={value:g} v(xring.n{stage})={value:g}")
    ic.append(f"v(vring)={LOW:g}")
    vctrl = [(0.0, LOW), (0.3e-9, LOW), (2.3e-9, top), (STARTUP_STOP, top)]
    probes = ["v(outp)", "v(vring)", "i(vsense)"] + [f"v(xring.{node})" for node in RING_NODES]
    result = simulate(corner, name, MAX_STEP, vctrl=vctrl, schedule=[(0.0, band)],
                      ic=" ".join(ic), stop=STARTUP_STOP, probes=probes)

    # count full-swing output edges late in the run, and find when the two sides part
    t = result["time"]
    outp = result["outp"]
    late = t >= STARTUP_CHECK
    swing = outp[late].max() - outp[late].min()
    edges = crossings(t, outp, corner.vdd / 2, "rise")
    edges = np.concatenate((edges, crossings(t, outp, corner.vdd / 2, "fall")))
    late_edges = int(np.sum(edges >= STARTUP_CHECK))
    apart = np.abs(result["xring.p3"] - result["xring.n3"]) > np.maximum(0.5 * result["vring"], 0.1)
    parted = t[np.argmax(apart)] if apart.any() else float("nan")
    ok = late_edges >= 2 and swing > 0.9 * corner.vdd
    state = "oscillates" if ok else "does not oscillate"
    print(f"start-up band {band}: {state}, sides part at {parted * 1e9:.2f} ns, "
          f"{late_edges} output edges after {STARTUP_CHECK * 1e9:g} ns", flush=True)
    if not ok:
        return False, float("nan")
    freq, _, _ = ring_frequency(stage_flips(result), STARTUP_TOP, STARTUP_STOP, halves=1)
    return True, freq


def bottom(corner):
    """Bands 15 and 0 at the bottom of the window, half a period each."""
    guesses = [BOTTOM_SLOWEST.get(corner.process, BOTTOM_SLOWEST_ANY), BOTTOM_SLOWEST_ANY]
    for attempt, slowest in enumerate(guesses):
        settle = BOTTOM_SETTLE.get(corner.process, max(BOTTOM_SETTLE.values()))
        segments = [(LOW, BANDS - 1, settle, window_length(BANDS - 1, slowest)),
                    (LOW, 0, settle, window_length(0, slowest))]
        try:
            points, _ = staircase(corner, "bottom", segments, BOTTOM_STEP, halves=1)
            return points[1], points[0]
        except ShortWindow as error:
            if attempt or slowest == guesses[-1]:
                raise
            print(f"{error}; measure again with longer windows", flush=True)


def divider_check(corner, band, vctrl):
    """The lock's band and control with the divider itself on outp: frequency, edges and currents."""
    segments = [(vctrl, band, settling(corner, START), CHECK_WINDOW)]
    points, _ = staircase(corner, "divider", segments, CHECK_STEP, shape=True, divider=True)
    if not np.isfinite(points[0]["duty"]):
        raise MeasureError("divider check: no whole output cycle in the window")
    return points[0]


def main():
    corner = Corner()
    at = levels(corner.vdd)
    print(f"ring at {corner.name}: window {LOW:.3f} to {at['top']:.3f} V, upper third from "
          f"{at['upper']:.4f} V, preset {at['preset']:.4f} V", flush=True)

    # start from the common-mode state at both end bands
    started = {band: startup(corner, band, at["top"]) for band in (0, BANDS - 1)}
    if not all(ok for ok, _ in started.values()):
        print("startup_ok = 0")
        print("a start-up case did not oscillate", file=sys.stderr)
        return 1
    top_slowest, top_fastest = started[0][1], started[BANDS - 1][1]

    # measure the end bands at the bottom, then search and tune
    slowest, fastest = bottom(corner)
    low_slowest, low_fastest = slowest["f"], fastest["f"]
    print(f"bottom of the window: band 0 {low_slowest / 1e9:.4f} GHz, band 15 {low_fastest / 1e9:.4f} GHz, "
          f"ring current {slowest['ring_a'] * 1e3:.4f} mA; top: band 0 {top_slowest / 1e9:.4f} GHz, "
          f"band 15 {top_fastest / 1e9:.4f} GHz", flush=True)
    result = tune(corner)
    locks = result["locks"]

    # check the top rate's lock with the divider on outp
    top_lock = locks[RATES[-1]]
    check = divider_check(corner, top_lock["band"], top_lock["vctrl"])
    error = 100.0 * (check["f"] / RATES[-1] - 1.0)

    # print the bands at the preset and the tuning of the chosen bands
    print("band  f_preset_GHz  vring_V  ring_mA  step_%")
    for point in result["bands"]:
        band = point["band"]
        step = 100 * (result["at_preset"][band + 1] / point["f"] - 1) if band + 1 < BANDS else float("nan")
        print(f"{band:4d}  {point['f'] / 1e9:12.3f}  {point['vring']:7.4f}  {point['ring_a'] * 1e3:7.3f}  {step:6.1f}")
    for rate in RATES:
        lock = locks[rate]
        print(f"band {lock['band']} for {rate / 1e9:g} GHz: " + ", ".join(
            f"{p['vctrl']:.3f} V {p['f'] / 1e9:.3f} GHz {p['ring_a'] * 1e3:.3f} mA" for p in lock["points"]))
    print(f"with the divider on outp, band {top_lock['band']} at {top_lock['vctrl']:.4f} V runs at "
          f"{check['f'] / 1e9:.4f} GHz ({error:+.2f} % from {RATES[-1] / 1e9:g} GHz); outp duty "
          f"{check['duty'] * 100:.1f} %, 20-80 % rise {check['rise'] * 1e12:.1f} ps, swing "
          f"{check['low']:.3f} to {check['high']:.3f} V", flush=True)
    power = corner.vdd * (check["ring_a"] + check["shifter_a"])
    print(f"power at the 3.6 GHz lock, ring through the regulator and level shifter: {power * 1e3:.3f} mW")

    # print the figures
    print(f"f_low_ghz = {low_slowest / 1e9:.4f}")
    print(f"f_high_ghz = {top_fastest / 1e9:.4f}")
    print(f"overlap_pct = {overlap_bound(top_slowest, low_slowest, low_fastest):.2f}")
    for rate in RATES:
        lock = locks[rate]
        if not lock["inside"]:
            print(f"the {rate / 1e9:g} GHz lock lies beyond the tuned span, so its figures are extended")
        print(f"kvco_ghz_per_v = {lock['kvco'] / 1e9:.3f}")
        print(f"kvco_per_v = {lock['kvco_per_v']:.3f}")
        print(f"vctrl_lock_v = {lock['vctrl']:.4f}")
        print(f"band_lock = {lock['band']}")
        print(f"lock_margin_mv = {lock['margin'] * 1e3:.1f}")
    print(f"band_step_pct = {band_step(result['at_preset']):.2f}")
    print(f"divider_check_pct = {error:.3f}")
    print(f"ring_ma = {check['ring_a'] * 1e3:.4f}")
    print("startup_ok = 1")
    if abs(error) > CHECK_LIMIT:
        print(f"the ring with the divider on outp misses {RATES[-1] / 1e9:g} GHz by more than "
              f"{CHECK_LIMIT:g} %", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except (SimError, MeasureError) as error:
        print(f"ring bench failed: {error}", file=sys.stderr)
        sys.exit(1)
