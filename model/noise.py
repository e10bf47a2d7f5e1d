"""Jitter estimate from device noise and the ring's ISF"""

import concurrent.futures
import os
import re
from pathlib import Path

import numpy as np

import blocks
import loop
import measure
import spice

import ldo as ldo_bench
import ring as ring_bench

LOW, HIGH = 1e6, 150e6
PLOT_SPAN = (1e5, 1e9)
NOISE_SPAN = (1e3, 10e9)
NOISE_DECADE = 10
WHITE_BAND = (0.2e9, 2e9)
FLICKER_BAND = (1e3, 100e3)
FLICKER_REFERENCE = 1e3
FLICKER_RISE = 3.0

# Ring kicks: trapezoids of charge KICK_CHARGE at PHASES phases over one cycle, those of
# LINEAR_PHASES repeated at twice the charge
STEPS_PER_CYCLE = 200
PHASES = 40
LINEAR_PHASES = (0, 6, 12, 18, 24, 30)
LINEAR_TOLERANCE = 0.05
KICK_CHARGE = 0.2e-15
KICK_RAMP = 1e-12
KICK_FLAT = 2e-12
LEAD_CYCLES = 6
BIAS_POINTS = 32
FINE_PHASES = 400
KICKED_NODE = "xring.p0"
RING_NODES = 8

# Edge paths: a node joins a path when a device gated by a node already on it drives it, or a
# pass device on a held gate connects it, and it crosses within STAGE_LIMIT of that node
STAGE_LIMIT = 80e-12
LEAST_SWING = 0.3
OUTPUT_SETTLE_PERIODS = 15
PROBE_STEP = 0.005


class NoiseError(measure.MeasureError):
    """A noise run or spectrum that the estimate cannot use."""


# Spectra and their combination

def read_noise(path):
    """A wrdata file of onoise_spectrum: frequency and density squared (unit²/Hz)."""
    path = Path(path)
    if not path.is_file():
        raise NoiseError(f"noise file {path.name} is missing")
    try:
        table = np.loadtxt(path, ndmin=2)
    except ValueError as error:
        raise NoiseError(f"noise file {path.name} cannot be read: {error}") from None
    if table.shape[0] < 2 or table.shape[1] != 2:
        raise NoiseError(f"noise file {path.name} holds {table.shape} values, not two columns")
    if not np.all(np.isfinite(table)):
        raise NoiseError(f"noise file {path.name} holds a value that is not finite")
    freq, density = table[:, 0], table[:, 1]
    if np.any(freq <= 0) or np.any(np.diff(freq) <= 0):
        raise NoiseError(f"noise file {path.name} has frequencies out of order")
    if not np.any(density > 0):
        raise NoiseError(f"noise file {path.name} holds no noise")
    return freq, density ** 2


def split_noise(freq, psd):
    """White level and flicker law K·(f/1 kHz)^-alpha of a drain-current spectrum."""
    inside = (freq >= WHITE_BAND[0]) & (freq <= WHITE_BAND[1])
    if not inside.any():
        raise NoiseError("the spectrum does not reach the white band")
    white = float(np.median(psd[inside]))
    low = (freq >= FLICKER_BAND[0]) & (freq <= FLICKER_BAND[1])
    excess = psd[low] - white
    keep = excess > 0.1 * white
    if keep.sum() < 2:
        return white, 0.0, 1.0
    slope, intercept = np.polyfit(np.log(freq[low][keep] / FLICKER_REFERENCE), np.log(excess[keep]), 1)
    return white, float(np.exp(intercept)), float(-slope)


def flicker_rise(freq, psd):
    """Density at the bottom of the spectrum over its white level."""
    white, _, _ = split_noise(freq, psd)
    return float(psd[0] / white) if white > 0 else float("inf")


def ring_rate_density(h, white, flicker_k, flicker_alpha, nodes=RING_NODES):
    """One-sided density of the timing error's rate (1/Hz) from cyclostationary drain noise.

    h holds the ISF (s/C) at the bias instants, spread evenly over a cycle; white, flicker_k
    and flicker_alpha are (devices, instants). The white part takes the mean of h² S_w, the
    flicker part the square of the mean of h times the flicker amplitude, so only the ISF's
    mean upconverts it. Returns a function of frequency.
    """
    h = np.asarray(h, dtype=float)
    white = np.atleast_2d(np.asarray(white, dtype=float))
    flicker_k = np.atleast_2d(np.asarray(flicker_k, dtype=float))
    flicker_alpha = np.atleast_2d(np.asarray(flicker_alpha, dtype=float))
    if not (white.shape == flicker_k.shape == flicker_alpha.shape) or white.shape[1] != h.size:
        raise NoiseError("ISF and device spectra do not cover the same instants")
    white_term = nodes * float(np.sum(np.mean(h ** 2 * white, axis=1)))

    def density(f):
        f = np.asarray(f, dtype=float)
        ratio = f[..., None, None] / FLICKER_REFERENCE
        amplitude = np.sqrt(flicker_k * ratio ** (-flicker_alpha))
        flicker = nodes * np.sum(np.mean(h * amplitude, axis=-1) ** 2, axis=-1)
        return white_term + flicker

    density.white = white_term
    return density


def integrated_jitter(density, f0, low=LOW, high=HIGH, points=4000):
    """Rms timing jitter (s) of a one-sided phase-noise density S_phi (rad²/Hz) over [low, high]."""
    grid = np.logspace(np.log10(low), np.log10(high), points)
    values = np.asarray(density(grid), dtype=float)
    if values.shape != grid.shape or not np.all(np.isfinite(values)) or np.any(values < 0):
        raise NoiseError("a phase-noise density is not finite and positive over the band")
    variance = np.sum(0.5 * (values[1:] + values[:-1]) * np.diff(grid))
    return float(np.sqrt(variance) / (2 * np.pi * f0))


