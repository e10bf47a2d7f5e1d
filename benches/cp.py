"""Charge pump testbench"""

import re
import sys
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from model.measure import MeasureError, crossings  # noqa: E402
from model.spice import Corner, SimError, read_raw, run, run_at_ceilings  # noqa: E402

CODES = 4
NOMINAL_CODE = 1
WINDOW_BOTTOM = 0.25
WINDOW_HEADROOM = 0.15
WINDOW_STEPS = 30
RFAC_POINTS = (0.8, 1.0, 1.2)

PRESET_RATIO = 0.68
PRESET_AT = 10e-9
PRESET_STOP = 810e-9
# With ff devices at -40 C and R and C 20 % high the 2 ns ceiling stopped at the preset
# edge with the time step too small, so a run that stops so is repeated at 0.5 ns.
PRESET_STEP = 2e-9
PRESET_STEP_RETRY = 0.5e-9
PRESET_TOLERANCE = 5e-3
PRESET_FLAT = 1e-3

PULSE_WIDTHS = (25e-12, 40e-12)
PULSE_START = 400e-12
PULSE_STOP = 10.4e-9
RIPPLE_FROM = 3.5e-9
EDGE = 15e-12

TRACK_AT = (5e-9, 105e-9)
TRACK_STOP = 205e-9
TRACK_TOLERANCE = 0.01

DRAWS = 16
SEED = 4100
# Operating points of more pumps at once fall back on gmin stepping for minutes at ff
DRAW_GROUP = 8


class BenchError(RuntimeError):
    """A result that the bench cannot read or that breaks its own assumptions."""


# Measurements

def _vector(values, name):
    values = np.asarray(values, dtype=float)
    if values.ndim != 1 or values.size == 0:
        raise MeasureError(f"{name} must be a non-empty vector")
    if not np.all(np.isfinite(values)):
        raise MeasureError(f"{name} holds a value that is not finite")
    return values


def worst_mismatch_pct(up, down):
    """Largest UP and DN difference over a sweep, % of their mean."""
    up = _vector(up, "UP current")
    down = _vector(down, "DN current")
    if up.size != down.size:
        raise MeasureError("UP and DN sweeps differ in length")
    if np.any(up <= 0) or np.any(down <= 0):
        raise MeasureError("a pump current is zero or flows the wrong way")
    return float(np.max(200 * np.abs(up - down) / (up + down)))


def settle_time(t, v, target, tolerance, start):
    """Time from start after which v stays within tolerance of target to the end."""
    t = _vector(t, "time")
    v = _vector(v, "waveform")
    if t.size != v.size or t.size < 2:
        raise MeasureError("time and waveform differ in length")
    if np.any(np.diff(t) < 0):
        raise MeasureError("time runs backwards")
    outside = np.nonzero(np.abs(v - target) > tolerance)[0]
    if outside.size and outside[-1] == t.size - 1:
        raise MeasureError(f"the waveform ends {abs(v[-1] - target) * 1e3:.2f} mV from its target")
    last = t[outside[-1] + 1] if outside.size else t[0]
    return max(last, start) - start


def peak_to_peak(t, v, start, stop):
    t = _vector(t, "time")
    v = _vector(v, "waveform")
    if t.size != v.size:
        raise MeasureError("time and waveform differ in length")
    inside = (t >= start) & (t <= stop)
    if np.count_nonzero(inside) < 10 or t[-1] < stop:
        raise MeasureError(f"too few points from {start:g} s to {stop:g} s")
    return float(np.ptp(v[inside]))


def charge(t, current, start, stop):
    """Charge that a current carries from start to stop."""
    t = _vector(t, "time")
    current = _vector(current, "current")
    if t.size != current.size:
        raise MeasureError("time and current differ in length")
    if start < t[0] or stop > t[-1] or stop <= start:
        raise MeasureError(f"window {start:g} s to {stop:g} s is outside the run")
    grid = np.union1d(t[(t > start) & (t < stop)], [start, stop])
    return float(np.trapezoid(np.interp(grid, t, current), grid))


