"""Waveform measurements"""

import numpy as np


class MeasureError(ValueError):
    """A waveform that cannot give the figure asked for."""


def _waveform(t, v):
    t = np.asarray(t, dtype=float)
    v = np.asarray(v, dtype=float)
    if t.ndim != 1 or v.ndim != 1 or t.size != v.size:
        raise MeasureError("time and value must be vectors of one length")
    if t.size < 2:
        raise MeasureError("a waveform needs at least two points")
    if not (np.all(np.isfinite(t)) and np.all(np.isfinite(v))):
        raise MeasureError("waveform holds a value that is not finite")
    if np.any(np.diff(t) < 0):
        raise MeasureError("time runs backwards")
    return t, v


def crossings(t, v, level, edge="rise"):
    """Interpolated times at which v crosses level in the given direction."""
    t, v = _waveform(t, v)
    if edge not in ("rise", "fall"):
        raise MeasureError(f"edge must be rise or fall, not {edge}")
    above = v > level
    if edge == "rise":
        index = np.nonzero(~above[:-1] & above[1:])[0]
    else:
        index = np.nonzero(above[:-1] & ~above[1:])[0]
    v0, v1 = v[index], v[index + 1]
    t0, t1 = t[index], t[index + 1]
    return t0 + (level - v0) * (t1 - t0) / (v1 - v0)


def frequency(t, v, level, start=0.0):
    """Mean frequency from the rising crossings after start."""
    edges = crossings(t, v, level, "rise")
    edges = edges[edges >= start]
    if edges.size < 3:
        raise MeasureError(f"{edges.size} rising edges after {start:g} s; three are needed")
    return (edges.size - 1) / (edges[-1] - edges[0])


def duty_cycles(t, v, level, start=0.0):
    """Rising-edge times and the duty of each whole cycle that starts after start."""
    rises = crossings(t, v, level, "rise")
    falls = crossings(t, v, level, "fall")
    rises = rises[rises >= start]
    times, duties = [], []
    for first, second in zip(rises[:-1], rises[1:]):
        inside = falls[(falls > first) & (falls < second)]
        if inside.size != 1:
            raise MeasureError(f"cycle at {first:g} s has {inside.size} falling edges")
        times.append(first)
        duties.append((inside[0] - first) / (second - first))
    if not duties:
        raise MeasureError(f"no whole cycle after {start:g} s")
    return np.array(times), np.array(duties)


def worst_duty_error(t, v, level, target, start=0.0):
    """Largest single-cycle departure from the target duty, with its sign."""
    _, duties = duty_cycles(t, v, level, start)
    errors = duties - target
    worst = int(np.argmax(np.abs(errors)))
    return float(errors[worst])


def phase_errors(t, ref, fb, level, start=0.0):
    """fb rising edge minus the nearest ref rising edge, for each ref edge after start.

    Positive means fb lags ref.
    """
    ref_edges = crossings(t, ref, level, "rise")
    fb_edges = crossings(t, fb, level, "rise")
    ref_edges = ref_edges[ref_edges >= start]
    if ref_edges.size == 0 or fb_edges.size == 0:
        raise MeasureError("phase error needs rising edges on both ref and fb")
    nearest = np.searchsorted(fb_edges, ref_edges)
    errors = []
    for edge, index in zip(ref_edges, nearest):
        candidates = fb_edges[max(index - 1, 0):index + 1]
        errors.append(candidates[np.argmin(np.abs(candidates - edge))] - edge)
    return ref_edges, np.array(errors)


def kvco(control, freq, target):
    """Control voltage and slope df/dv where a tuning curve passes target."""
    control = np.asarray(control, dtype=float)
    freq = np.asarray(freq, dtype=float)
    if control.ndim != 1 or control.size != freq.size or control.size < 2:
        raise MeasureError("a tuning curve needs two or more points of control and frequency")
    if not (np.all(np.isfinite(control)) and np.all(np.isfinite(freq))):
        raise MeasureError("tuning curve holds a value that is not finite")
    order = np.argsort(control)
    control, freq = control[order], freq[order]
    if np.any(np.diff(control) <= 0):
        raise MeasureError("tuning curve repeats a control voltage")
    if np.any(np.diff(freq) <= 0):
        raise MeasureError("tuning curve is not rising")
    if not freq[0] <= target <= freq[-1]:
        raise MeasureError(f"{target:g} Hz lies outside the curve")
    index = min(int(np.searchsorted(freq, target)), freq.size - 1)
    index = max(index, 1)
    slope = (freq[index] - freq[index - 1]) / (control[index] - control[index - 1])
    voltage = control[index - 1] + (target - freq[index - 1]) / slope
    return float(voltage), float(slope)


