"""Pulsewidth converter testbench"""

import os
import re
import sys
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from model.drivers import CONVERTER_DRIVER  # noqa: E402
from model.measure import MeasureError, crossings  # noqa: E402
from model.spice import Corner, SimError, read_raw, run, spiceinit  # noqa: E402

PERIOD = 1 / 3.6e9
BITS = 48
EDGE = 15e-12

# Mismatch draws: CI takes the first 20, and a longer sweep sets CONVERTER_DRAWS
# to a count (200) or a range of draw numbers (51-100)
DRAWS = "1-20"

# Run plan: power up, clear on a falling sel, time one high phase, raise sel,
# time one low phase. The start-up time covers the power-up and the first clear at ss.
SEL_FALL = 25e-12
FIRST_RISE = 130e-12
TOGGLE_AFTER = 100e-12
READ_AFTER = 100e-12

# A run that times one phase resumes the pair run this long before the sel edge
# that clears for it. Device-internal nodes restart from zero, and the clear that
# follows washes that out. A low phase then opens this long after sel rises, 60 ps
# after the clear ends at ss.
RESUME_AFTER = 5e-12
LOW_OPENING = 120e-12

# Step ceiling: 3 ps where it holds against the 2 ps runs. The kit's gate-tunnelling
# model stops ngspice with "Timestep too small" at -40 C, so ff keeps 2 ps.
MAX_STEP = {"tt": 3e-12, "ss": 3e-12}
DEFAULT_STEP = 2e-12

# Balance search: stop when the bracket is this narrow, or after this many windows
BRACKET_PS = 1.5
MAX_WINDOWS = 10


class BenchError(RuntimeError):
    """A waveform or count that the bench cannot read."""


def draw_names(setting):
    """Names of the draws that a count or a range of draw numbers selects."""
    match = re.fullmatch(r"\s*(?:(\d+)\s*-\s*)?(\d+)\s*", setting)
    if not match:
        raise BenchError(f"CONVERTER_DRAWS '{setting}' is neither a count nor a range such as 51-100")
    first, last = int(match.group(1) or 1), int(match.group(2))
    if not 1 <= first <= last:
        raise BenchError(f"CONVERTER_DRAWS '{setting}' selects no draw")
    return [f"pwc-{index:02d}" for index in range(first, last + 1)]


def draw_seed(name):
    return int(name.split("-")[1]) + 7100


def logical_lines(text):
    lines = []
    for raw in text.splitlines():
        line = raw.split("$")[0].split(";")[0].rstrip()
        if not line.strip() or line.lstrip().startswith("*"):
            continue
        if line.startswith("+") and lines:
            lines[-1] += " " + line[1:].strip()
        else:
            lines.append(line.strip())
    return lines


def subcircuits(text):
    """Each subcircuit's ports and body lines."""
    table = {}
    current = None
    for line in logical_lines(text):
        fields = line.split()
        key = fields[0].lower()
        if key == ".subckt":
            current = fields[1].lower()
            table[current] = ([f for f in fields[2:] if "=" not in f], [])
        elif key == ".ends":
            current = None
        elif current is not None:
            table[current][1].append(line)
    return table


def flatten(table, name, ports, prefix, out):
    """Expand subcircuit name into out, its internal nets renamed with prefix."""
    formal, body = table[name]
    mapping = dict(zip(formal, ports))

    def net(node):
        if node in mapping:
            return mapping[node]
        if node == "0":
            return node
        return f"{prefix}{node}" if prefix else node

    for line in body:
        fields = line.split()
        kind = fields[0][0].lower()
        suffix = f"_{prefix[:-1]}" if prefix else ""
        if kind == "x":
            nodes = [f for f in fields[1:] if "=" not in f]
            child = nodes[-1].lower()
            if child not in table:
                raise SimError(f"subcircuit {child} is not defined")
            flatten(table, child, [net(n) for n in nodes[:-1]], f"{prefix}{fields[0].lower()}_", out)
        elif kind == "n":
            out.append(" ".join([fields[0] + suffix] + [net(n) for n in fields[1:5]] + fields[5:]))
        elif kind in "cr":
            out.append(" ".join([fields[0] + suffix] + [net(n) for n in fields[1:3]] + fields[3:]))
        else:
            raise SimError(f"cannot flatten '{line}'")