def rms_error_pct(values, nominal):
    """Root mean square of the relative departures from nominal, in %."""
    values = _vector(values, "draws")
    if values.size < 2:
        raise MeasureError("an estimate needs at least two draws")
    if not np.isfinite(nominal) or nominal == 0:
        raise MeasureError("the nominal value is zero or not finite")
    return float(100 * np.sqrt(np.mean((values / nominal - 1) ** 2)))


def spice_number(text):
    match = re.fullmatch(r"(?i)([-+]?[\d.]+(?:e[-+]?\d+)?)(meg|[fpnumk])?", text.strip())
    if not match:
        raise BenchError(f"'{text}' is not a number")
    scale = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3, "k": 1e3, "meg": 1e6}
    return float(match.group(1)) * scale.get((match.group(2) or "").lower(), 1.0)


def filter_resistor(text):
    """Nominal R of the loop filter, from its subcircuit's defaults."""
    match = re.search(r"(?im)^\s*\.subckt\s+lf\b([^\n]*)", text)
    pairs = re.findall(r"\b(\w+)\s*=\s*(\S+)", match.group(1)) if match else []
    values = {key.lower(): value for key, value in pairs}
    if "r" not in values:
        raise BenchError("the loop filter gives no default r")
    return spice_number(values["r"])


# Decks

def head(corner, title):
    return f"""* {title}
.include {corner.header}
{corner.cells(["cp", "lf"])}
* Every node gets 10 Gohm to ground (70 pA at most). Without it the operating
* point fails at ff, where vctrl and the amplifier nodes see only femtoamperes.
.option rshunt=1e10
* KLU solves the decks of many pumps far sooner: with the default solver the
* draws' operating point spent 98 s in gmin stepping at tt.
.options klu
Vdd vdd 0 {{vdd}}
Vhigh high 0 {{vdd}}"""


def bits(code):
    return ("high" if code >> 1 & 1 else "0"), ("high" if code & 1 else "0")


def window(corner):
    top = corner.vdd - WINDOW_HEADROOM
    return top, (top - WINDOW_BOTTOM) / WINDOW_STEPS


def static_deck(corner):
    """Pumps on a common swept vctrl, an idle pump with its filter, and the two limits."""
    top, step = window(corner)
    middle = (WINDOW_BOTTOM + top) / 2
    lines = [head(corner, "charge pump, static figures"), f"Vwindow window 0 {middle:.6f}"]
    probes = []

    # one pump for each code and side
    for code in range(CODES):
        icp1, icp0 = bits(code)
        for side, inputs in (("up", "high 0 0 high"), ("dn", "0 high high 0")):
            lines.append(f"X{side}{code} {inputs} {icp1} {icp0} 0 ctrl_{side}{code} vdd 0 cp")
            lines.append(f"V{side}{code} window ctrl_{side}{code} 0")
            probes.append(f"i(v{side}{code})")

    # idle pump and filter: leakage into vctrl
    icp1, icp0 = bits(NOMINAL_CODE)
    lines.append(f"Xidle 0 high 0 high {icp1} {icp0} 0 ctrl_idle vdd 0 cp")
    lines.append("Xidle_lf ctrl_idle 0 vdd 0 lf")
    lines.append("Vidle window ctrl_idle 0")
    probes.append("i(vidle)")

    # UP or DN held on into the filter alone
    lines.append(f"Xrise high 0 0 high {icp1} {icp0} 0 highest vdd 0 cp")
    lines.append("Xrise_lf highest 0 vdd 0 lf")
    lines.append(f"Xfall 0 high high 0 {icp1} {icp0} 0 lowest vdd 0 cp")
    lines.append("Xfall_lf lowest 0 vdd 0 lf")
    probes += ["v(highest)", "v(lowest)"]

    control = [".control", f"dc vwindow {WINDOW_BOTTOM} {top + step / 2:.9g} {step:.9g}",
               f"write cp_static.raw {' '.join(probes)}", "rusage all", ".endc", ".end"]
    return "\n".join(lines + control) + "\n"