def edge_jitter(white, current, slope, swing, conductance=0.0):
    """Rms timing of one edge from the white current noise on its node.

    The node charges with current (A) at slope (V/s), so its capacitance C is current/slope,
    and conductance g sets its own bandwidth. Its voltage noise white/|g + j2πfC|² is
    integrated from 1/(2π² t_edge), t_edge = swing/slope, which for g = 0 equals the white
    current integrated over the edge onto C; sigma_t = sigma_v/slope.
    """
    if not (current > 0 and slope > 0 and swing > 0 and white >= 0):
        raise NoiseError(f"an edge needs a positive current, slope and swing, not {current!r}, "
                         f"{slope!r}, {swing!r}")
    capacitance = current / slope
    low = 1 / (2 * np.pi ** 2 * (swing / slope))
    if conductance > 0:
        variance = white / (2 * np.pi * capacitance * conductance) * (
            np.pi / 2 - np.arctan(2 * np.pi * low * capacitance / conductance))
    else:
        variance = white / (4 * np.pi ** 2 * low * capacitance ** 2)
    return float(np.sqrt(variance) / slope)


def spectrum_function(freq, psd):
    """A density given at points, interpolated in log-log, NaN outside its span."""
    logf, logs = np.log(freq), np.log(psd)

    def density(f):
        f = np.asarray(f, dtype=float)
        value = np.exp(np.interp(np.log(f), logf, logs))
        return np.where((f >= freq[0] * (1 - 1e-9)) & (f <= freq[-1] * (1 + 1e-9)), value, np.nan)
    return density


# ISF from charge kicks

def isf_from_kicks(positive, negative, kicks, charges, period, reference):
    """Phases (cycles) and ISF h (s/C, positive when a kick delays the edges) of every kick.

    positive and negative hold the ring's edge times in the runs with kicks of +q and -q at
    the given centre times; half their difference is the shift that +q caused, free of the
    run's own drift. Each kick's shift is the step of that half difference between the
    settled windows before and after it. reference holds the rising edges of the kicked
    node, which set each kick's phase.
    """
    positive, negative = np.asarray(positive, dtype=float), np.asarray(negative, dtype=float)
    kicks = np.asarray(kicks, dtype=float)
    if positive.size != negative.size or positive.size < 8:
        raise NoiseError(f"the kick runs hold {positive.size} and {negative.size} edges, not one count")
    if np.any(np.abs(positive - negative) > 0.1 * period):
        raise NoiseError("the edges of the two kick runs do not pair up")
    half = (positive - negative) / 2
    starts = np.concatenate(([kicks[0] - period], kicks + period))
    # An edge close before a kick can fall either side of it in the two runs, so the windows
    # end a tenth of a cycle early
    ends = np.concatenate((kicks - 0.1 * period, [kicks[-1] + 2 * period]))
    levels = []
    for start, end in zip(starts, ends):
        inside = (positive >= start) & (positive < end) & (negative >= start) & (negative < end)
        if inside.sum() < 4:
            raise NoiseError(f"{inside.sum()} edges between {start:.4g} and {end:.4g} s, too few after a kick")
        levels.append(float(np.mean(half[inside])))
    shifts = np.diff(levels)
    reference = np.asarray(reference, dtype=float)
    phases = []
    for kick in kicks:
        before = reference[reference <= kick]
        if before.size == 0:
            raise NoiseError(f"no reference edge before the kick at {kick:.4g} s")
        phases.append(((kick - before[-1]) / period) % 1.0)
    return np.array(phases), shifts / np.asarray(charges, dtype=float)


def kick_schedule(period, start):
    """Centre times and charges of the kicks, and the (single, double) pairs at one phase.

    A kick of twice the charge follows its single one three cycles later, so that the ring's
    own drift from the planned period moves the two phases apart by well under a step.
    """
    centres, charges, pairs = [], [], []
    cycle = LEAD_CYCLES
    previous = None
    for phase in range(PHASES):
        repeats = (1, 2) if phase in LINEAR_PHASES else (1,)
        for scale in repeats:
            if previous is not None:
                # Keep a settled cycle between a kick and the window before the next
                cycle += 2 if phase > previous else 3
            previous = phase
            if scale == 2:
                pairs.append((len(centres) - 1, len(centres)))
            centres.append(start + (cycle + phase / PHASES) * period)
            charges.append(scale * KICK_CHARGE)
    return np.array(centres), np.array(charges), pairs


def kick_source(centres, charges, node=KICKED_NODE):
    points = [(0.0, 0.0)]
    for centre, charge in zip(centres, charges):
        level = charge / (KICK_FLAT + KICK_RAMP)
        begin = centre - KICK_FLAT / 2 - KICK_RAMP
        points += [(begin, 0.0), (begin + KICK_RAMP, level), (begin + KICK_RAMP + KICK_FLAT, level),
                   (begin + 2 * KICK_RAMP + KICK_FLAT, 0.0)]
    text = " ".join(f"{t:.6e} {i:.6e}" for t, i in points)
    return f"Ikick 0 {node} pwl({text})"


def band_lines(band, vdd):
    return "\n".join(f"Vb{bit} b{bit} 0 {vdd if band >> bit & 1 else 0}" for bit in range(4))


def ring_deck(setup, title, vring, band, stop, step, extra="", write="all"):
    """The transistor ring on a held vring, loaded as the ring bench loads it."""
    corner = setup.corner
    return f"""* {title}
.include {corner.header}
{corner.cells(["ring", "pwm", "obuf"])}
Vring vring 0 {vring:.6f}
Vddring vddring 0 {setup.vdd}
Vddload vddload 0 {setup.vdd}
{band_lines(band, setup.vdd)}
Xring vring b3 b2 b1 b0 outp outn vddring 0 ring
{extra}
{spice.NODE_SHUNT}
.ic {ring_bench.kick(vring)}
.control
tran 1p {stop:.6e} 0 {step:.4e}
write {title.replace(' ', '_')}.raw {write}
rusage all
.endc
.end
"""