def flat_block(text, rng=None, sigvt=0.0):
    """The block as one flat subcircuit, each transistor with its own threshold draw."""
    table = subcircuits(text)
    if "pwc" not in table:
        raise SimError("no subcircuit pwc in the netlist")
    ports = table["pwc"][0]
    lines = []
    flatten(table, "pwc", ports, "", lines)
    devices = 0
    for index, line in enumerate(lines):
        if not line.startswith(("N", "n")):
            continue
        devices += 1
        if rng is None:
            continue
        nfin = re.search(r"(?i)\bnfin\s*=\s*(\d+)", line)
        fins = int(nfin.group(1)) if nfin else 1
        shift = rng.normal(0.0, sigvt / np.sqrt(fins))
        lines[index] = f"{line} delvtrand={shift:.6e}"
    body = "\n".join(lines)
    return f".subckt pwc {' '.join(ports)}\n{body}\n.ends pwc\n", devices


def max_step(corner):
    return MAX_STEP.get(corner.name, DEFAULT_STEP)


def resumed(points, start):
    """Piecewise-linear points from start on, with time counted from start."""
    times = [time for time, _ in points]
    if any(later <= earlier for earlier, later in zip(times, times[1:])):
        raise SimError("the source's points do not move forward in time")
    first = float(np.interp(start, times, [level for _, level in points]))
    return [(0.0, first)] + [(time - start, level) for time, level in points if time > start]


def pwl(points):
    return "pwl(" + " ".join(f"{time:.6e} {level:.6g}" for time, level in points) + ")"


def state_at(vectors, when):
    """Node voltages at the first time point from when on, driven nodes and device nodes left out."""
    time = vectors["time"]
    if not time[0] <= when <= time[-1]:
        raise BenchError(f"no state at {when * 1e12:.1f} ps in a run of {time[-1] * 1e12:.1f} ps")
    index = int(np.searchsorted(time, when))
    driven = {"vdd", "vddc", "src", "sel", "time"}
    state = {name: float(values[index]) for name, values in vectors.items()
             if name not in driven and "#" not in name and "(" not in name}
    if "xdut.x" not in state or "q0" not in state:
        raise BenchError("the saved state holds no converter nodes")
    return float(time[index]), state