def mean(t, y, start, stop):
    """Time average of y over [start, stop], trapezoidal."""
    t, y = _waveform(t, y)
    if not t[0] <= start < stop <= t[-1]:
        raise MeasureError(f"window {start:g} to {stop:g} s lies outside the waveform")
    inside = (t > start) & (t < stop)
    times = np.concatenate(([start], t[inside], [stop]))
    values = np.concatenate(([np.interp(start, t, y)], y[inside], [np.interp(stop, t, y)]))
    return float(np.sum(0.5 * (values[1:] + values[:-1]) * np.diff(times)) / (stop - start))


def transition_times(t, v, low, high, edge="rise", start=0.0):
    """Durations of each edge between the low and high levels (e.g. 20 % and 80 %)."""
    if not low < high:
        raise MeasureError("the low level must lie below the high level")
    first, last = (low, high) if edge == "rise" else (high, low)
    begins = crossings(t, v, first, edge)
    ends = crossings(t, v, last, edge)
    begins = begins[begins >= start]
    durations = []
    for begin in begins:
        later = ends[ends > begin]
        if later.size:
            durations.append(later[0] - begin)
    if not durations:
        raise MeasureError(f"no {edge} edge after {start:g} s")
    return np.array(durations)


def whole_periods(edges, start, stop):
    """First and last of the half-period edges inside [start, stop] that span whole periods, and
    the number of half periods between them."""
    edges = np.asarray(edges, dtype=float)
    inside = edges[(edges >= start) & (edges <= stop)]
    halves = (inside.size - 1) // 2 * 2
    if halves < 2:
        raise MeasureError(f"{inside.size} edges between {start:g} and {stop:g} s, too few for a whole period")
    return float(inside[0]), float(inside[halves]), halves


def moving_average(t, v, width, points=40):
    """Average of v over a sliding window of the given width, on a uniform grid."""
    t, v = _waveform(t, v)
    if not 0 < width < t[-1] - t[0]:
        raise MeasureError(f"window of {width:g} s does not fit the waveform")
    step = width / points
    grid = np.arange(t[0], t[-1], step)
    total = np.concatenate(([0.0], np.cumsum(np.interp(grid, t, v)) * step))
    averaged = (total[points:] - total[:-points]) / width
    return grid[:averaged.size] + width / 2, averaged


def step_overshoot(t, v, step_time, before, after, width):
    """Overshoot of a step response as a fraction of the step, and the step itself.

    The initial and final levels are the means over the windows before and after
    (each a pair of times), and the peak is taken from the average over width, which
    removes a ripple of period width.
    """
    initial = mean(t, v, *before)
    final = mean(t, v, *after)
    step = final - initial
    centres, averaged = moving_average(t, v, width)
    quiet = averaged[(centres >= before[0]) & (centres <= before[1])]
    ripple = float(np.ptp(quiet)) if quiet.size else 0.0
    if abs(step) <= max(2 * ripple, 1e-6 * max(abs(initial), abs(final))):
        raise MeasureError(f"a step of {step:g} is lost in a ripple of {ripple:g}")
    span = (centres >= step_time) & (centres <= after[0])
    if not span.any():
        raise MeasureError("no averaged point between the step and the final window")
    peak = averaged[span].max() if step > 0 else averaged[span].min()
    return float((peak - final) / step), float(step)


def margin_from_overshoot(overshoot):
    """Phase margin in degrees of the second-order loop whose step overshoots by overshoot.

    A response without overshoot gives 76.3 degrees, the margin at critical damping.
    """
    if not np.isfinite(overshoot):
        raise MeasureError("overshoot is not finite")
    if overshoot >= 1:
        raise MeasureError(f"overshoot of {overshoot:g} means an unstable loop")
    if overshoot <= 0:
        zeta = 1.0
    else:
        decrement = -np.log(overshoot)
        zeta = decrement / np.hypot(np.pi, decrement)
    return float(np.degrees(np.arctan(2 * zeta / np.sqrt(np.sqrt(1 + 4 * zeta ** 4) - 2 * zeta ** 2))))


