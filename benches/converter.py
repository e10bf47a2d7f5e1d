"""Pulsewidth converter testbench"""

import re
import sys
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from model.drivers import CONVERTER_DRIVER  # noqa: E402
from model.measure import MeasureError, crossings  # noqa: E402
from model.spice import Corner, SimError, run  # noqa: E402

PERIOD = 1 / 3.6e9
BITS = 48
EDGE = 15e-12
SEEDS = [f"pwc-{index:02d}" for index in range(1, 21)]

# Run plan: power up, clear on a falling sel, time one high phase, raise sel,
# time one low phase. The start-up time covers the power-up and the first clear at ss.
SEL_FALL = 25e-12
FIRST_RISE = 130e-12
TOGGLE_AFTER = 100e-12
READ_AFTER = 100e-12
MAX_STEP = 2e-12

# Balance search: stop when the bracket is this narrow, or after this many runs
BRACKET_PS = 1.5
MAX_RUNS = 5


class BenchError(RuntimeError):
    """A waveform or count that the bench cannot read."""


def spiceinit(header):
    """ngspice's init file for each run folder: one thread and the BSIM-CMG model."""
    text = Path(header).read_text()
    match = re.search(r"(?im)^\s*\.include\s+['\"]?(\S+?\.pm)", text)
    if not match:
        raise SimError(f"{header} includes no model file")
    osdi = Path(match.group(1)).resolve().parent.parent / "osdi" / "bsimcmg.osdi"
    if not osdi.is_file():
        raise SimError(f"{osdi} is missing")
    return f"set num_threads=1\nosdi {osdi}\n"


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


def deck(corner, include, high, extra_periods=0):
    """One high window (sel = 0) and one low window (sel = 1) at one duty."""
    vdd = corner.vdd
    rise = FIRST_RISE
    fall = rise + high
    toggle = fall + TOGGLE_AFTER
    last_rise = rise + (2 + extra_periods) * PERIOD
    stop = last_rise + READ_AFTER
    ports = " ".join(f"q{index}" for index in range(BITS - 1, -1, -1))
    probes = " ".join([f"v(xdut.d{index})" for index in range(BITS)]
                      + [f"v(q{index})" for index in range(BITS)])
    return f"""* converter pair at {high * 1e12:.2f} ps high
.include {corner.header}
{include}
Vdd vdd 0 pwl(0 0 10p {{vdd}})
Vddc vddc 0 pwl(0 0 10p {{vdd}})
Vsrc src 0 pulse(0 {{vdd}} {rise - EDGE / 2:.6e} {EDGE:.6e} {EDGE:.6e} {high - EDGE:.6e} {PERIOD:.6e})
Vsel sel 0 pwl(0 {vdd} {SEL_FALL:.6e} {vdd} {SEL_FALL + 10e-12:.6e} 0 {toggle:.6e} 0 {toggle + 10e-12:.6e} {vdd})
{CONVERTER_DRIVER}
Xdut ck sel {ports} vddc 0 pwc
.control
tran 0.5p {stop:.6e} 0 {MAX_STEP:.6e} uic
rusage all
write pair.raw v(ck) v(sel) v(xdut.x) v(xdut.xm) v(xdut.clrb0) i(vddc) {probes}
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

    # the first clear must be over before the high window opens
    released = crossings(time, vectors["xdut.clrb0"], level, "rise")
    opened = crossings(time, vectors["xdut.xm"], level, "rise")
    if released[released < start_high].size == 0 or opened[opened < start_high].size == 0:
        raise BenchError("the high window has no clear before it")
    if released[released < start_high][-1] > opened[opened < start_high][-1]:
        raise BenchError("the first clear cuts into the high window")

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


def pair(corner, include, high, name, directory, extra_periods=0):
    folder = directory / name
    folder.mkdir(parents=True, exist_ok=True)
    (folder / ".spiceinit").write_text(corner.init)
    result = run(deck(corner, include, high, extra_periods), "pair", folder)
    print(result.report(), flush=True)
    return analyse(corner, result, high, extra_periods)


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


def balance(corner, include, directory, bracket, distortion):
    """High time at which count_high >= count_low first holds, by bisection.

    Both windows share one chain and one x driver, so a count depends only on
    the width of the pulse on x. The flip then lies less than half a cell
    below half the period plus half the difference of the two paths' pulse
    skews. The first run measures those skews, and later runs bisect the rest.
    """
    bottom, top = bracket
    lower, upper = -np.inf, np.inf
    runs = 0
    while True:
        target = 0.5 * (bottom + top)
        source = target - distortion
        result = pair(corner, include, source, f"run{runs}", directory)
        runs += 1
        high = result["high"]
        distortion = high - source
        flips = result["count_high"] >= result["count_low"]
        print(f"  high {high * 1e12:.2f} ps: count_high {result['count_high']}, "
              f"count_low {result['count_low']}, {'flipped' if flips else 'not flipped'}", flush=True)
        if flips:
            upper = min(upper, high)
        else:
            lower = max(lower, high)

        # after the first run, bound the search by this draw's own skews
        if runs == 1:
            centre = PERIOD / 2 + (result["skew_low"] - result["skew_high"]) / 2
            half_cell = 0.5 * 1.05 * result["cell_max"]
            bottom, top = centre - half_cell - 0.3e-12, centre + 0.3e-12
        if upper <= bottom or lower >= top:
            # counts and skews disagree: widen to a plain bisection
            bottom -= 4 * result["cell"]
            top += 4 * result["cell"]
        bottom, top = max(bottom, lower), min(top, upper)

        if runs >= 2 and top - bottom <= BRACKET_PS * 1e-12:
            return 0.5 * (bottom + top), runs
        if runs >= MAX_RUNS:
            raise BenchError(f"the balance point is known only to {(top - bottom) * 1e12:.1f} ps "
                             f"after {runs} runs")


def main():
    try:
        corner = Corner()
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
        for name in SEEDS:
            rng = np.random.default_rng(int(name.split("-")[1]) + 7100)
            flat, _ = flat_block(text, rng, corner.params["sigvt"])
            path = directory / name / "pwc_mismatch.sp"
            path.parent.mkdir(parents=True, exist_ok=True)
            path.write_text(flat)
            print(f"draw {name}", flush=True)
            point, runs = balance(corner, f".include {path}", directory / name, bracket, distortion)
            print(f"  balance at {point * 1e12:.2f} ps high after {runs} runs")
            print(f"balance_err_ps = {abs(point - PERIOD / 2) * 1e12:.3f}", flush=True)
    except (SimError, BenchError, MeasureError, KeyError, IndexError, OSError) as error:
        print(f"converter: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