def kick_runs(setup, ring, period, node, prefix):
    centres, charges, pairs = kick_schedule(period, 0.0)
    stop = centres[-1] + 2.5 * period
    step = period / STEPS_PER_CYCLE
    results = {}

    def one(sign):
        title = f"{prefix} {'positive' if sign > 0 else 'negative'}"
        deck = ring_deck(setup, title, ring["vring_lock"], ring["band"], stop, step,
                         extra=ring_bench.loads() + "\n" + kick_source(centres, sign * charges, node))
        result = spice.run(deck, title.replace(" ", "_"), setup.directory)
        print(f"  {result.report()}", flush=True)
        return result

    with concurrent.futures.ThreadPoolExecutor(max_workers=2) as pool:
        jobs = {sign: pool.submit(one, sign) for sign in (1, -1)}
        for sign, job in jobs.items():
            results[sign] = job.result()
    return results, centres, charges, pairs


def ring_isf(setup, ring, node=KICKED_NODE, prefix="kicks"):
    """ISF of a ring node from the kick runs, with the linearity check, and the positive run.

    Phases count from the rising edge of p0 over n0, whichever node is kicked.
    """
    period = 1 / setup.fout
    results, centres, charges, pairs = kick_runs(setup, ring, period, node, prefix)
    positive, negative = results[1], results[-1]
    t = positive["time"]
    measured = ring_bench.stage_flips(positive)
    lead = measured[(measured > 2 * period) & (measured < centres[0] - period)]
    if lead.size < 9:
        raise NoiseError("the kick run holds too few edges before the first kick")
    period = float((lead[-1] - lead[0]) / ((lead.size - 1) / 8))
    print(f"  ring on a held vring {ring['vring_lock']:.4f} V in band {ring['band']}: "
          f"{1 / period / 1e9:.4f} GHz before the kicks")
    rises = measure.crossings(t, positive["xring.p0"] - positive["xring.n0"], 0.0, "rise")
    phases, h = isf_from_kicks(measured, ring_bench.stage_flips(negative), centres, charges, period, rises)

    # Compare twice the charge with the single kick just before it
    largest = float(np.max(np.abs(h)))
    worst = 0.0
    for single, double in pairs:
        worst = max(worst, abs(h[double] - h[single]) / largest)
        print(f"  phase {phases[single]:.3f}: {h[single] * 1e-3:+.3f} ps/fC at {charges[single] * 1e15:.1f} fC, "
              f"{h[double] * 1e-3:+.3f} ps/fC at {charges[double] * 1e15:.1f} fC (phase {phases[double]:.3f})")
    print(f"  linearity: largest ISF change at twice the charge {worst * 100:.2f} % of the ISF's peak")
    if worst > LINEAR_TOLERANCE:
        raise NoiseError(f"twice the kick changes the ISF by {worst * 100:.1f} % of its peak, "
                         f"above {LINEAR_TOLERANCE * 100:.0f} %: the kicks are not small")
    keep = np.ones(h.size, dtype=bool)
    keep[[double for _, double in pairs]] = False
    phases, h = phases[keep], h[keep]
    ordering = np.argsort(phases)
    phases, h = phases[ordering], h[ordering]
    print(f"  ISF of {node} (ps/fC) at phases " + ", ".join(
        f"{p:.2f}:{value * 1e-3:.2f}" for p, value in zip(phases, h)))
    print(f"  ISF mean {np.mean(h) * 1e-3:.3f} ps/fC, rms {np.sqrt(np.mean(h ** 2)) * 1e-3:.3f} ps/fC")
    return phases, h, positive, rises, period, centres


def periodic(phases, values, at):
    """A periodic function given at phases (cycles), interpolated at other phases."""
    phases = np.concatenate((phases - 1, phases, phases + 1))
    values = np.concatenate((values, values, values))
    return np.interp(np.asarray(at) % 1.0, phases, values)


# Netlist and device noise

def flatten(deck_path):
    """Kit devices of a deck with hierarchical node names, as ngspice names them."""
    subckts, top = spice.subcircuits(deck_path)

    devices = []

    def expand(body, prefix, mapping):
        def net(name):
            if name in ("0", "gnd"):
                return "0"
            return mapping.get(name, prefix + name)
        for line in body:
            fields = line.split()
            head = fields[0]
            if head.startswith("n") and len(fields) > 5 and fields[5] in ("nmos_lvt", "pmos_lvt"):
                parameters = dict(re.findall(r"(\w+)\s*=\s*(\S+)", line))
                devices.append({"name": prefix + head, "d": net(fields[1]), "g": net(fields[2]),
                                "s": net(fields[3]), "b": net(fields[4]), "model": fields[5],
                                "l": parameters.get("l", "20n"), "nfin": parameters.get("nfin", "1")})
            elif head.startswith("x"):
                positional = [field for field in fields[1:] if "=" not in field]
                cell = positional[-1]
                if cell in subckts:
                    ports, inner = subckts[cell]
                    expand(inner, f"{prefix}{head}.", {port: net(node) for port, node in
                                                        zip(ports, positional[:-1])})
    expand(top, "", {})
    return devices