def rfac_name(factor):
    return f"cp_rfac{round(factor * 10)}"


def rfac_deck(corner):
    """UP and DN at the nominal code, mid-window, for each resistor spread."""
    top, _ = window(corner)
    icp1, icp0 = bits(NOMINAL_CODE)
    lines = [head(corner, "charge pump, resistor spread"), f"Vwindow window 0 {(WINDOW_BOTTOM + top) / 2:.6f}"]
    for side, inputs in (("up", "high 0 0 high"), ("dn", "0 high high 0")):
        lines.append(f"X{side} {inputs} {icp1} {icp0} 0 ctrl_{side} vdd 0 cp")
        lines.append(f"V{side} window ctrl_{side} 0")
    lines.append(".control")
    for factor in RFAC_POINTS:
        lines += [f"alterparam rfac = {factor}", "reset", "op", f"write {rfac_name(factor)}.raw i(vup) i(vdn)"]
    lines += ["rusage all", ".endc", ".end"]
    return "\n".join(lines) + "\n"


def preset_deck(corner, max_step=PRESET_STEP):
    """Preset from an empty filter and from the top of the window."""
    vdd = corner.vdd
    icp1, icp0 = bits(NOMINAL_CODE)
    return f"""{head(corner, "charge pump, preset")}
Vpreset preset_source 0 pwl(0 0 {PRESET_AT:.4e} 0 {PRESET_AT + 50e-12:.4e} {vdd})
Rpreset preset_source preset 1k
Cpreset preset 0 2f
Xempty 0 high 0 high {icp1} {icp0} preset ctrl_empty vdd 0 cp
Xempty_lf ctrl_empty preset vdd 0 lf
Xfull 0 high 0 high {icp1} {icp0} preset ctrl_full vdd 0 cp
Xfull_lf ctrl_full preset vdd 0 lf
.ic v(ctrl_empty)=0 v(xempty_lf.zero)=0 v(ctrl_full)={vdd - WINDOW_HEADROOM:.4f} v(xfull_lf.zero)={vdd - WINDOW_HEADROOM:.4f}
* Gear steps: trapezoidal steps of 0.5 ns ring on the stiff amplifier nodes and stall.
.option method=gear
.control
tran 1n {PRESET_STOP:.4e} 0 {max_step:.4e}
write cp_preset.raw v(ctrl_empty) v(xempty_lf.zero) v(ctrl_full) v(xfull_lf.zero) v(preset)
rusage all
.endc
.end
"""


def driver(name, level_on, width, vdd, period):
    """Pulse source through a real source impedance and two kit inverters."""
    low, high = (0, vdd) if level_on else (vdd, 0)
    return f"""V{name}_source {name}_source 0 pulse({low} {high} {PULSE_START:.4e} {EDGE:.4e} {EDGE:.4e} {width - EDGE:.4e} {period:.6e})
R{name} {name}_source {name}_pin 1k
C{name} {name}_pin 0 2f
N{name}_1p {name}_1 {name}_pin vdd vdd pmos_lvt l=20n nfin=2
N{name}_1n {name}_1 {name}_pin 0 0 nmos_lvt l=20n nfin=2
N{name}_2p {name}_drive {name}_1 vdd vdd pmos_lvt l=20n nfin=2
N{name}_2n {name}_drive {name}_1 0 0 nmos_lvt l=20n nfin=2
C{name}_1 {name}_1 0 {{cwire}}
V{name}_sense {name}_drive {name} 0"""