def _spectrum(freq, values):
    freq = np.asarray(freq, dtype=float)
    values = np.asarray(values)
    if freq.ndim != 1 or values.shape != freq.shape or freq.size < 2:
        raise MeasureError("frequency and response must be vectors of one length, two or more points")
    if not (np.all(np.isfinite(freq)) and np.all(np.isfinite(values))):
        raise MeasureError("response holds a value that is not finite")
    if np.any(freq <= 0) or np.any(np.diff(freq) <= 0):
        raise MeasureError("frequencies must be positive and rising")
    return freq, values


def phase_margin(freq, loop):
    """Phase margin in degrees and crossover frequency of a complex loop gain.

    The crossover is the last frequency at which the gain falls through one, so a
    gain that dips below one and rises again is not mistaken for the crossover.
    """
    freq, loop = _spectrum(freq, loop)
    if np.real(loop[0]) <= 0:
        raise MeasureError("the loop gain is not positive at the first frequency, so the feedback is not negative")
    magnitude = np.abs(loop)
    above = np.nonzero(magnitude >= 1)[0]
    if above.size == 0:
        raise MeasureError("the loop gain never reaches one")
    index = above[-1]
    if index == freq.size - 1:
        raise MeasureError("the loop gain is still above one at the last frequency")
    low, high = np.log(magnitude[index]), np.log(magnitude[index + 1])
    fraction = low / (low - high)
    crossover = freq[index] * (freq[index + 1] / freq[index]) ** fraction
    phase = np.unwrap(np.angle(loop))
    angle = phase[index] + fraction * (phase[index + 1] - phase[index])
    return float(180.0 + np.degrees(angle)), float(crossover)


def bandwidth(freq, response, drop_db=3.0):
    """Frequency at which the response falls drop_db below its value at the first frequency."""
    freq, response = _spectrum(freq, response)
    level = 20 * np.log10(np.abs(response) / np.abs(response[0]))
    below = np.nonzero(level < -drop_db)[0]
    if below.size == 0:
        raise MeasureError(f"the response stays within {drop_db:g} dB up to {freq[-1]:g} Hz")
    index = below[0]
    fraction = (-drop_db - level[index - 1]) / (level[index] - level[index - 1])
    return float(freq[index - 1] * (freq[index] / freq[index - 1]) ** fraction)


def band_max(freq, values, low, high):
    """Largest value over [low, high], which the frequencies must cover."""
    freq, values = _spectrum(freq, values)
    if freq[0] > low * (1 + 1e-9) or freq[-1] < high * (1 - 1e-9):
        raise MeasureError(f"frequencies {freq[0]:g} to {freq[-1]:g} Hz do not cover {low:g} to {high:g} Hz")
    inside = (freq >= low * (1 - 1e-9)) & (freq <= high * (1 + 1e-9))
    return float(np.max(np.abs(values[inside])))


def value_at(freq, values, target):
    """Value at target, interpolated in log frequency."""
    freq, values = _spectrum(freq, values)
    if not freq[0] * (1 - 1e-9) <= target <= freq[-1] * (1 + 1e-9):
        raise MeasureError(f"{target:g} Hz lies outside {freq[0]:g} to {freq[-1]:g} Hz")
    return float(np.interp(np.log(target), np.log(freq), np.abs(values)))

def _edges(edges, name):
    edges = np.asarray(edges, dtype=float)
    if edges.ndim != 1 or not np.all(np.isfinite(edges)):
        raise MeasureError(f"{name} edges must be a vector of finite times")
    if np.any(np.diff(edges) <= 0):
        raise MeasureError(f"{name} edges are not in increasing order")
    return edges