def device_noise(setup, items, tag, probes=None):
    """Drain-current noise and current of kit devices held at given terminal voltages.

    items holds (device, biases), each bias a dict of d, g, s and b voltages. Every device sits
    in its own circuit, its drain current read through a 0 V source and turned into a voltage,
    and one op and one .noise run per bias. Returns, per item, a list of (freq, psd, current,
    slope), slope being the drain current's derivative against the terminal that probes names
    for the item (None where it names none). The default solver is kept, because KLU breaks
    .noise.
    """
    probes = probes or [None] * len(items)
    lines = [f"* device noise {tag}", f".include {setup.corner.header}"]
    commands = []
    for k, ((device, biases), probe) in enumerate(zip(items, probes)):
        lines += [f"Vd{k} d{k} 0 dc 0", f"Vm{k} d{k} dd{k} 0", f"Vg{k} g{k} 0 dc 0 ac 0",
                  f"Vs{k} s{k} 0 dc 0", f"Vb{k} b{k} 0 dc 0",
                  f"N{k} dd{k} g{k} s{k} b{k} {device['model']} l={device['l']} nfin={device['nfin']}",
                  f"H{k} out{k} 0 Vm{k} 1", f"Rout{k} out{k} 0 1e6"]
        for j, bias in enumerate(biases):
            commands += [f"alter v{terminal}{k} dc = {bias[terminal]:.6f}" for terminal in "dgsb"]
            commands += ["op", f"echo \"current {k} {j} $&vm{k}#branch\"", "destroy all",
                         f"noise v(out{k}) vg{k} dec {NOISE_DECADE} {NOISE_SPAN[0]:g} {NOISE_SPAN[1]:g}",
                         "setplot noise1", f"wrdata {tag}_{k}_{j}.txt onoise_spectrum", "destroy all"]
            if probe:
                for sign in (1, -1):
                    commands += [f"alter v{probe}{k} dc = {bias[probe] + sign * PROBE_STEP:.6f}", "op",
                                 f"echo \"probe {k} {j} {sign} $&vm{k}#branch\"", "destroy all"]
    deck = "\n".join(lines + [".control", "set num_threads=1"] + commands + ["rusage all", ".endc", ".end", ""])
    result = spice.run(deck, tag, setup.directory, raw=False)
    print(f"  {result.report()}", flush=True)
    currents = {}
    for match in re.finditer(r"^current (\d+) (\d+) (\S+)", result.log, re.M):
        currents[(int(match.group(1)), int(match.group(2)))] = float(match.group(3))
    probed = {}
    for match in re.finditer(r"^probe (\d+) (\d+) (-?1) (\S+)", result.log, re.M):
        probed[(int(match.group(1)), int(match.group(2)), int(match.group(3)))] = float(match.group(4))
    spectra = []
    for k, ((device, biases), probe) in enumerate(zip(items, probes)):
        rows = []
        for j in range(len(biases)):
            if (k, j) not in currents or not np.isfinite(currents[(k, j)]):
                raise NoiseError(f"{tag}: no drain current for {device['name']} at bias {j}")
            slope = None
            if probe:
                if (k, j, 1) not in probed or (k, j, -1) not in probed:
                    raise NoiseError(f"{tag}: no probed current for {device['name']} at bias {j}")
                slope = (probed[(k, j, 1)] - probed[(k, j, -1)]) / (2 * PROBE_STEP)
            freq, psd = read_noise(Path(setup.directory) / f"{tag}_{k}_{j}.txt")
            rows.append((freq, psd, currents[(k, j)], slope))
        spectra.append(rows)
    return spectra


def bias_of(device, voltages):
    return {terminal: (0.0 if device[terminal] == "0" else voltages(device[terminal])) for terminal in "dgsb"}


def flicker_check(setup):
    """One nmos_lvt, 40 nm, 10 fins, gate at 0.45 V: the kit must give flicker noise in .noise."""
    device = {"name": "check", "model": "nmos_lvt", "l": "40n", "nfin": "10"}
    bias = {"d": 0.35, "g": 0.45, "s": 0.0, "b": 0.0}
    ((freq, psd, current, _),), = device_noise(setup, [(device, [bias])], "flicker_check")
    values = [measure.value_at(freq, np.sqrt(psd), f) for f in (1e3, 1e5, 1e7, 1e9)]
    rise = flicker_rise(freq, psd)
    print(f"  kit check: nmos_lvt 40 nm 10 fins at 0.45 V gate, {current * 1e6:.1f} uA, drain noise "
          + ", ".join(f"{v * 1e12:.2f}" for v in values) + " pA/rtHz at 1 kHz, 100 kHz, 10 MHz, 1 GHz; "
          f"1 kHz over white {rise:.1f}")
    if rise < FLICKER_RISE:
        raise NoiseError(f"the kit's .noise shows no flicker rise (1 kHz at {rise:.2f} times white)")


# Ring devices at the cycle's bias points

def ring_devices(devices, node=KICKED_NODE):
    found = [device for device in devices if node in (device["d"], device["s"])]
    if len(found) != 4:
        raise NoiseError(f"{len(found)} devices drive {node}, not the stage's four")
    return found