def deck(corner, include, high, extra_periods=0, plan="pair", resume=None, save_state=False):
    """One high window (sel = 0) and one low window (sel = 1) at one duty.

    Plans "high" and "low" time one phase only. They resume a pair run from its
    node voltages before the clear that precedes that phase (resume: the time,
    the voltages and the pair run's high time), and the source repeats the pair
    run's edges up to the phase. save_state writes every node of a pair run.
    """
    vdd = corner.vdd
    rise = FIRST_RISE
    fall = rise + high
    toggle = fall + TOGGLE_AFTER
    last_rise = rise + (2 + extra_periods) * PERIOD
    stop = last_rise + READ_AFTER
    source = (f"pulse(0 {{vdd}} {rise - EDGE / 2:.6e} {EDGE:.6e} {EDGE:.6e} {high - EDGE:.6e} "
              f"{PERIOD:.6e})")
    sel = (f"pwl(0 {vdd} {SEL_FALL:.6e} {vdd} {SEL_FALL + 10e-12:.6e} 0 {toggle:.6e} 0 "
           f"{toggle + 10e-12:.6e} {vdd})")
    supply = "pwl(0 0 10p {vdd})"
    start, initial = 0.0, ""
    if plan in ("high", "low"):
        if not isinstance(resume, tuple):
            raise SimError(f"a {plan} run resumes a pair run")
        start, voltages, pair_high = resume
        edges = [(0, 0), (rise - EDGE / 2, 0), (rise + EDGE / 2, vdd)]
        if plan == "high":
            edges += [(fall - EDGE / 2, vdd), (fall + EDGE / 2, 0)]
            stop = toggle
            sel = pwl(resumed([(0, vdd), (SEL_FALL, vdd), (SEL_FALL + 10e-12, 0)], start))
        else:
            # the pair run's edges, then a low phase that opens once its clear is over
            opening = rise + pair_high + TOGGLE_AFTER + LOW_OPENING
            back = opening + PERIOD - high
            edges += [(rise + pair_high - EDGE / 2, vdd), (rise + pair_high + EDGE / 2, 0),
                      (rise + PERIOD - EDGE / 2, 0), (rise + PERIOD + EDGE / 2, vdd),
                      (opening - EDGE / 2, vdd), (opening + EDGE / 2, 0),
                      (back - EDGE / 2, 0), (back + EDGE / 2, vdd)]
            toggle = rise + pair_high + TOGGLE_AFTER
            stop = back + READ_AFTER
            sel = pwl(resumed([(0, 0), (toggle, 0), (toggle + 10e-12, vdd)], start))
        source = pwl(resumed(edges, start))
        supply = "{vdd}"
        stop -= start
        initial = "\n".join(f".ic v({name})={value:.9e}" for name, value in sorted(voltages.items()))
    elif plan != "pair":
        raise SimError(f"unknown run plan {plan}")
    ports = " ".join(f"q{index}" for index in range(BITS - 1, -1, -1))
    probes = " ".join([f"v(xdut.d{index})" for index in range(BITS)]
                      + [f"v(q{index})" for index in range(BITS)])
    state = "\nwrite state.raw all" if save_state else ""
    return f"""* converter {plan} run at {high * 1e12:.2f} ps high
.include {corner.header}
{include}
Vdd vdd 0 {supply}
Vddc vddc 0 {supply}
Vsrc src 0 {source}
Vsel sel 0 {sel}
{CONVERTER_DRIVER}
Xdut ck sel {ports} vddc 0 pwc
{initial}
.control
tran 0.5p {stop:.6e} 0 {max_step(corner):.6e} uic
rusage all
write {plan}.raw v(ck) v(sel) v(xdut.x) v(xdut.xm) v(xdut.clrb0) i(vddc) {probes}{state}
.endc
.end
"""


def count(vectors, when, level):
    """The word at time when, as the logic reads it: the number of ones."""
    time = vectors["time"]
    index = min(int(np.searchsorted(time, when)), time.size - 1)
    bits = [vectors[f"q{bit}"][index] > level for bit in range(BITS)]
    ones = int(sum(bits))
    if not all(bits[:ones]):
        word = "".join("1" if bit else "0" for bit in reversed(bits))
        raise BenchError(f"word {word} at {when * 1e12:.0f} ps is not a thermometer code")
    return ones


def first_after(edges, when, what):
    later = edges[edges > when]
    if later.size == 0:
        raise BenchError(f"no {what} after {when * 1e12:.0f} ps")
    return later[0]


def first_edge(time, trace, level, after, before):
    """First crossing of level in either direction between after and before, or nan.

    Stages alternate in polarity, so even bits fall and odd bits rise as the edge passes.
    """
    edges = np.sort(np.concatenate([crossings(time, trace, level, "rise"),
                                    crossings(time, trace, level, "fall")]))
    edges = edges[(edges > after) & (edges < before)]
    return float(edges[0]) if edges.size else np.nan


def cleared_before(vectors, level, start, name):
    """The first clear must be over before the first window opens."""
    time = vectors["time"]
    released = crossings(time, vectors["xdut.clrb0"], level, "rise")
    opened = crossings(time, vectors["xdut.xm"], level, "rise")
    if released[released < start].size == 0 or opened[opened < start].size == 0:
        raise BenchError(f"the {name} window has no clear before it")
    if released[released < start][-1] > opened[opened < start][-1]:
        raise BenchError(f"the first clear cuts into the {name} window")