def pulse_deck(corner):
    """Equal UP and DN pulses at the reference rate into the filter, one pump for each width."""
    vdd = corner.vdd
    start = PRESET_RATIO * vdd
    icp1, icp0 = bits(NOMINAL_CODE)
    lines = [head(corner, "charge pump, equal pulses")]
    saves = []
    for index, width in enumerate(PULSE_WIDTHS):
        names = [f"{pin}{index}" for pin in ("up", "upb", "dn", "dnb")]
        for pin, on in zip(names, (True, False, True, False)):
            lines.append(driver(pin, on, width, vdd, 1 / corner.params["fref"]))
        lines.append(f"Xpump{index} {' '.join(names)} {icp1} {icp0} 0 ctrl{index} vdd 0 cp")
        lines.append(f"Xpump{index}_lf ctrl{index} 0 vdd 0 lf")
        lines.append(f".ic v(ctrl{index})={start:.4f} v(xpump{index}_lf.zero)={start:.4f}")
        saves += [f"v(ctrl{index})"] + [f"v({pin})" for pin in names] + [f"i(v{pin}_sense)" for pin in names]
    lines += [".option method=trap", ".control", f"tran 5p {PULSE_STOP:.4e} 0 5p",
              f"write cp_pulse.raw i(vdd) {' '.join(saves)}", "rusage all", ".endc", ".end"]
    return "\n".join(lines) + "\n"


def track_deck(corner):
    """UP and DN held on while vctrl steps across the window and back."""
    top, _ = window(corner)
    icp1, icp0 = bits(NOMINAL_CODE)
    up, back = TRACK_AT
    steps = (f"0 {WINDOW_BOTTOM} {up:.4e} {WINDOW_BOTTOM} {up + 100e-12:.4e} {top:.4f} "
             f"{back:.4e} {top:.4f} {back + 100e-12:.4e} {WINDOW_BOTTOM}")
    return f"""{head(corner, "charge pump, window steps")}
Vstep step 0 pwl({steps})
Rstep step held 50
Xup high 0 0 high {icp1} {icp0} 0 ctrl_up vdd 0 cp
Vup held ctrl_up 0
Xdn 0 high high 0 {icp1} {icp0} 0 ctrl_dn vdd 0 cp
Vdn held ctrl_dn 0
.option method=gear
.control
tran 50p {TRACK_STOP:.4e} 0 100p
write cp_track.raw i(vup) i(vdn)
rusage all
.endc
.end
"""


def subcircuit(text, name):
    match = re.search(rf"(?ims)^\s*\.subckt\s+{name}\b.*?^\s*\.ends\b[^\n]*\n?", text)
    if not match:
        raise BenchError(f"no subcircuit {name} in the netlist")
    return match.group(0)


def drawn_pump(text, index, rng, sigvt):
    """The pump renamed cp_draw<index>, each transistor with its own threshold draw."""
    lines = []
    for raw in subcircuit(text, "cp").splitlines():
        line = raw.split("$")[0].rstrip()
        if line.lstrip().lower().startswith(".subckt"):
            line = re.sub(r"(?i)(\.subckt\s+)cp\b", rf"\1cp_draw{index}", line)
        elif line.lstrip().lower().startswith(".ends"):
            line = f".ends cp_draw{index}"
        elif line.lstrip().startswith(("N", "n")):
            fins = re.search(r"(?i)\bnfin\s*=\s*(\d+)", line)
            if not fins:
                raise BenchError(f"no nfin on '{line.strip()}'")
            line += f" delvtrand={rng.normal(0.0, sigvt / np.sqrt(int(fins.group(1)))):.6e}"
        lines.append(line)
    return "\n".join(lines)


def drawn_pumps(corner, text):
    """Every drawn pump's subcircuit, in the order of one fixed-seed generator."""
    rng = np.random.default_rng(SEED)
    return [drawn_pump(text, index, rng, corner.params["sigvt"]) for index in range(1, DRAWS + 1)]