def ring_term(setup, ring):
    """Free-running phase noise of the ring's devices, from the ISF and .noise over a cycle."""
    phases, h, result, rises, period, centres = ring_isf(setup, ring)
    devices = [device for device in flatten(Path(setup.directory) / "kicks_positive.sp")
               if device["name"].startswith("xring.")]
    t = result["time"]
    start = rises[rises < centres[0] - 1.2 * period]
    if start.size == 0:
        raise NoiseError("no whole cycle before the first kick for the bias points")
    instants = start[-1] + period * np.arange(BIAS_POINTS) / BIAS_POINTS

    def voltages_at(time):
        return lambda name: float(np.interp(time, t, result[name]))

    drivers = ring_devices(devices)
    items = [(device, [bias_of(device, voltages_at(time)) for time in instants]) for device in drivers]
    spectra = device_noise(setup, items, "ring_devices")
    white, flicker_k, flicker_alpha = [], [], []
    for device, rows in zip(drivers, spectra):
        parts = [split_noise(freq, psd) for freq, psd, *_ in rows]
        white.append([part[0] for part in parts])
        flicker_k.append([part[1] for part in parts])
        flicker_alpha.append([part[2] for part in parts])
        strongest = int(np.argmax([abs(row[2]) for row in rows]))
        rise = flicker_rise(*rows[strongest][:2])
        print(f"  {device['name']}: drain current {min(row[2] for row in rows) * 1e6:.1f} to "
              f"{max(row[2] for row in rows) * 1e6:.1f} uA over the cycle, white "
              f"{np.sqrt(max(white[-1])) * 1e12:.2f} pA/rtHz at most, flicker at 1 kHz "
              f"{rise:.1f} times white at its largest current")
        if rise < FLICKER_RISE:
            raise NoiseError(f"{device['name']}: no flicker rise in .noise ({rise:.2f} times white)")
    # Combine on a fine phase grid, because the ISF peaks for only a few of its samples
    fine = np.arange(FINE_PHASES) / FINE_PHASES
    coarse = np.arange(BIAS_POINTS) / BIAS_POINTS
    h_fine = periodic(phases, h, fine)
    white = [periodic(coarse, np.array(row), fine) for row in white]
    flicker_k = [periodic(coarse, np.sqrt(np.array(row)), fine) ** 2 for row in flicker_k]
    flicker_alpha = [periodic(coarse, np.array(row), fine) for row in flicker_alpha]
    rate = ring_rate_density(h_fine, white, flicker_k, flicker_alpha)
    f0 = setup.fout
    print(f"  ring, eight nodes: white timing rate {rate.white:.3e} /Hz, flicker over white "
          f"{rate(1e6) / rate.white - 1:.3f} at 1 MHz, {rate(10e6) / rate.white - 1:.4f} at 10 MHz")
    details = {"phases": phases, "h": h, "h_fine": h_fine, "white": white, "period": period}
    return (lambda f: (2 * np.pi * f0) ** 2 * rate(f) / (2 * np.pi * np.asarray(f)) ** 2), details


# Edge paths

def swing_levels(result, names):
    levels = {}
    for name in names:
        if name not in result.vectors:
            raise NoiseError(f"{result.name}: node {name} of the flattened netlist is not in the results")
        values = result[name]
        low, high = float(values.min()), float(values.max())
        levels[name] = (low, high)
    return levels


def edge_path(result, devices, starts, end, end_edge, vdd, skip=()):
    """Nodes on the path of one edge, each with its crossing time.

    starts holds (node, time) of the edge at the path's inputs, and end the output node, whose
    first crossing of the given edge after the inputs closes the path.
    """
    t = result["time"]
    nets = {net for device in devices for net in (device["d"], device["s"])} - {"0", "vdd"}
    levels = {name: span for name, span in swing_levels(result, nets).items()
              if span[1] - span[0] > LEAST_SWING * vdd and not any(name.startswith(p) for p in skip)}
    begin = min(time for _, time in starts)
    if end not in levels:
        raise NoiseError(f"the path's output {end} does not switch")
    finals = measure.crossings(t, result[end], sum(levels[end]) / 2, end_edge)
    finals = finals[finals > begin]
    if finals.size == 0:
        raise NoiseError(f"{end} makes no {end_edge} edge after the path's inputs")
    finish = float(finals[0])
    crossed = dict(starts)
    frontier = list(starts)
    while frontier:
        node, time = frontier.pop()
        for device in devices:
            # A device gated by the path drives its channel nodes; a pass device on a held gate
            # carries the edge through its channel
            if device["g"] == node:
                nets = (device["d"], device["s"])
            elif device["g"] not in levels and node in (device["d"], device["s"]):
                nets = (device["s"] if device["d"] == node else device["d"],)
            else:
                continue
            for net in nets:
                if net in crossed or net not in levels:
                    continue
                level = sum(levels[net]) / 2
                edges = np.concatenate([measure.crossings(t, result[net], level, edge) for edge in ("rise", "fall")])
                edges = edges[(edges > time) & (edges <= min(time + STAGE_LIMIT, finish + 1e-15))]
                if edges.size:
                    crossed[net] = float(edges.min())
                    frontier.append((net, crossed[net]))
    if end not in crossed:
        raise NoiseError(f"the path from {', '.join(n for n, _ in starts)} does not reach {end}")
    return {node: time for node, time in crossed.items() if node not in dict(starts)}, finish - begin


def path_term(setup, result, devices, path, tag):
    """Rms timing of one edge along a path: every node's drivers at the bias of its crossing."""
    t = result["time"]
    items, owners, probes = [], [], []
    for node, time in path.items():
        def voltages(name, time=time):
            return setup.vdd if name == "vdd" else float(np.interp(time, t, result[name]))
        for device in devices:
            if node in (device["d"], device["s"]):
                items.append((device, [bias_of(device, voltages)]))
                owners.append(node)
                probes.append("d" if device["d"] == node else "s")
    spectra = device_noise(setup, items, tag, probes)
    total = 0.0
    rows = []
    for node, time in path.items():
        white, current, conductance = 0.0, 0.0, 0.0
        for (device, _), owner, ((freq, psd, drain, slope),) in zip(items, owners, spectra):
            if owner != node:
                continue
            white += split_noise(freq, psd)[0]
            sign = 1 if device["s"] == node else -1
            current += sign * drain
            conductance -= sign * slope
        values = result[node]
        slope = abs(float(np.interp(time, t, np.gradient(values, t))))
        swing = float(values.max() - values.min())
        sigma = edge_jitter(white, abs(current), slope, swing, conductance)
        rows.append((sigma, node, abs(current), slope, conductance))
        total += sigma ** 2
    rows.sort(reverse=True)
    print(f"  {tag}: {len(path)} nodes, {len(items)} devices; largest " + ", ".join(
        f"{node} {sigma * 1e15:.1f} fs ({current * 1e6:.0f} uA, {slope * 1e-9:.1f} V/ns, {conductance * 1e6:.0f} uS)"
        for sigma, node, current, slope, conductance in rows[:4]))
    return float(np.sqrt(total))