def analyse(corner, result, high, extra_periods=0):
    """Counts, phase times and chain timing of one pair run."""
    vectors = result.vectors
    time = vectors["time"]
    level = corner.vdd / 2
    ck_rise = crossings(time, vectors["ck"], level, "rise")
    ck_fall = crossings(time, vectors["ck"], level, "fall")
    x_rise = crossings(time, vectors["xdut.x"], level, "rise")
    x_fall = crossings(time, vectors["xdut.x"], level, "fall")
    toggle = FIRST_RISE + high + TOGGLE_AFTER

    # high window: the first whole high phase
    rise0 = first_after(ck_rise, FIRST_RISE - 50e-12, "rising ck")
    fall0 = first_after(ck_fall, rise0, "falling ck")
    start_high = first_after(x_rise, rise0, "rising x")
    end_high = first_after(x_fall, start_high, "falling x")
    count_high = count(vectors, toggle - 2e-12, level)

    cleared_before(vectors, level, start_high, "high")

    # the clear must empty the word before the low window
    after = (time > toggle) & (time < toggle + 200e-12)
    ones = np.sum([vectors[f"q{bit}"][after] > level for bit in range(BITS)], axis=0)
    if ones.size == 0 or ones.min() != 0:
        raise BenchError("the clear after the sel edge left ones in the word")

    # low window: the first whole low phase after the clear
    fall1 = first_after(ck_fall, toggle + 100e-12, "falling ck")
    rise2 = first_after(ck_rise, fall1, "rising ck")
    start_low = first_after(x_rise, fall1, "rising x")
    end_low = first_after(x_fall, start_low, "falling x")
    count_low = count(vectors, time[-1], level)
    if end_low > time[-1] - 20e-12 or end_high > toggle - 20e-12:
        raise BenchError("a window ends too close to its read")

    # chain timing in the high window
    arrivals = np.array([first_edge(time, vectors[f"xdut.d{bit}"], level, start_high, end_high + 20e-12)
                         for bit in range(BITS)]) - start_high
    reached = arrivals[:max(count_high, 2)]
    steps = np.diff(reached[1:]) if reached.size > 3 else np.diff(reached)
    if steps.size == 0 or not np.all(np.isfinite(steps)):
        raise BenchError("the chain timing could not be read")

    # supply of the block over the last whole period
    supply = np.nan
    if extra_periods:
        last = ck_rise[ck_rise < time[-1]]
        if last.size >= 2:
            window = (time >= last[-2]) & (time <= last[-1])
            current = -vectors["i(vddc)"][window]
            supply = corner.vdd * np.trapezoid(current, time[window]) / (last[-1] - last[-2])

    return {
        "count_high": count_high,
        "count_low": count_low,
        "high": fall0 - rise0,
        "low": rise2 - fall1,
        "skew_high": (end_high - start_high) - (fall0 - rise0),
        "skew_low": (end_low - start_low) - (rise2 - fall1),
        "latency": start_high - rise0,
        "cell": float(np.mean(steps)),
        "cell_max": float(np.max(steps[-4:])),
        "power": supply,
    }