def cycle_counts(clock_edges, divided_edges):
    """Clock edges in each cycle of a divided clock, counting each cycle as (start, end]."""
    clock_edges = _edges(clock_edges, "clock")
    divided_edges = _edges(divided_edges, "divided")
    if divided_edges.size < 2:
        raise MeasureError(f"{divided_edges.size} divided edges; two are needed for a cycle")
    if clock_edges.size == 0 or clock_edges[0] > divided_edges[0]:
        raise MeasureError("no clock edge before the first divided edge")
    if clock_edges[-1] < divided_edges[-1]:
        raise MeasureError("the clock stops before the last divided edge")
    counts = np.searchsorted(clock_edges, divided_edges, side="right")
    return np.diff(counts)


def edge_delays(clock_edges, edges):
    """Each edge minus the latest clock edge at or before it."""
    clock_edges = _edges(clock_edges, "clock")
    edges = _edges(edges, "output")
    if edges.size == 0:
        raise MeasureError("no output edge")
    index = np.searchsorted(clock_edges, edges, side="right") - 1
    if np.any(index < 0):
        raise MeasureError("an output edge comes before every clock edge")
    return edges - clock_edges[index]


def high_time(t, v, level, start, stop):
    """Time that v spends above level inside [start, stop], from interpolated crossings."""
    t, v = _waveform(t, v)
    if not t[0] <= start < stop <= t[-1]:
        raise MeasureError(f"window {start:g} to {stop:g} s lies outside the waveform")
    rises = crossings(t, v, level, "rise")
    falls = crossings(t, v, level, "fall")
    events = sorted([(time, 1) for time in rises if start < time < stop]
                    + [(time, 0) for time in falls if start < time < stop])
    high = np.interp(start, t, v) > level
    total, since = 0.0, start
    for time, rising in events:
        if high:
            total += time - since
        high, since = bool(rising), time
    if high:
        total += stop - since
    return total


def charge_per_rise(t, i, v, level):
    """Charge of current i over each rising edge of v.

    Each edge's window runs from halfway through the low phase before it to
    halfway through the high phase after it, so the current must have settled
    by the middle of each phase.
    """
    t, i = _waveform(t, i)
    _, v = _waveform(t, v)
    rises = crossings(t, v, level, "rise")
    falls = crossings(t, v, level, "fall")
    charges = []
    for rise in rises:
        before = falls[falls < rise]
        after = falls[falls > rise]
        if before.size == 0 or after.size == 0:
            continue
        start, stop = (before[-1] + rise) / 2, (rise + after[0]) / 2
        charges.append(mean(t, i, start, stop) * (stop - start))
    if not charges:
        raise MeasureError("no rising edge with a falling edge on each side")
    return np.array(charges)


def first_pulse(t, v, level, start, stop, high=True):
    """Begin and end of the first pulse above level (or below, with high False)
    that begins inside [start, stop)."""
    t, v = _waveform(t, v)
    begin_edge, end_edge = ("rise", "fall") if high else ("fall", "rise")
    begins = crossings(t, v, level, begin_edge)
    begins = begins[(begins >= start) & (begins < stop)]
    if begins.size == 0:
        raise MeasureError(f"no {'high' if high else 'low'} pulse begins between {start:g} and {stop:g} s")
    ends = crossings(t, v, level, end_edge)
    ends = ends[ends > begins[0]]
    if ends.size == 0:
        raise MeasureError(f"the pulse at {begins[0]:g} s does not end")
    return float(begins[0]), float(ends[0])


def longest_phase(t, v, level, start, stop, high=True):
    """Longest whole phase above level (below, with high False) that lies inside [start, stop]."""
    t, v = _waveform(t, v)
    if not (np.isfinite(start) and np.isfinite(stop) and t[0] <= start < stop <= t[-1]):
        raise MeasureError(f"window {start:g} to {stop:g} s lies outside the waveform")
    begin_edge, end_edge = ("rise", "fall") if high else ("fall", "rise")
    begins = crossings(t, v, level, begin_edge)
    ends = crossings(t, v, level, end_edge)
    widths = []
    for begin in begins[(begins >= start) & (begins < stop)]:
        later = ends[ends > begin]
        if later.size and later[0] <= stop:
            widths.append(later[0] - begin)
    if not widths:
        raise MeasureError(f"no whole {'high' if high else 'low'} phase between {start:g} and {stop:g} s")
    return float(max(widths))