def detector_path(setup, devices_of):
    vdd = setup.vdd
    result = blocks.detector_run(setup, 0.0, 500e-12, "detector_edges", "all")
    print(f"  {result.report()}", flush=True)
    devices = devices_of("detector_edges", "xpfd.")
    t = result["time"]
    starts = [(name, float(measure.crossings(t, result[name], setup.half, "rise")[0])) for name in ("ref", "fb")]
    path_up, _ = edge_path(result, devices, starts, "up", "rise", vdd)
    path_dn, _ = edge_path(result, devices, starts, "dn", "rise", vdd)
    return path_term(setup, result, devices, {**path_up, **path_dn}, "detector_noise")


def divider_path(setup, devices_of):
    vdd = setup.vdd
    period = 1 / setup.fout
    result = blocks.divider_run(setup, (1, 0), "divider_edges", "all")
    print(f"  {result.report()}", flush=True)
    devices = devices_of("divider_edges", "xdiv.")
    t = result["time"]
    fb = measure.crossings(t, result["fb"], setup.half, "rise")
    fb = fb[fb > 0.3e-9 + 12 * period]
    ck = measure.crossings(t, result["ck"], setup.half, "rise")
    if fb.size == 0 or not np.any(ck < fb[0]):
        raise NoiseError("the divider run has no settled fb edge")
    path, delay = edge_path(result, devices, [("ck", float(ck[ck < fb[0]][-1]))], "fb", "rise", vdd)
    print(f"  divider path: ck to fb {delay * 1e12:.1f} ps")
    return path_term(setup, result, devices, path, "divider_noise")


def output_path(setup, ring, devices_of):
    """Level shifter, modulator and buffer from the ring's last stage to clk_out's rising edge."""
    vdd = setup.vdd
    period = 1 / setup.fout
    load = "\n".join([
        loop.code_sources(loop.DUTY_CODE, vdd),
        f"Xpwm outp {' '.join(loop.CODE_BITS)} shaped vdd 0 pwm",
        "Xobuf shaped clk_out vdd 0 obuf",
        "Cload clk_out 0 {cload}",
        "Vdd vdd 0 {vdd}",
        "Ndivp divoutp outp vddload vddload pmos_lvt l=40n nfin=7",
        "Ndivn divoutp outp 0 0 nmos_lvt l=40n nfin=7",
        "Cdivoutp divoutp 0 2f",
        "Crouteoutp outp 0 2f",
        "\n".join(line for line in ring_bench.loads().splitlines() if "outn" in line)])
    stop = (OUTPUT_SETTLE_PERIODS + 4) * period
    deck = ring_deck(setup, "output edges", ring["vring_lock"], ring["band"], stop, period / 100, extra=load)
    result = spice.run(deck, "output_edges", setup.directory)
    print(f"  {result.report()}", flush=True)
    skip = ["xring.p", "xring.n", "xring.cap", "xring.en"]
    devices = [device for device in devices_of("output_edges", "")
               if device["name"].startswith(("xring.", "xpwm.", "xobuf."))]
    t = result["time"]
    difference = result["xring.p3"] - result["xring.n3"]
    stage = measure.crossings(t, difference, 0.0, "rise")
    stage = np.concatenate((stage, measure.crossings(t, difference, 0.0, "fall")))
    outp = measure.crossings(t, result["outp"], setup.half, "rise")
    outp = outp[outp > OUTPUT_SETTLE_PERIODS * period]
    if outp.size == 0:
        raise NoiseError("outp makes no rising edge after the modulator settles")
    flip = float(stage[stage < outp[0]].max())
    starts = [("xring.p3", flip), ("xring.n3", flip)]
    path, delay = edge_path(result, devices, starts, "clk_out", "rise", vdd, skip=skip)
    print(f"  output path: ring's last stage to clk_out {delay * 1e12:.1f} ps, {len(path)} nodes")
    return path_term(setup, result, devices, path, "output_noise")


# Other sources

def pump_noise(setup, vctrl):
    """Output current noise of the pump with UP and DN both on, into vctrl at lock."""
    vdd = setup.vdd
    icp1, icp0 = (vdd if bit else 0 for bit in blocks.PUMP_CODE)
    deck = f"""{setup.head('pump noise')}
Vdd vdd 0 {vdd}
Vhi hi 0 {vdd}
Vlo lo 0 0
Vicp1 icp1 0 {icp1}
Vicp0 icp0 0 {icp0}
Vset set 0 dc {vctrl:.6f} ac 0
Vmeter set node 0
Xcp hi lo hi lo icp1 icp0 lo node vdd 0 cp
Hout out 0 Vmeter 1
Rout out 0 1e6
.control
set num_threads=1
op
echo "current 0 0 $&vmeter#branch"
destroy all
noise v(out) vset dec {NOISE_DECADE} {NOISE_SPAN[0]:g} {NOISE_SPAN[1]:g}
setplot noise1
wrdata pump_noise.txt onoise_spectrum
destroy all
rusage all
.endc
.end
"""
    result = spice.run(deck, "pump_noise", setup.directory, raw=False)
    print(f"  {result.report()}", flush=True)
    freq, psd = read_noise(Path(setup.directory) / "pump_noise.txt")
    return freq, psd


def regulator_noise(setup, lock):
    """vring noise with the ring as the regulator's load at the lock, from the regulator bench."""
    corner = setup.corner
    point = ldo_bench.ring_step(corner, lock["vctrl"], 3, lock["band"], period=1 / setup.fout)
    ldo_bench.small_signal(corner, [point])
    freq, (density,) = ldo_bench.read_columns(Path(corner.directory) / "noise0.txt", 0)
    if not np.all(np.isfinite(density)) or not np.any(density > 0):
        raise NoiseError("the regulator's vring noise is not finite or is zero")
    return freq, density ** 2


# Budget and plot

