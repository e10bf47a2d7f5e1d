"""Reference clocks, step responses and the settling run's end rule"""

import numpy as np

from measure import MeasureError


def reference_edges(first, period, stop, step_at=None, step=0.0):
    """Rising-edge times of the reference: every edge from step_at on moves by step."""
    if not (period > 0 and stop > first):
        raise MeasureError("the reference needs a positive period and a stop after its first edge")
    edges = first + period * np.arange(int(np.floor((stop - first) / period)) + 1)
    if step_at is not None:
        edges = np.where(edges >= step_at, edges + step, edges)
    return edges


def pwl_clock(name, node, edges, period, high, edge_time=10e-12):
    """A PWL source line with 50 % duty pulses rising at the given times, edges centred on them."""
    if np.any(np.diff(edges) <= period / 2 + 2 * edge_time):
        raise MeasureError("reference edges too close together for their pulses")
    points = [(0.0, 0.0)]
    for edge in edges:
        start = edge - edge_time / 2
        fall = edge + period / 2 - edge_time / 2
        points += [(start, 0.0), (start + edge_time, high), (fall, high), (fall + edge_time, 0.0)]
    text = " ".join(f"{time:.7e} {level:.4g}" for time, level in points)
    return f"{name} {node} 0 pwl({text})"


def step_difference(first, second, start, step, window):
    """Largest difference of two phase-step responses over a window from the step, % of the step.

    Each response is (reference edge times, fb minus ref at those edges), both runs starting from
    the same state with the reference moved by step at start, so that each begins near -step.
    The responses are compared as they are, so a difference in static phase offset counts too.
    Edges of the two runs are paired by the nearest time, and both must start at the same edge
    and last the whole window.
    """
    if step == 0:
        raise MeasureError("a zero step has no response to compare")
    if not window > 0:
        raise MeasureError("the window must be positive")
    responses = []
    for times, errors in (first, second):
        times = np.asarray(times, dtype=float)
        errors = np.asarray(errors, dtype=float)
        if times.size != errors.size or times.size == 0:
            raise MeasureError("a response needs one phase error for each reference edge")
        if not (np.all(np.isfinite(times)) and np.all(np.isfinite(errors))):
            raise MeasureError("a response holds a value that is not finite")
        inside = (times >= start) & (times <= start + window)
        if np.count_nonzero(inside) < 3:
            raise MeasureError("fewer than three reference edges after the step")
        times, errors = times[inside], errors[inside]
        spacing = np.min(np.diff(times))
        if times[-1] < start + window - 1.5 * spacing:
            raise MeasureError(f"a response ends {(start + window - times[-1]) * 1e9:.1f} ns before the window")
        if abs(errors[0] + step) > 0.25 * abs(step):
            raise MeasureError(f"a response starts at {errors[0] * 1e12:.1f} ps, where the step puts it at "
                               f"{-step * 1e12:.1f} ps")
        responses.append((times, errors))
    (times_a, errors_a), (times_b, errors_b) = responses
    spacing = np.min(np.diff(times_a))
    if abs(times_a[0] - times_b[0]) > 0.25 * spacing:
        raise MeasureError("the two responses start at different reference edges")
    nearest = np.abs(times_b[None, :] - times_a[:, None]).argmin(axis=1)
    paired = np.abs(times_b[nearest] - times_a) < 0.25 * spacing
    if np.count_nonzero(paired) < 3:
        raise MeasureError("the two responses share fewer than three reference edges")
    difference = np.abs(errors_a[paired] - errors_b[nearest[paired]])
    return float(np.max(difference) / abs(step) * 100)


def wide_threshold(reset, fraction):
    """The detector's wide threshold, a fixed fraction of its reset pulse."""
    if not (np.isfinite(reset) and 0 < reset < 200e-12):
        raise MeasureError(f"a reset pulse of {reset * 1e12:.1f} ps gives no threshold")
    if not 0 < fraction < 1:
        raise MeasureError(f"a threshold of {fraction} reset pulses is not a fraction")
    return fraction * reset