def draw_deck(corner, pumps, first, name):
    """Pumps at mid-window, UP and DN each on: pump 0 without draws, then the drawn ones from first.

    The other side is steered nowhere rather than into the dummy, so that the dummy
    stays at vctrl and the operating point converges at ff.
    """
    top, _ = window(corner)
    middle = (WINDOW_BOTTOM + top) / 2
    icp1, icp0 = bits(NOMINAL_CODE)
    lines = [head(corner, "charge pump, threshold draws"), f"Vwindow window 0 {middle:.6f}"]
    probes = []
    for index in [0] + list(range(first, first + len(pumps))):
        cell = "cp"
        if index:
            lines.append(pumps[index - first])
            cell = f"cp_draw{index}"
        for side, inputs in (("up", "high 0 0 0"), ("dn", "high high high 0")):
            lines.append(f"X{side}{index} {inputs} {icp1} {icp0} 0 ctrl_{side}{index} vdd 0 {cell}")
            lines.append(f"V{side}{index} window ctrl_{side}{index} 0")
            probes += [f"i(v{side}{index})"]
        probes.append(f"v(xup{index}.vsense)")
    lines += [".control", "op", f"write {name}.raw v(vdd) {' '.join(probes)}", "rusage all", ".endc", ".end"]
    return "\n".join(lines) + "\n"


# Figures

def currents(vectors, side, code):
    """UP or DN current of one pump, positive when it flows the pump's way."""
    sign = -1 if side == "up" else 1
    return sign * np.atleast_1d(vectors[f"i(v{side}{code})"])


def static_figures(corner, result):
    vectors = result.vectors
    sweep = np.atleast_1d(vectors["v(v-sweep)"]) if "v(v-sweep)" in vectors else None
    top, _ = window(corner)
    if sweep is None or sweep.size != WINDOW_STEPS + 1 or abs(sweep[-1] - top) > 1e-5:
        raise BenchError("the vctrl sweep does not span the control window")
    middle = WINDOW_STEPS // 2
    worst = []
    for code in range(CODES):
        up, down = currents(vectors, "up", code), currents(vectors, "dn", code)
        icp = (up[middle] + down[middle]) / 2
        worst.append(worst_mismatch_pct(up, down))
        print(f"code {code}: Icp {icp * 1e6:.3f} uA at mid-window, worst mismatch {worst[-1]:.2f} %")
        print(f"icp_ua = {icp * 1e6:.4f}")
    print(f"mismatch_pct = {max(worst):.4f}")

    leak = np.atleast_1d(vectors["i(vidle)"])
    print("idle pump and filter: largest current into vctrl over the window, the bench's 10 Gohm shunts included")
    print(f"idle_leak_na = {np.max(np.abs(leak)) * 1e9:.4f}")

    highest = float(np.atleast_1d(vectors["v(highest)"])[0])
    lowest = float(np.atleast_1d(vectors["v(lowest)"])[0])
    print(f"vctrl_max_v = {highest:.4f}")
    print(f"vctrl_min_v = {lowest:.4f}")
    return highest, lowest


def product_figures(directory, resistor):
    products = []
    for factor in RFAC_POINTS:
        path = Path(directory) / f"{rfac_name(factor)}.raw"
        if not path.is_file():
            raise BenchError(f"{path.name} was not written")
        vectors = read_raw(path)
        up = currents(vectors, "up", "")[0]
        down = currents(vectors, "dn", "")[0]
        if up <= 0 or down <= 0:
            raise BenchError(f"a pump current flows the wrong way at rfac {factor}")
        products.append((up + down) / 2 * resistor * factor)
        print(f"rfac {factor}: UP {up * 1e6:.3f} uA, DN {down * 1e6:.3f} uA")
        print(f"icp_r_mv = {products[-1] * 1e3:.3f}")
    spread = 100 * (max(products) - min(products)) / products[1]
    print(f"icp_r_spread_pct = {spread:.3f}")