def plot(sources, total, path):
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt

    grid = np.logspace(np.log10(PLOT_SPAN[0]), np.log10(PLOT_SPAN[1]), 400)
    figure, axis = plt.subplots(figsize=(6.4, 4.0))
    with np.errstate(divide="ignore", invalid="ignore"):
        for name, density in sources.items():
            axis.semilogx(grid, 10 * np.log10(np.asarray(density(grid)) / 2), label=name, linewidth=1)
        axis.semilogx(grid, 10 * np.log10(np.asarray(total(grid)) / 2), "k", label="sum", linewidth=1.6)
    axis.axvspan(LOW, HIGH, color="0.9", zorder=0, label="1 to 150 MHz")
    axis.set_xlabel("offset frequency (Hz)")
    axis.set_ylabel("L(f) (dBc/Hz)")
    axis.set_title("Phase noise at clk_out by source, 3.6 GHz, tt (model estimate)")
    axis.grid(True, which="both", linewidth=0.3)
    axis.legend(fontsize=7, ncol=2, loc="lower left")
    figure.tight_layout()
    Path(path).parent.mkdir(parents=True, exist_ok=True)
    figure.savefig(path, dpi=72, metadata={"Software": "model/noise.py through make phasenoise"})
    print(f"wrote {path}")


def bench(setup):
    corner = setup.corner
    ratio = loop.RATIO
    fout = setup.fout
    temperature = corner.temp + 273.15
    print(f"noise bench at {corner.name}, {fout / 1e9:.2f} GHz, N = {ratio}", flush=True)

    # Check the kit's flicker noise in .noise
    flicker_check(setup)

    # Measure the loop at this corner
    figures = loop.block_figures(setup, [fout], prefix="noise_ring")
    model, pole, _, _ = loop.rate_model(setup, figures, ratio, fout)
    lock = figures["locks"][fout]
    ring = loop.fit_oscillator(lock, figures["tuning"]["at_preset"])
    ring["band"] = lock["band"]
    ring["vring_lock"] = loop.vring_at(ring, fout)
    f_fit = ring["f_fit"]
    sensitivity = f_fit[1] + 2 * f_fit[2] * ring["vring_lock"]
    print(f"  lock: band {ring['band']}, vctrl {lock['vctrl']:.4f} V, vring {ring['vring_lock']:.4f} V, "
          f"df/dvring {sensitivity / 1e9:.3f} GHz/V")

    def closed(f):
        gain = model.open_loop(f)
        return np.abs(gain / (1 + gain)) ** 2

    def high_pass(f):
        return np.abs(1 / (1 + model.open_loop(f))) ** 2

    # Ring devices through the ISF
    ring_free, _ = ring_term(setup, ring)
    sources = {"ring": lambda f: ring_free(f) * high_pass(f)}

    # Regulator
    freq, vring_psd = regulator_noise(setup, lock)
    vring_density = spectrum_function(freq, vring_psd)
    print(f"  regulator: vring noise {np.sqrt(vring_density(1e6)) * 1e9:.2f}, "
          f"{np.sqrt(vring_density(10e6)) * 1e9:.2f}, {np.sqrt(vring_density(150e6)) * 1e9:.2f} nV/rtHz "
          f"at 1, 10, 150 MHz")
    sources["regulator"] = lambda f: (sensitivity ** 2 * vring_density(f) / np.asarray(f) ** 2 * high_pass(f))

    # Filter resistor
    sources["resistor"] = lambda f: model.resistor_noise(f, temperature)

    # Charge pump
    freq, pump_psd = pump_noise(setup, lock["vctrl"])
    pump_density = spectrum_function(freq, pump_psd)
    duty = figures["reset"] * setup.fref
    icp = model.icp
    print(f"  pump: both on {np.sqrt(pump_density(1e6)) * 1e12:.2f} pA/rtHz at 1 MHz, "
          f"{np.sqrt(pump_density(100e6)) * 1e12:.2f} at 100 MHz; on for {duty * 100:.2f} % of the "
          f"reference period; Icp {icp * 1e6:.2f} uA")
    sources["pump"] = lambda f: (ratio ** 2 * (2 * np.pi) ** 2 * duty * pump_density(f) / icp ** 2 * closed(f))

    # Detector, divider and output path, edge by edge
    def devices_of(tag, prefix):
        return [device for device in flatten(Path(setup.directory) / f"{tag}.sp")
                if device["name"].startswith(prefix)]
    edges = {"detector": (detector_path(setup, devices_of), setup.fref, True),
             "divider": (divider_path(setup, devices_of), setup.fref, True),
             "output": (output_path(setup, ring, devices_of), fout, False)}
    for name, (sigma, rate, filtered) in edges.items():
        print(f"  {name}: {sigma * 1e15:.1f} fs rms per edge at {rate / 1e6:.0f} MHz")
        level = 2 * sigma ** 2 / rate * (2 * np.pi * fout) ** 2
        sources[name] = ((lambda f, level=level: level * closed(f)) if filtered
                         else (lambda f, level=level: level * np.ones_like(np.asarray(f, dtype=float))))

    # Integrate each term over the band
    terms = {name: integrated_jitter(density, fout) for name, density in sources.items()}
    total = float(np.sqrt(sum(value ** 2 for value in terms.values())))
    check = model.resistor_jitter(fout, temperature)
    print(f"  resistor term by the loop bench's own integral {check * 1e12:.3f} ps")
    for name, value in terms.items():
        print(f"jitter_{name}_ps = {value * 1e12:.4f}")
    print(f"jitter_ps = {total * 1e12:.4f}")
    if os.environ.get("NOISE_PLOT"):
        plot(sources, lambda f: sum(np.nan_to_num(density(f)) for density in sources.values()),
             os.environ["NOISE_PLOT"])
    return terms, total


# Cross-check by seeded random sources

# Scales of the sources' density: the devices' own and four times that. ngspice keeps the
# first seed option, the one in the corner's header, so both runs draw the same sequence and
# the second shows whether the ring stays linear.
CHECK_SCALES = (1.0, 4.0)
CHECK_CYCLES = 400
CHECK_SKIP = 2e-9
CHECK_LAGS = 5