def hold_checks(t, both, wide, clocks, codes, edges, errors, hold, limit, threshold, half):
    """The end rule over a run's last hold: what held, by name.

    The run must have stopped before its limit, and over the hold both flags must be set, wide
    low, every phase error inside the threshold and the code the same at every logic clock.
    """
    t = np.asarray(t, dtype=float)
    both = np.asarray(both, dtype=float)
    wide = np.asarray(wide, dtype=float)
    clocks, codes = np.asarray(clocks, dtype=float), np.asarray(codes)
    edges, errors = np.asarray(edges, dtype=float), np.asarray(errors, dtype=float)
    if t.size < 2 or both.size != t.size or wide.size != t.size:
        raise MeasureError("the flags need one value at each time point")
    if np.any(np.diff(t) < 0):
        raise MeasureError("the run's time points go backwards")
    if clocks.size != codes.size or edges.size != errors.size:
        raise MeasureError("codes and phase errors need one value for each clock and edge")
    if not (hold > 0 and limit > 0 and threshold > 0):
        raise MeasureError("the hold, the limit and the threshold must be positive")
    end = t[-1]
    window = t >= end - hold
    tail = edges >= end - hold
    last_codes = codes[clocks >= end - hold]
    return {
        "the run stopped before its limit": bool(end < limit * 0.999),
        "the run lasted the hold": bool(end - t[0] >= hold),
        "both flags set": bool(np.all(both[window] > half)),
        "wide low": bool(np.all(wide[window] < half)),
        "phase inside the wide threshold": bool(np.any(tail) and np.all(np.abs(errors[tail]) < threshold)),
        "code still": bool(last_codes.size > 1 and np.all(last_codes == last_codes[0])),
    }


def words_agree(high_count, low_count, high_time, low_time, cell, slack=1.0, max_offset=6.0):
    """Whether the converter's two words fit the high and low times measured on the pin.

    Both words come from one chain, so they share one offset in cells: the window's latency and
    its last partial stage, which the converter's testbench fits at 10 to 37 ps over its corners.
    The offset, fitted from the two words, must lie between 0 and max_offset cells; each word
    must lie within slack counts of its time over the cell delay less that offset; and the
    larger word must belong to the longer phase when the phases differ by more than two cells.
    A swapped select, a reversed word or a wrong cell delay fails one of the three.
    """
    if not (cell > 0 and high_time > 0 and low_time > 0):
        raise MeasureError("the check needs positive times and cell delay")
    pairs = ((high_count, high_time / cell), (low_count, low_time / cell))
    offset = sum(cells - count for count, cells in pairs) / 2
    if not 0 <= offset <= max_offset:
        return False
    if any(abs(count - (cells - offset)) > slack for count, cells in pairs):
        return False
    if abs(high_time - low_time) > 2 * cell:
        return (high_count > low_count) == (high_time > low_time)
    return True


def duty_steps(sel_falls, sel_rises, logic_falls, stop):
    """Instants of each whole duty update, from the sel edges and the logic's falling reference edges.

    sel falls on a step (n0) and rises two reference cycles later (n2). The high word is latched
    on the first falling reference edge after sel falls (n1), the low word on the first after sel
    rises (n3), and the code moves on the next one (n4). Steps whose n4 comes after stop are left
    out. A sel that stays low for other than two reference cycles, or falls again before the update,
    raises.
    """
    sel_falls, sel_rises, logic_falls = (np.sort(np.asarray(edges, dtype=float))
                                         for edges in (sel_falls, sel_rises, logic_falls))
    steps = []
    for fall in sel_falls:
        rises = sel_rises[sel_rises > fall]
        high_latch = logic_falls[logic_falls > fall]
        if rises.size == 0 or high_latch.size == 0:
            break
        rise = rises[0]
        between = np.count_nonzero((logic_falls > fall) & (logic_falls < rise))
        if between != 2:
            raise MeasureError(f"sel falls at {fall:g} s and rises {between} reference cycles later, not 2")
        later = logic_falls[logic_falls > rise]
        if later.size < 2:
            break
        if sel_falls[(sel_falls > rise) & (sel_falls < later[1])].size:
            raise MeasureError(f"sel falls again before the update after {rise:g} s")
        if later[1] > stop:
            break
        steps.append({"sel_fall": float(fall), "high_latch": float(high_latch[0]), "sel_rise": float(rise),
                      "low_latch": float(later[0]), "update": float(later[1])})
    return steps