def analyse_window(corner, result, plan):
    """Count, phase time and skew of a run that times one phase.

    The phase is given as the high time of its period: the high time itself, or the
    period less the low time.
    """
    vectors = result.vectors
    time = vectors["time"]
    level = corner.vdd / 2
    edges = {edge: crossings(time, vectors["ck"], level, edge) for edge in ("rise", "fall")}
    x_rise = crossings(time, vectors["xdut.x"], level, "rise")
    x_fall = crossings(time, vectors["xdut.x"], level, "fall")
    opening, closing = ("rise", "fall") if plan == "high" else ("fall", "rise")

    begin = first_after(edges[opening], FIRST_RISE - 50e-12, f"{opening} of ck")
    end = first_after(edges[closing], begin, f"{closing} of ck")
    start = first_after(x_rise, begin, "rising x")
    finish = first_after(x_fall, start, "falling x")
    cleared_before(vectors, level, start, plan)
    opened = min(int(np.searchsorted(time, start)), time.size - 1)
    if any(vectors[f"q{bit}"][opened] > level for bit in range(BITS)):
        raise BenchError(f"the word is not empty when the {plan} window opens")
    if finish > time[-1] - 20e-12:
        raise BenchError(f"the {plan} window ends too close to its read")
    phase = end - begin
    return {
        "plan": plan,
        "count": count(vectors, time[-1], level),
        "phase": phase,
        "high": phase if plan == "high" else PERIOD - phase,
        "skew": (finish - start) - phase,
    }


def simulate(corner, include, high, name, directory, extra_periods=0, plan="pair", resume=None,
             save_state=False):
    folder = directory / name
    folder.mkdir(parents=True, exist_ok=True)
    (folder / ".spiceinit").write_text(corner.init)
    result = run(deck(corner, include, high, extra_periods, plan, resume, save_state), plan, folder)
    print(result.report(), flush=True)
    return result


def pair(corner, include, high, name, directory, extra_periods=0):
    result = simulate(corner, include, high, name, directory, extra_periods)
    return analyse(corner, result, high, extra_periods)


def resume_points(corner, folder, high):
    """States of a pair run before its first and its second sel edge."""
    path = folder / "state.raw"
    vectors = read_raw(path)
    path.unlink()
    toggle = FIRST_RISE + high + TOGGLE_AFTER
    return {"high": state_at(vectors, SEL_FALL - RESUME_AFTER),
            "low": state_at(vectors, toggle - RESUME_AFTER)}


def window(corner, include, high, plan, name, directory, resume):
    result = simulate(corner, include, high, name, directory, plan=plan, resume=resume)
    result.vectors["time"] = result.vectors["time"] + resume[0]
    return analyse_window(corner, result, plan)


def known_answer(corner, include, directory):
    """40/60 and 60/40 duty: counts against the phase times over the cell delay."""
    cases = []
    for duty, extra in ((0.4, 0), (0.6, 1)):
        print(f"known answer: {duty:.0%} duty", flush=True)
        cases.append(pair(corner, include, duty * PERIOD, f"duty{round(duty * 100)}", directory, extra))

    # one offset common to every count, fitted in cell delays
    cell = float(np.mean([case["cell"] for case in cases]))
    phases = np.array([[case["high"], case["low"]] for case in cases]).ravel()
    counts = np.array([[case["count_high"], case["count_low"]] for case in cases]).ravel()
    offset = float(np.mean(phases - counts * cell))
    residual = counts - (phases - offset) / cell
    ordered = cases[0]["count_high"] < cases[0]["count_low"] and cases[1]["count_high"] > cases[1]["count_low"]
    for case in cases:
        print(f"count_high = {case['count_high']}")
        print(f"count_low = {case['count_low']}")
    print(f"offset {offset * 1e12:.1f} ps, residuals {np.round(residual, 2).tolist()} counts")
    print(f"cell_ps = {cell * 1e12:.3f}")
    print(f"count_ok = {int(ordered and bool(np.all(np.abs(residual) <= 1.0)))}")
    print(f"power_mw = {cases[1]['power'] * 1e3:.4f}")
    return cases