# Each random value holds for four time steps. Held for one, the sources' breakpoints cost
# the run 4.4 steps a ceiling step, against 1.75 at four; the held value's sinc² lowers the
# density by under 1 % up to the ring's seventh harmonic.
CHECK_HOLD = 4


def timing_growth(edges, period, lags=CHECK_LAGS):
    """Mean square change of the ring's timing error over 1 to lags cycles, and its slope (s²/s).

    edges holds every stage flip, eight a cycle. Each cycle's timing is the mean of its eight,
    which cancels the stages' fixed offsets and lowers the measurement's own noise, and the
    short lags keep the most independent samples.
    """
    edges = np.asarray(edges, dtype=float)
    cycles = edges.size // 8
    if cycles < 10 * lags:
        raise NoiseError(f"{edges.size} edges are too few for lags of {lags} cycles")
    timing = edges[:8 * cycles].reshape(cycles, 8).mean(axis=1)
    index = np.arange(cycles)
    error = timing - np.polyval(np.polyfit(index, timing, 1), index)
    lag = np.arange(1, lags + 1)
    spread = np.array([np.mean((error[m:] - error[:-m]) ** 2) for m in lag])
    slope, _ = np.polyfit(lag * period, spread, 1)
    return lag, spread, float(slope)


def random_run(setup, ring, scale, node_white, period):
    step = period / STEPS_PER_CYCLE
    hold = CHECK_HOLD * step
    sigma = np.sqrt(node_white * scale / (2 * hold))
    sources = [f"Inoise{index} 0 xring.{side}{stage} trrandom(2 {hold:.6e} 0 {sigma:.6e} 0)"
               for index, (stage, side) in enumerate((stage, side) for stage in range(4) for side in "pn")]
    tag = f"random_x{scale:g}"
    extra = "\n".join([ring_bench.loads(), *sources])
    stop = CHECK_SKIP + CHECK_CYCLES * period
    nodes = " ".join(f"v(xring.{side}{stage})" for stage in range(4) for side in "pn")
    deck = ring_deck(setup, tag, ring["vring_lock"], ring["band"], stop, step, extra=extra, write=nodes)
    result = spice.run(deck, tag, setup.directory)
    print(f"  {result.report()}; sources {sigma * 1e6:.1f} uA rms held {hold * 1e12:.3f} ps", flush=True)
    flips = ring_bench.stage_flips(result)
    return flips[flips > CHECK_SKIP]


def crosscheck(setup):
    corner = setup.corner
    fout = setup.fout
    print(f"noise cross-check at {corner.name}, {fout / 1e9:.2f} GHz", flush=True)
    tuning = ring_bench.tune(corner, [fout], prefix="check_ring")
    lock = tuning["locks"][fout]
    ring = loop.fit_oscillator(lock, tuning["at_preset"])
    ring["band"] = lock["band"]
    ring["vring_lock"] = loop.vring_at(ring, fout)
    _, details = ring_term(setup, ring)
    period = details["period"]

    # Kick n0, whose ISF must be that of p0 half a cycle later
    phases, h, *_ = ring_isf(setup, ring, "xring.n0", "kicks_n0")
    expected = periodic(details["phases"], details["h"], phases - 0.5)
    difference = float(np.sqrt(np.mean((h - expected) ** 2) / np.mean(expected ** 2)))
    print(f"  ISF of n0 against that of p0 half a cycle later: rms difference {difference * 100:.1f} % "
          f"of the rms ISF")
    print(f"check_isf_n0_pct = {difference * 100:.2f}")

    # Find the shift that matches best, since the sides' own edges need not sit exactly T/2 apart
    shifts = np.arange(0.47, 0.53001, 0.0025)
    misses = [np.sqrt(np.mean((h - periodic(details["phases"], details["h"], phases - shift)) ** 2)
                      / np.mean(h ** 2)) for shift in shifts]
    best = int(np.argmin(misses))
    print(f"  best match at {shifts[best]:.4f} of a cycle: rms difference {misses[best] * 100:.1f} %; "
          f"mean ISF {np.mean(h) * 1e-3:.3f} against {np.mean(details['h']) * 1e-3:.3f} ps/fC, "
          f"rms {np.sqrt(np.mean(h ** 2)) * 1e-3:.3f} against {np.sqrt(np.mean(details['h'] ** 2)) * 1e-3:.3f}")

    # Stationary white sources on every node, as large as the cycle's mean drain noise
    node_white = float(sum(np.mean(row) for row in details["white"]))
    rate = RING_NODES * float(np.mean(details["h_fine"] ** 2)) * node_white
    print(f"  white drain noise on each node {np.sqrt(node_white) * 1e12:.2f} pA/rtHz over the cycle, "
          f"ISF rms {np.sqrt(np.mean(details['h_fine'] ** 2)) * 1e-3:.3f} ps/fC")
    with concurrent.futures.ThreadPoolExecutor(max_workers=2) as pool:
        jobs = [(scale, pool.submit(random_run, setup, ring, scale, node_white, period))
                for scale in CHECK_SCALES]
        ratios = []
        for scale, job in jobs:
            edges = job.result()
            cycles, spread, slope = timing_growth(edges, period)
            predicted = scale * rate / 2
            ratios.append(slope / predicted)
            print(f"  density x{scale:g}: timing variance grows {slope:.4e} s^2/s, the ISF "
                  f"predicts {predicted:.4e}; ratio {slope / predicted:.3f}; rms change over "
                  f"{cycles[-1]} cycles {np.sqrt(spread[-1]) * 1e15:.1f} fs")
            print(f"check_ratio_x{scale:g} = {slope / predicted:.4f}")
    print(f"  the same sequence at {CHECK_SCALES[1] / CHECK_SCALES[0]:g} times the density grows "
          f"{ratios[1] / ratios[0]:.3f} times as fast as a linear ring would")
