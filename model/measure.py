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