class FlipSearch:
    """Bracket of the high time at which count_high >= count_low first holds.

    count_high rises and count_low falls as the high time grows, so each timed
    window bounds its own count on one side of its high time. A flip is proven at
    a high time where the lowest count_high it can have reaches the highest
    count_low, and ruled out where the highest count_high stays below the lowest
    count_low. The prior bracket comes from the draw's own skews and is widened
    by four cells at a time while the windows disagree with it.
    """

    def __init__(self, prior, cell):
        if not (np.isfinite(prior[0]) and np.isfinite(prior[1]) and prior[0] < prior[1]):
            raise BenchError(f"the prior bracket {prior} is not an interval")
        if not (np.isfinite(cell) and cell > 0):
            raise BenchError(f"the cell delay {cell} is not positive")
        self.bottom, self.top = prior
        self.cell = cell
        self.windows = {"high": [], "low": []}
        self.pending = None
        self.following = False

    def add(self, plan, high, count):
        if plan not in self.windows:
            raise BenchError(f"unknown window {plan}")
        if not np.isfinite(high) or int(count) != count or not 0 <= count <= BITS:
            raise BenchError(f"a {plan} window at {high} with count {count} cannot be read")
        self.windows[plan].append((float(high), int(count)))

    def bounds(self, high):
        """Least and greatest count_high and count_low that the windows allow at high."""
        highs, lows = self.windows["high"], self.windows["low"]
        return (max([c for h, c in highs if h <= high], default=0),
                min([c for h, c in highs if h >= high], default=BITS),
                max([c for h, c in lows if h >= high], default=0),
                min([c for h, c in lows if h <= high], default=BITS))

    def proven(self):
        """Highest high time proven not to flip and lowest proven to flip."""
        lower, upper = -np.inf, np.inf
        for plan in self.windows.values():
            for high, _ in plan:
                high_least, high_most, low_least, low_most = self.bounds(high)
                if high_least >= low_most:
                    upper = min(upper, high)
                if high_most < low_least:
                    lower = max(lower, high)
        return lower, upper

    def update(self, last=None):
        """Narrow the bracket; last is the high time of a window timed alone."""
        lower, upper = self.proven()
        if lower >= upper:
            raise BenchError(f"flipped at {upper * 1e12:.2f} ps high but not at {lower * 1e12:.2f} ps")
        while upper <= self.bottom or lower >= self.top:
            self.bottom -= 4 * self.cell
            self.top += 4 * self.cell
        self.bottom, self.top = max(self.bottom, lower), min(self.top, upper)

        # a lone window that decided nothing is followed by the other phase at its high time
        self.pending = None
        if last is not None and not self.following and self.bottom < last < self.top:
            self.pending = last

    def done(self):
        return self.top - self.bottom <= BRACKET_PS * 1e-12

    def point(self):
        return 0.5 * (self.bottom + self.top)

    def next_window(self):
        """The phase to time next and its high time."""
        if self.pending is not None:
            high_least, high_most, _, _ = self.bounds(self.pending)
            plan = "low" if high_least == high_most else "high"
            self.following = True
            return plan, self.pending
        self.following = False
        target = self.point()
        high_least, high_most, _, _ = self.bounds(target)
        return ("low" if high_least == high_most else "high"), target


def balance(corner, include, directory, bracket, distortion):
    """High time at which count_high >= count_low first holds.

    Both windows share one chain and one x driver, so a count depends only on
    the width of the pulse on x. The flip then lies less than half a cell
    below half the period plus half the difference of the two paths' pulse
    skews. A first pair run measures those skews, and runs that time one phase
    each, resumed from the pair run's clears, bisect the rest.
    """
    target = 0.5 * (bracket[0] + bracket[1])
    opening = target - distortion
    result = simulate(corner, include, opening, "run0", directory, save_state=True)
    first = analyse(corner, result, opening)
    states = resume_points(corner, directory / "run0", opening)
    flips = first["count_high"] >= first["count_low"]
    print(f"  high {first['high'] * 1e12:.2f} ps: count_high {first['count_high']}, "
          f"count_low {first['count_low']}, {'flipped' if flips else 'not flipped'}", flush=True)

    # bound the search by this draw's own skews
    centre = PERIOD / 2 + (first["skew_low"] - first["skew_high"]) / 2
    half_cell = 0.5 * 1.05 * first["cell_max"]
    search = FlipSearch((centre - half_cell - 0.3e-12, centre + 0.3e-12), first["cell"])
    search.add("high", first["high"], first["count_high"])
    search.add("low", PERIOD - first["low"], first["count_low"])
    search.update()

    # source to pin: high time for the high phase, low time for the low phase
    shift = {"high": first["high"] - opening, "low": first["low"] - (PERIOD - opening)}

    def time_window(plan, high, name):
        source = high - shift["high"] if plan == "high" else high + shift["low"]
        start, voltages = states[plan]
        result = window(corner, include, source, plan, name, directory, (start, voltages, opening))
        shift[plan] = result["phase"] - (source if plan == "high" else PERIOD - source)
        return result["high"], result["count"]

    return narrow(search, time_window)