def preset_figures(corner, result):
    t = result["time"]

    target = float(result["ctrl_empty"][-1])
    error = target - PRESET_RATIO * corner.vdd
    print(f"preset_v = {target:.4f}")
    print(f"preset_err_mv = {error * 1e3:.3f}")
    print(f"preset_err_abs_mv = {abs(error) * 1e3:.3f}")

    # every node must be flat at the end, and settle within the tolerance
    times = {}
    for node in ("ctrl_empty", "xempty_lf.zero", "ctrl_full", "xfull_lf.zero"):
        wave = result[node]
        tail = t >= t[-1] - 100e-9
        if np.ptp(wave[tail]) > PRESET_FLAT:
            raise BenchError(f"{node} still moves {np.ptp(wave[tail]) * 1e3:.2f} mV in the last 100 ns")
        times[node] = settle_time(t, wave, target, PRESET_TOLERANCE, PRESET_AT)
        print(f"{node} within {PRESET_TOLERANCE * 1e3:.0f} mV of preset_v after {times[node] * 1e9:.1f} ns")
    print(f"preset_ns = {max(times.values()) * 1e9:.2f}")
    return target


def pulse_figures(corner, result):
    t = result["time"]
    half = corner.vdd / 2
    ripples = []
    for index, width in enumerate(PULSE_WIDTHS):
        ripple = peak_to_peak(t, result[f"ctrl{index}"], RIPPLE_FROM, PULSE_STOP)
        ripples.append(ripple)
        print(f"pulses of {width * 1e12:.0f} ps: vctrl ripple {ripple * 1e3:.4f} mV")
    print(f"glitch_mv = {max(ripples) * 1e3:.4f}")

    # supply of one pump between pulses, when its drivers draw nothing
    quiet = (t > PULSE_START + 1e-9) & (t < PULSE_START + 3e-9)
    supply = -np.mean(result["i(vdd)"][quiet]) / len(PULSE_WIDTHS)
    print(f"supply_ua = {supply * 1e6:.2f}")

    # input capacitance from the charge on the second rising edge
    index = len(PULSE_WIDTHS) - 1
    for pin, sign in (("up", 1), ("upb", -1), ("dn", 1), ("dnb", -1)):
        name = f"{pin}{index}"
        edge = crossings(t, result["up" + str(index)], half, "rise")
        if edge.size < 2:
            raise BenchError("fewer than two UP pulses")
        moved = charge(t, result[f"i(v{name}_sense)"], edge[1] - 20e-12, edge[1] + 15e-12)
        print(f"cin_{pin}_ff = {sign * moved / corner.vdd * 1e15:.4f}")


def track_figures(result):
    t = result["time"]
    up, back = TRACK_AT
    worst = 0.0
    for side in ("up", "dn"):
        current = currents(result.vectors, side, "")
        for start, stop in ((up, back), (back, TRACK_STOP)):
            inside = (t >= start) & (t <= stop)
            final = current[inside][-1]
            if final <= 0:
                raise BenchError(f"the {side.upper()} current flows the wrong way after the step at {start * 1e9:.0f} ns")
            settled = settle_time(t[inside], current[inside], final, TRACK_TOLERANCE * final, start)
            print(f"{side.upper()} within {TRACK_TOLERANCE:.0%} {settled * 1e9:.1f} ns after the step at {start * 1e9:.0f} ns")
            worst = max(worst, settled)
    print(f"track_ns = {worst * 1e9:.2f}")


def updn_sigma_pct(up, down):
    """Root mean square of the UP and DN difference over the draws, % of their mean."""
    up = _vector(up, "UP currents")
    down = _vector(down, "DN currents")
    if up.size != down.size:
        raise MeasureError("UP and DN draws differ in number")
    if up.size < 2:
        raise MeasureError("an estimate needs at least two draws")
    if np.any(up <= 0) or np.any(down <= 0):
        raise MeasureError("a drawn pump's current is zero or flows the wrong way")
    match = 200 * np.abs(up - down) / (up + down)
    return float(np.sqrt(np.mean(match ** 2)))


def run_draws(corner, directory):
    """Operating points of the fixed-seed draws, DRAW_GROUP pumps a deck: their vectors and CPU seconds."""
    text = corner.netlist.read_text()
    if not re.search(r"(?im)^\s*\.subckt\s+cp\s", text):
        text = (ROOT / "blocks" / "cp.sp").read_text()
    pumps = drawn_pumps(corner, text)
    vectors, cpu = {}, 0.0
    for first in range(1, DRAWS + 1, DRAW_GROUP):
        name = f"cp_draws{first}"
        result = run(draw_deck(corner, pumps[first - 1:first - 1 + DRAW_GROUP], first, name), name, directory)
        print(result.report(), flush=True)
        cpu += result.cpu_s
        vectors.update(result.vectors)
    return vectors, cpu


def draw_currents(vectors):
    """UP and DN currents of pump 0 and then of every drawn pump."""
    up = np.array([currents(vectors, "up", index)[0] for index in range(DRAWS + 1)])
    down = np.array([currents(vectors, "dn", index)[0] for index in range(DRAWS + 1)])
    return up, down


def draw_figures(vectors):
    vdd = float(np.atleast_1d(vectors["v(vdd)"])[0])
    references = np.array([vdd - float(np.atleast_1d(vectors[f"v(xup{index}.vsense)"])[0])
                           for index in range(DRAWS + 1)])
    up, down = draw_currents(vectors)
    if np.any(up <= 0) or np.any(down <= 0):
        raise BenchError("a drawn pump's current flows the wrong way")
    print(f"reference {references[0] * 1e3:.2f} mV without mismatch, "
          f"{np.min(references[1:]) * 1e3:.2f} to {np.max(references[1:]) * 1e3:.2f} mV over {DRAWS} draws")
    print(f"offset_pct = {rms_error_pct(references[1:], references[0]):.3f}")
    icp = (up + down) / 2
    print(f"icp_sigma_pct = {rms_error_pct(icp[1:], icp[0]):.3f}")
    match = 200 * np.abs(up[1:] - down[1:]) / (up[1:] + down[1:])
    print(f"UP and DN under draws at mid-window: worst {np.max(match):.2f} %")
    print(f"updn_sigma_pct = {updn_sigma_pct(up[1:], down[1:]):.3f}")


def main():
    corner = Corner()
    directory = corner.directory
    total = 0.0

    print("static: UP and DN over the window at each code, leakage, limits", flush=True)
    result = run(static_deck(corner), "cp_static", directory)
    print(result.report(), flush=True)
    total += result.cpu_s
    static_figures(corner, result)

    print(f"Icp times R at rfac {', '.join(str(factor) for factor in RFAC_POINTS)}", flush=True)
    for factor in RFAC_POINTS:
        (directory / f"{rfac_name(factor)}.raw").unlink(missing_ok=True)
    result = run(rfac_deck(corner), "cp_rfac", directory, raw=False)
    print(result.report(), flush=True)
    total += result.cpu_s
    resistor = filter_resistor((ROOT / "blocks" / "lf.sp").read_text())
    print(f"filter R {resistor / 1e3:.3f} kOhm at rfac 1")
    product_figures(directory, resistor)

    print("preset from 0 V and from the top of the window", flush=True)
    result = run_at_ceilings(lambda ceiling: preset_deck(corner, ceiling), "cp_preset", directory,
                             (PRESET_STEP, PRESET_STEP_RETRY))
    print(result.report(), flush=True)
    total += result.cpu_s
    preset_figures(corner, result)

    print("equal UP and DN pulses", flush=True)
    result = run(pulse_deck(corner), "cp_pulse", directory)
    print(result.report(), flush=True)
    total += result.cpu_s
    pulse_figures(corner, result)

    print("vctrl stepped across the window with UP or DN on", flush=True)
    result = run(track_deck(corner), "cp_track", directory)
    print(result.report(), flush=True)
    total += result.cpu_s
    track_figures(result)

    print(f"threshold draws: {DRAWS} fixed-seed draws of every transistor, sigma sigvt/sqrt(nfin)", flush=True)
    vectors, cpu = run_draws(corner, directory)
    total += cpu
    draw_figures(vectors)
    print(f"ngspice cpu = {total:.1f} s")
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except (SimError, MeasureError, BenchError, KeyError, IndexError, OSError) as error:
        print(f"charge pump bench failed: {error}", file=sys.stderr)
        sys.exit(1)