def narrow(search, time_window):
    """Time single phases until the bracket is narrow enough and no lone window is left undecided.

    The pair run counts as one run.
    """
    runs, timed = 1, 2
    while not (runs >= 2 and search.done() and search.pending is None):
        if timed >= MAX_WINDOWS:
            raise BenchError(f"the balance point is known only to "
                             f"{(search.top - search.bottom) * 1e12:.1f} ps after {timed} windows")
        plan, high = search.next_window()
        measured, ones = time_window(plan, high, f"run{runs}")
        runs += 1
        timed += 1
        search.add(plan, measured, ones)
        search.update(measured)
        print(f"  {plan} phase at {measured * 1e12:.2f} ps high: count_{plan} {ones}, "
              f"bracket {search.bottom * 1e12:.2f} to {search.top * 1e12:.2f} ps", flush=True)
    return search.point(), runs


def mismatch_draw(corner, text, directory, name, bracket, distortion):
    """Balance point of one draw and the number of runs it took."""
    rng = np.random.default_rng(draw_seed(name))
    flat, _ = flat_block(text, rng, corner.params["sigvt"])
    path = directory / name / "pwc_mismatch.sp"
    path.parent.mkdir(parents=True, exist_ok=True)
    path.write_text(flat)
    return balance(corner, f".include {path}", directory / name, bracket, distortion)


def main():
    try:
        corner = Corner()
        names = draw_names(os.environ.get("CONVERTER_DRAWS", DRAWS))
        print(f"mismatch draws {names[0]} to {names[-1]}", flush=True)
        directory = corner.directory / "converter"
        corner.init = spiceinit(corner.header)
        text = corner.netlist.read_text()
        if not re.search(r"(?im)^\s*\.subckt\s+pwc\s", text):
            text = (ROOT / "blocks" / "pwc.sp").read_text()
        _, devices = flat_block(text)
        print(f"transistors = {devices}")

        # known answer on the nominal block
        cases = known_answer(corner, corner.cells(["pwc"]), directory)
        distortion = float(np.mean([case["high"] - duty * PERIOD for case, duty in zip(cases, (0.4, 0.6))]))
        centre = PERIOD / 2 + float(np.mean([case["skew_low"] - case["skew_high"] for case in cases])) / 2
        cell = float(np.mean([case["cell"] for case in cases]))
        bracket = (centre - 0.55 * cell - 1e-12, centre + 1e-12)

        # balance under mismatch, one process for each draw
        failed = []
        for name in names:
            print(f"draw {name}", flush=True)
            try:
                point, runs = mismatch_draw(corner, text, directory, name, bracket, distortion)
            except (SimError, BenchError, MeasureError) as error:
                # Go on with the other draws so that a sweep records each failure, then exit non-zero
                print(f"  draw {name} failed: {error}", flush=True)
                failed.append(name)
                continue
            offset = point - PERIOD / 2
            print(f"  balance at {point * 1e12:.2f} ps high, {offset * 1e12:+.3f} ps from half the "
                  f"period, after {runs} runs")
            print(f"balance_err_ps = {abs(offset) * 1e12:.3f}", flush=True)
        if failed:
            raise BenchError(f"{len(failed)} of {len(names)} draws failed: {', '.join(failed)}")
    except (SimError, BenchError, MeasureError, KeyError, IndexError, OSError) as error:
        print(f"converter: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
