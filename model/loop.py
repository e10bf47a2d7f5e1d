#!/usr/bin/env python3
"""Closed-loop runs"""

import argparse
import concurrent.futures
import os
import re
import subprocess
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent))
import blocks  # noqa: E402
import coldstart  # noqa: E402
import logic  # noqa: E402
import measure  # noqa: E402
import pll  # noqa: E402
import response  # noqa: E402
import spice  # noqa: E402
from spice import ROOT, SimError  # noqa: E402

sys.path.insert(0, str(ROOT / "benches"))
import ring as ring_bench  # noqa: E402

RATIO = 12
DUTY_CODE = 32
PHASE_STEP = 20e-12
# The regulator's offset settles within about 3.5 ns of the uic start, before the detector's first edge
RELEASE = 6e-9
VRING_SPAN = 0.5e-9
HOLD = 30e-9
# The lock rules end the settling run near 130 ns; a run that reaches the limit has not locked
SETTLE_LIMIT = 180e-9
SETTLE_EVENTS = 40
TRANSISTOR_CYCLES = 8
TRANSISTOR_ERROR = 30e-12
T_HOLD = 0.3e-9
FIRST_LAG = 5e-12
TRANSISTOR_RUN = 33e-9
# The detector's wide threshold over its reset pulse, by design (0.575 at tt and ss, 0.598 at ff)
WIDE_FRACTION = 0.575
FLIP_OFFSET = 1
KICK_SETTLE = 150e-12
# The converter's clear after a sel edge, the word read before its latching edge, and the code's
# settling after the update edge
CLEAR_SETTLE = 300e-12
WORD_MARGIN = 20e-12
CODE_SETTLE = 300e-12
BIAS_PERIODS = 15
# The closed-loop runs' step ceilings by corner. At ff and -40 C the kit's model stops Newton at
# 3.5 ps in the settling run's pre-runs and at 3 ps in the transistor run, so ff takes the largest
# ceiling that went through there (Loop bench and closed-loop runs, step ceiling at ff).
SETTLING_STEPS = {"tt": "4p", "ss": "4p", "ff": "3p"}
TRANSISTOR_STEPS = {"tt": "3p", "ss": "3p", "ff": "2.75p"}
# The model run's step ceiling: the detector sees fb's edge at the first time point past it
MODEL_STEP = "1p"
CELLS = list(spice.CELL_NAMES)
QBITS = [f"q{i}" for i in range(47, -1, -1)]
CODE_BITS = [f"m{i}" for i in range(5, -1, -1)]


class Setup:
    """What every run of one corner shares: the corner, its folder and the built models."""

    def __init__(self, corner):
        self.corner = corner
        self.directory = corner.directory
        self.vdd = corner.vdd
        self.half = corner.vdd / 2
        self.fref = corner.params["fref"]
        self.fout = RATIO * self.fref
        self.window = (0.25, corner.vdd - 0.15)
        self.osdi = {}
        for name in ("osc", "cp", "ldo"):
            self.osdi[name] = compile_va(ROOT / "model" / "va" / f"{name}.va", self.directory)
        # Cold start's oscillator, with the step bound at fb edges
        self.osdi["osc_stepped"] = compile_va(ROOT / "model" / "va" / "osc.va", self.directory,
                                              defines=("FB_STEP",), name="osc_stepped")

    def head(self, title, stubs=()):
        """Deck header; cells named in stubs are replaced by empty subcircuits."""
        stubs = [cell for cell in stubs if cell]
        cells = [cell for cell in CELLS if cell not in stubs]
        lines = [f"* {title}", f".include {self.corner.header}", self.corner.cells(cells)]
        lines += [f".subckt {cell} {' '.join(self.ports(cell))}\n.ends {cell}" for cell in stubs]
        lines += [f".include {ROOT / 'blocks' / 'telduty.sp'}", BENCH_BUFFER, spice.NODE_SHUNT]
        return "\n".join(lines)

    def ports(self, cell):
        """A cell's ports, from the netlist signoff gave or from blocks/."""
        for path in (self.corner.netlist, ROOT / "blocks" / f"{cell}.sp"):
            text = re.sub(r"\n\+", " ", Path(path).read_text())
            match = re.search(rf"(?im)^\s*\.subckt\s+{cell}\s+([^\n]*)", text)
            if match:
                return [field for field in match.group(1).split() if "=" not in field]
        raise SimError(f"no subcircuit {cell} to stub")


def compile_va(source, directory, defines=(), name=None):
    target = Path(directory) / ((name or source.stem) + ".osdi")
    try:
        command = ["openvaf"] + [f"-D{macro}" for macro in defines] + [str(source), "-o", str(target)]
        proc = subprocess.run(command,
                              stdout=subprocess.PIPE, stderr=subprocess.STDOUT, text=True)
    except FileNotFoundError:
        raise SimError("openvaf is not installed") from None
    if proc.returncode != 0 or not target.is_file():
        raise SimError(f"openvaf failed on {source.name}:\n{proc.stdout}")
    return target


# Two kit inverters between a bench source and a block input, for real edges
BENCH_BUFFER = """.subckt bench_buffer in out vdd vss
Np1 mid in vdd vdd pmos_lvt l=20n nfin=4
Nn1 mid in vss vss nmos_lvt l=20n nfin=2
Np2 out mid vdd vdd pmos_lvt l=20n nfin=8
Nn2 out mid vss vss nmos_lvt l=20n nfin=4
Cmid mid vss {cwire}
.ends bench_buffer"""


def ring_kick(vring):
    """Initial conditions that start the ring with one side high and the other low."""
    lines = []
    for stage in range(4):
        high = stage % 2 == 0
        lines.append(f"v(xring.p{stage})={vring if high else 0} v(xring.n{stage})={0 if high else vring}")
    return ".ic " + " ".join(lines)


def band_sources(band, vdd):
    return "\n".join(f"Vb{bit} b{bit} 0 {vdd if band >> bit & 1 else 0}" for bit in range(4))


def code_sources(code, vdd):
    return "\n".join(f"Vm{bit} m{bit} 0 {vdd if code >> bit & 1 else 0}" for bit in range(6))


def oscillator_model(setup, ring, first_fb, fb_start=-1):
    """The fitted oscillator's model card for the closed-loop runs."""
    return coldstart.oscillator_line(ring, setup.fout, first_fb, fb_start)


def ring_fit(setup):
    """The 3.6 GHz band as band search finds it, its fit, and the output's shape under its real loads."""
    tuning = ring_bench.tune(setup.corner, [setup.fout], prefix="settling_ring")
    lock = tuning["locks"][setup.fout]
    ring = fit_oscillator(lock, tuning["at_preset"])
    ring["band"] = lock["band"]
    ring["vctrl_lock"] = lock["vctrl"]
    if lock["shape"] is None:
        raise measure.MeasureError("no tuning window gives the output's duty and edge at 3.6 GHz")
    ring["duty"] = lock["shape"]["duty"]
    ring["edge"] = lock["shape"]["rise"]
    ring["vring_lock"] = vring_at(ring, setup.fout)
    print(f"  lock band {ring['band']}, vctrl {ring['vctrl_lock']:.4f} V, Kvco/f {lock['kvco_per_v']:.2f} /V, "
          f"vring at {setup.fout / 1e9:.2f} GHz by the fit {ring['vring_lock']:.4f} V")
    return ring


# Converter words with the fitted ring driving the modulator: where does the comparison flip?
def converter_words(setup, ring, code, step=None):
    """High and low counts of one window each at a fixed code.

    A run whose time step collapses is run once more at half the ceiling, and says so.
    """
    vdd = setup.vdd
    ceiling = settling_step(setup.corner.name)
    step = step or ceiling
    tag = f"words_m{code}" if step == ceiling else f"words_m{code}_fine"
    # Power up from zero, as the converter's own bench does: ngspice finds no operating point
    # for converter and modulator at ff. The windows wait until the modulator's bias pump,
    # which its input clocks, has settled (about 13 periods). The step ceiling is the settling
    # run's, so that the chain counts as it does there.
    settle = BIAS_PERIODS / setup.fout
    opens, swaps, ends = 0.1e-9 + settle, 0.9e-9 + settle, 1.7e-9 + settle
    deck = f"""{setup.head('converter words')}
Vdd vdd 0 pwl(0 0 10p {vdd})
Vring vring 0 {ring['vring_lock']}
{band_sources(ring['band'], vdd)}
Vs1 s1 0 {vdd}
Vs0 s0 0 0
Nosc vring vdd 0 b3 b2 b1 b0 s1 s0 outp outn fb ring_model
{oscillator_model(setup, ring, 1e-9)}
Xpwm outp {' '.join(CODE_BITS)} shaped vdd 0 pwm
Xobuf shaped clk_out vdd 0 obuf
Cload clk_out 0 {{cload}}
Xpwc clk_out sel {' '.join(QBITS)} vdd 0 pwc
Vsel sel 0 pwl(0 {vdd} {opens} {vdd} {opens + 10e-12} 0 {swaps} 0 {swaps + 10e-12} {vdd})
{code_sources(code, vdd)}
.control
pre_osdi {setup.osdi['osc']}
tran {step} {ends} 0 {step} uic
rusage all
write {tag}.raw v(clk_out) {' '.join(f'v({q})' for q in QBITS)}
.endc
.end
"""
    try:
        result = spice.run(deck, tag, setup.directory)
    except SimError as error:
        log = Path(setup.directory) / f"{tag}.log"
        if step != ceiling or not log.is_file() or "Timestep too small" not in log.read_text(errors="replace"):
            raise
        finer = f"{float(step.rstrip('p')) / 2:g}p"
        print(f"  code {code:2d}: the run's time step collapsed at a {step} ceiling ({error}); again at {finer}")
        return converter_words(setup, ring, code, finer)
    t = result["time"]
    high = sum(int(np.interp(swaps - 20e-12, t, result[q]) > setup.half) for q in QBITS)
    low = sum(int(np.interp(ends - 20e-12, t, result[q]) > setup.half) for q in QBITS)
    print(f"  code {code:2d}: high count {high}, low count {low}; {result.report()}")
    return high, low


def flip_code(setup, ring, guess):
    """Lowest code at which the comparison asks to shorten, for a 50 % duty code.

    The walk starts at a guess from the modulator's measured step and offset, and moves one code
    at a time until the comparison changes its answer.
    """
    shortens = {}

    def shorten(code):
        if code not in shortens:
            high, low = converter_words(setup, ring, code)
            shortens[code] = high * (64 - DUTY_CODE) > low * DUTY_CODE
        return shortens[code]

    code = int(min(max(guess, 1), 63))
    direction = -1 if shorten(code) else 1
    while 0 <= code + direction <= 63 and shorten(code + direction) == shorten(code):
        code += direction
    if not 0 <= code + direction <= 63:
        raise SimError("the converter's comparison does not flip over the code range")
    return max(code, code + direction)


def operating_point(setup, netlist, tag, osdi=()):
    """Node voltages at the start of a netlist's transient, its .ic nodes held, by hierarchical name."""
    loads = "\n".join(f"pre_osdi {path}" for path in osdi)
    deck = f"""{netlist}
.control
{loads}
tran 1p 1p
write {tag}.raw all
.endc
.end
"""
    result = spice.run(deck, tag, setup.directory)
    return {name: float(values[0]) for name, values in result.vectors.items()
            if not name.startswith(("v(", "i(")) and "#" not in name and name != "time"}


# ngspice finds no operating point for the whole deck once the co-simulated logic is in it
# (Newton ends in NaN, whatever nodesets it is given), although each half of it converges
# with the logic's outputs held at their start values: the loop with the duty path stubbed
# out, and the duty path with detector and pump stubbed. The whole deck therefore starts,
# with uic, from the two halves' solutions, each node taken from the half that holds its
# driver. Device-internal nodes, which take no .ic, settle within the first picoseconds.
# The converter is in neither half: ngspice finds no operating point for its 48 latches in the
# settling netlist, so its nodes start at 0 V under uic, and the first sel edge clears it.
PARTS = [
    (("pwm", "obuf", "pwc"), {"shaped", "clk_out"} | set(QBITS)),
    (("pfd", "cp", "pwc"), {"up", "upb", "dn", "dnb", "wide"} | set(QBITS)),
]


def start_state(setup, netlist, osdi, tag):
    """.ic lines for every node, from the partial solutions of a netlist builder that takes stubs.

    Nodes that the netlist sets by .ic itself (the filter, the detector, the ring's kick) are left
    out: a later .ic would override them with the operating point's values.
    """
    preset = {name.lower() for name in re.findall(r"v\(([^)]+)\)\s*=", "\n".join(
        line for line in netlist(()).splitlines() if line.lower().startswith(".ic")))}
    values = {}
    for index, (stubs, untrusted) in enumerate(PARTS):
        nodes = operating_point(setup, netlist(stubs), f"{tag}_op{index}", osdi)
        for name, value in nodes.items():
            parts = name.split(".")
            if any(f"x{stub}" in parts for stub in stubs) or parts[-1] in untrusted or name in preset:
                continue
            values.setdefault(name, value)
    if not values:
        raise SimError(f"{tag}: the partial operating points gave no node voltages")
    items = [f"v({name})={value:.6g}" for name, value in values.items()]
    return "\n".join(".ic " + " ".join(items[i:i + 6]) for i in range(0, len(items), 6))


# Device-internal nodes take no .ic and start at 0 V under uic. In the first tens of picoseconds
# the gate charge of the devices on vctrl (the regulator's wide input pair above all) settles
# through them and lifts vctrl by some 10 to 20 mV, which then shares into C1 over R·C2. The runs
# therefore start vctrl that much lower, measured by a short run of the same netlist with the
# logic held, so that vctrl lands on the filter's zero node.
def filter_start(setup, netlist, starts, osdi, tag, prefix, target):
    """.ic of vctrl and the zero node that puts both at target once the uic kick has passed."""
    loads = "\n".join(f"pre_osdi {path}" for path in osdi)
    vctrl = target
    for attempt in range(2):
        deck = f"""{netlist(("",))}
{starts}
.ic v({prefix}vctrl)={vctrl:.7g} v({prefix}xlf.zero)={target:.7g}
.options method=trap klu
.control
{loads}
tran 1p {KICK_SETTLE:.4g} 0 1p uic
rusage all
write {tag}_kick{attempt}.raw v({prefix}vctrl) v({prefix}xlf.zero)
.endc
.end
"""
        result = spice.run(deck, f"{tag}_kick{attempt}", setup.directory)
        landed = float(result[f"{prefix}vctrl"][-1])
        print(f"  {tag}: vctrl started at {vctrl:.5f} V lands at {landed:.5f} V after "
              f"{KICK_SETTLE * 1e12:.0f} ps, target {target:.5f} V; {result.report()}")
        vctrl += target - landed
    return f".ic v({prefix}vctrl)={vctrl:.7g} v({prefix}xlf.zero)={target:.7g}"


def vring_at(ring, freq):
    """Supply voltage at which the fitted ring runs at freq."""
    f0, f1, f2 = ring["f_fit"]
    roots = np.roots([f2, f1, f0 - freq])
    real = [r.real for r in roots if abs(r.imag) < 1e-12 and 0.1 < r.real < 0.8]
    if not real:
        raise SimError(f"the ring's fit never reaches {freq / 1e9:.2f} GHz")
    return min(real, key=lambda v: abs(v - 0.45))


def model_lock_vctrl(setup, ring):
    """vctrl at which the regulator holds the fitted ring exactly at the output frequency.

    The filter's zero node must start within about 0.1 mV of this: 1 mV off leaves some
    40 ps of phase error that decays only with the zero's time constant (R·C1, 120 ns).
    """
    def vring(vctrl, index):
        deck = f"""{setup.head('regulator and fitted ring')}
Vdd vdd 0 {setup.vdd}
Vctrl vctrl 0 {vctrl:.8g}
Ven en 0 {setup.vdd}
Xldo vctrl en vring vdd 0 ldo
{band_sources(ring['band'], setup.vdd)}
Vs1 s1 0 {setup.vdd}
Vs0 s0 0 0
Nosc vring vdd 0 b3 b2 b1 b0 s1 s0 outp outn fb ring_model
{oscillator_model(setup, ring, 1e-9)}
Cp outp 0 {{cload}}
Cn outn 0 {{cload}}
Cfb fb 0 {{cload}}"""
        return operating_point(setup, deck, f"lock_vctrl{index}", [setup.osdi["osc"]])["vring"]

    target = ring["vring_lock"]
    vctrl = ring["vctrl_lock"]
    for index in range(2):
        vctrl += target - vring(vctrl, index)
    print(f"  lock vctrl with the fitted ring {vctrl:.5f} V "
          f"(from the ring's own tuning {ring['vctrl_lock']:.5f} V)")
    return vctrl


def logic_presets(band, code):
    """Register reset values for a closed-loop run: preset start in the band, the code and N = 12."""
    return {"rate": 2, "duty": DUTY_CODE, "preset_start": 1, "band": band, "code": code}


def high_at_start(band):
    """Logic outputs that are high once the logic runs: regulator on, pump code 1, N = 12, the band."""
    return ["en", "icp0", "s1"] + [f"b{bit}" for bit in range(4) if band >> bit & 1]


def ref_sources(setup, detector_edges, logic_edges):
    """The reference: to the detector through the bench buffer, and to the logic directly.

    The detector sees no edge before its first one, so it stays reset while the device-internal
    nodes settle after the uic start, and the logic already runs on the reference.
    """
    period = 1 / setup.fref
    return "\n".join([
        response.pwl_clock("Vrefsrc", "refsrc", detector_edges, period, setup.vdd),
        "Xrefbuf refsrc ref vbench 0 bench_buffer",
        response.pwl_clock("Vref_logic", "ref_logic", logic_edges, period, setup.vdd),
    ])


def earlier_edges(edges, period, first=0.3e-9):
    """The same edges extended back to the start of the run."""
    count = int(np.floor((edges[0] - first) / period))
    return np.concatenate((edges[0] - period * np.arange(count, 0, -1), edges))


def detector_reset(setup, prefix):
    """The detector starts reset, as its own testbench starts it."""
    nodes = ("up_bar", "dn_bar", "up_flag_b", "dn_flag_b")
    return ".ic " + " ".join(f"v({prefix}xpfd.{node})={setup.vdd}" for node in nodes)


def buffer_delay(setup):
    """Delay of the bench's ref buffer, so the phase step lands where it should."""
    deck = f"""{setup.head('ref buffer delay')}
Vbench vbench 0 {setup.vdd}
Vin in 0 pulse(0 {setup.vdd} 100p 10p 10p 500p 1n)
Xbuf in out vbench 0 bench_buffer
Xpfd out 0 0 up upb dn dnb wide vbench 0 pfd
{detector_reset(setup, '')}
.tran 0.5p 400p
.control
run
write refbuf.raw v(in) v(out)
.endc
.end
"""
    result = spice.run(deck, "refbuf", setup.directory)
    t = result["time"]
    return float(measure.crossings(t, result["out"], setup.half)[0]
                 - measure.crossings(t, result["in"], setup.half)[0])


def logic_or_held(setup, ring, image, stubs):
    """The co-simulated logic, or, for a partial operating point (stubs given), its start values.

    A stub list of only the empty name holds the logic in a netlist that stubs no block.
    """
    high = high_at_start(ring["band"])
    nodes = {"ref": "ref_logic"}
    if stubs:
        return logic.held(setup.vdd, nodes, high)
    return f"""{logic.block(image, setup.vdd, nodes, high)}
Aboth [d_flock d_dlock] d_both both_gate
.model both_gate d_and rise_delay=1e-12 fall_delay=1e-12
Aboth_out [d_both] [both] both_out
.model both_out dac_bridge out_low=0 out_high={setup.vdd} t_rise=10p t_fall=10p
Rboth both 0 1meg"""


def settling_edges(setup, stop):
    """Reference edges at the detector from RELEASE on, PHASE_STEP behind fb's from the first."""
    first = RELEASE - setup.ref_delay
    return response.reference_edges(first, 1 / setup.fref, stop, first, PHASE_STEP)


def step_ceiling(run, table, variable, corner):
    """A closed-loop run's step ceiling at a corner; the environment variable overrides it for a trial."""
    step = os.environ.get(variable) or table.get(corner)
    if step is None:
        raise SimError(f"no {run} step ceiling for corner {corner}")
    if not re.fullmatch(r"\d+(\.\d+)?p", step):
        raise SimError(f"{run} step ceiling {step!r} is not a number of picoseconds")
    return step


def settling_step(corner):
    return step_ceiling("settling-run", SETTLING_STEPS, "WHOLELOOP_STEP", corner)


def settling_netlist(setup, ring, code, image, stubs=()):
    """Fitted ring and divider, every other block on transistors, preset at the flip, a phase error at release."""
    vdd = setup.vdd
    vctrl = ring["vctrl_model"]
    period = 1 / setup.fout
    return f"""{setup.head('settling run', stubs)}
Vdd vdd 0 {vdd}
Vbench vbench 0 {vdd}
{ref_sources(setup, settling_edges(setup, SETTLE_LIMIT),
             earlier_edges(settling_edges(setup, SETTLE_LIMIT), 1 / setup.fref) + setup.ref_delay)}
Vrst rst_n 0 pwl(0 0 50p 0 60p {vdd})
Xcore ref fb outp vring clk_out wide clr sel {' '.join(CODE_BITS)} icp1 icp0 preset en
+ {' '.join(QBITS)} vdd 0 telduty_core
Nosc vring vdd 0 b3 b2 b1 b0 s1 s0 outp outn fb ring_model
{oscillator_model(setup, ring, RELEASE, RELEASE - RATIO * period / 4)}
Cload clk_out 0 {{cload}}
{logic_or_held(setup, ring, image, stubs)}
.ic v(xcore.vctrl)={vctrl} v(xcore.xlf.zero)={vctrl}
{detector_reset(setup, 'xcore.')}"""


SETTLING_SAVES = ("v(ref) v(fb) v(clk_out) v(vring) v(xcore.vctrl) v(flock) v(dlock) v(both) v(sel) "
                  "v(wide) v(clr) v(clk75) " + " ".join(f"v({b})" for b in CODE_BITS) + " i(vdd)")


def settling_deck(setup, ring, code, image):
    osdi = [setup.osdi["osc"]]
    netlist = lambda stubs: settling_netlist(setup, ring, code, image, stubs)
    starts = start_state(setup, netlist, osdi, "settling")
    starts += "\n" + filter_start(setup, netlist, starts, osdi, "settling", "xcore.", ring["vctrl_model"])
    step = settling_step(setup.corner.name)
    return f"""{settling_netlist(setup, ring, code, image)}
{starts}
.options method=trap klu
{coldstart.hold_control(setup.half, SETTLING_SAVES, "settling", osdi, SETTLE_LIMIT, step, step, HOLD,
                        quiet=["v(wide)"], steady=[f"v({bit})" for bit in CODE_BITS], events=SETTLE_EVENTS)}"""


def transistor_netlist(setup, ring, code, image, stubs=()):
    """Every block on transistors, held in reset until T_HOLD; the detector's reference is placed later."""
    vdd = setup.vdd
    vctrl = ring["vctrl_lock"]
    period = 1 / setup.fref
    kick = ring_kick(ring["vring_lock"]).replace("xring.", "xtop.xring.")
    logic_edges = response.reference_edges(T_HOLD + 0.1e-9, period, T_HOLD + TRANSISTOR_RUN)
    return f"""{setup.head('transistor run', stubs)}
Vdd vdd 0 {vdd}
Vbench vbench 0 {vdd}
Vrefsrc refsrc 0 pulse(0 {vdd} 1 10p 10p {period / 2 - 10e-12:.6g} {period:.6g})
Xrefbuf refsrc ref vbench 0 bench_buffer
{response.pwl_clock("Vref_logic", "ref_logic", logic_edges, period, vdd)}
Vrst rst_n 0 pwl(0 0 {T_HOLD:.4g} 0 {T_HOLD + 10e-12:.4g} {vdd})
Xtop ref clk_out wide clr sel {' '.join(CODE_BITS)} b3 b2 b1 b0 icp1 icp0 s1 s0 preset en rstb fb
+ {' '.join(QBITS)} vdd 0 telduty
Cload clk_out 0 {{cload}}
{logic_or_held(setup, ring, image, stubs)}
{kick}
.ic v(xtop.xcore.vctrl)={vctrl} v(xtop.xcore.xlf.zero)={vctrl}
{detector_reset(setup, 'xtop.xcore.')}"""


TRANSISTOR_SAVES = ("v(ref) v(ref_logic) v(fb) v(xtop.outp) v(clk_out) v(xtop.xcore.vctrl) v(xtop.xcore.xlf.zero) "
                    "v(xtop.vring) v(clk75) v(sel) " + " ".join(f"v({b})" for b in CODE_BITS) + " "
                    + " ".join(f"v({q})" for q in QBITS) + " i(vdd)")


def transistor_deck(setup, ring, code, image, starts):
    """The run places the detector's reference once fb has first risen.

    A first reference edge follows fb's first edge by a few picoseconds, so that the detector's
    DN pulse ends at once. Within the next low phase the reference moves to lead fb by
    TRANSISTOR_ERROR, and half-way through the run it moves to lag fb by as much, so that both
    halves of the pump act. Each move falls while the reference is low.
    """
    vdd = setup.vdd
    step = transistor_step(setup.corner.name)
    period = 1 / setup.fref
    width = period / 2 - 10e-12
    # A pulse's 50 % point lies half its 10 ps edge after its delay
    shift = setup.ref_delay + 5e-12
    moves = [("0.75", -(TRANSISTOR_ERROR + FIRST_LAG)),
             (f"{TRANSISTOR_CYCLES // 2 + 0.75}", 2 * TRANSISTOR_ERROR)]
    steps = []
    for at, move in moves:
        steps.append(f"""let swap = delay + {at} * {period:.6g}
stop when time > $&swap
resume
delete all
let delay = delay + {move:.6g}
alter @vrefsrc[pulse] = [ 0 {vdd} $&delay 10p 10p {width:.6g} {period:.6g} ]""")
    return f"""{transistor_netlist(setup, ring, code, image)}
{starts}
.options method=trap klu
.control
save {TRANSISTOR_SAVES}
stop when v(fb) > {setup.half}
tran {step} {T_HOLD + TRANSISTOR_RUN:.6g} 0 {step} uic
let first = time[length(time) - 1]
echo "fb first rises at $&first s"
delete all
let delay = first + {FIRST_LAG - shift:.6g}
alter @vrefsrc[pulse] = [ 0 {vdd} $&delay 10p 10p {width:.6g} {period:.6g} ]
{chr(10).join(steps)}
resume
rusage all
write transistor.raw {TRANSISTOR_SAVES}
.endc
.end
"""


def transistor_step(corner):
    return step_ceiling("transistor-run", TRANSISTOR_STEPS, "TRANSISTOR_STEP", corner)


def transistor_preset(flip, cell, step):
    """The transistor run's code: more than one converter cell above the flip, so the first step is -1.

    The words count whole cells, so a code less than a cell from the flip can read the flip's
    words and step either way.
    """
    if not (cell > 0 and step > 0):
        raise SimError(f"cell delay {cell!r} and modulator step {step!r} must be positive")
    code = flip + int(np.ceil(cell / step)) + FLIP_OFFSET
    if code > 63:
        raise SimError(f"the transistor run's preset {code} lies past the code range (flip {flip})")
    return code


def settle(setup, ring, code):
    image = logic.compile_rtl(setup.directory, logic_presets(ring["band"], code), name="settling")
    print(f"settling run: band {ring['band']}, code {code}, detector released at {RELEASE * 1e9:.1f} ns "
          f"with the reference {PHASE_STEP * 1e12:.0f} ps behind fb, step ceiling "
          f"{settling_step(setup.corner.name)} at {setup.corner.name}, limit {SETTLE_LIMIT * 1e9:.0f} ns")
    return spice.run(settling_deck(setup, ring, code, image), "settling", setup.directory)


def transistors(setup, ring, code):
    """Reference cycles on transistors from lock: ref ahead of fb, then behind it."""
    image = logic.compile_rtl(setup.directory, logic_presets(ring["band"], code), name="transistor")
    netlist = lambda stubs: transistor_netlist(setup, ring, code, image, stubs)
    starts = start_state(setup, netlist, (), "transistor")
    starts += "\n" + filter_start(setup, netlist, starts, (), "transistor", "xtop.xcore.", ring["vctrl_lock"])
    print(f"transistor run: step ceiling {transistor_step(setup.corner.name)} at {setup.corner.name}")
    print(f"transistor run: held in reset until {T_HOLD * 1e9:.1f} ns, code {code}, the detector's "
          f"reference {TRANSISTOR_ERROR * 1e12:.0f} ps ahead of fb, then as far behind")
    return spice.run(transistor_deck(setup, ring, code, image, starts), "transistor", setup.directory)


def code_at(result, times, half):
    t = result["time"]
    codes = []
    for moment in np.atleast_1d(times):
        value = 0
        for bit in CODE_BITS:
            value = value * 2 + int(np.interp(moment, t, result[bit]) > half)
        codes.append(value)
    return np.array(codes)


def rises(result, name, half):
    return measure.crossings(result["time"], result[name], half, "rise")


def settling_figures(setup, result, target, threshold):
    t = result["time"]
    half = setup.half
    end = t[-1]
    print(f"settling run ended at {end * 1e9:.1f} ns (limit {SETTLE_LIMIT * 1e9:.0f} ns)")
    print("  " + result.report())
    figures = {}

    # Quiet start: vctrl from the end of the uic kick to the detector's first edge
    quiet = (t >= KICK_SETTLE) & (t <= RELEASE)
    kick = float(np.max(np.abs(result["xcore.vctrl"][quiet] - target)))
    figures["quiet_mv"] = kick * 1e3
    print(f"  vctrl within {kick * 1e3:.3f} mV of {target:.5f} V from {KICK_SETTLE * 1e12:.0f} ps to the "
          f"detector's first edge at {RELEASE * 1e9:.1f} ns")

    flock_rises = rises(result, "flock", half)
    dlock_rises = rises(result, "dlock", half)
    for name, edges in (("flock", flock_rises), ("dlock", dlock_rises)):
        if edges.size:
            print(f"  {name} rises at {edges[0] * 1e9:.1f} ns ({edges.size} rise(s))")
            figures[f"{name}_ns"] = edges[0] * 1e9
        else:
            print(f"  {name} never rises")

    # Phase error at the detector from the release, and the detector's last flag
    edges, errors = measure.phase_errors(t, result["ref"], result["fb"], half)
    first = errors[edges >= RELEASE][:3]
    if first.size:
        print(f"  phase error at the first edges after the release {', '.join(f'{e * 1e12:.1f}' for e in first)} ps "
              f"(negative: fb leads)")
    flagged = measure.crossings(t, result["wide"], half, "rise")
    print(f"  wide rises {flagged.size} time(s)" + (f", last at {flagged[-1] * 1e9:.1f} ns" if flagged.size else ""))
    tail = edges >= end - HOLD
    if np.any(tail):
        figures["phase_err_ps"] = float(np.mean(errors[tail]) * 1e12)

    # Code at each logic clock, and its moves once duty lock is set
    clocks = rises(result, "clk75", half)
    codes = code_at(result, clocks + 1e-9, half)
    print("  code at each logic clock: " + " ".join(str(c) for c in codes))
    if dlock_rises.size:
        after = codes[clocks > dlock_rises[0]]
        figures["code_moves_after_lock"] = int(np.count_nonzero(np.diff(after))) if after.size > 1 else 0

    # End rule over the last HOLD
    checks = response.hold_checks(t, result["both"], result["wide"], clocks, codes, edges, errors,
                                  HOLD, SETTLE_LIMIT, threshold, half)
    print(f"  wide threshold {threshold * 1e12:.1f} ps; largest phase error over the last "
          f"{HOLD * 1e9:.0f} ns {np.max(np.abs(errors[tail])) * 1e12 if np.any(tail) else float('nan'):.1f} ps")
    for name, ok in checks.items():
        print(f"  over the last {HOLD * 1e9:.0f} ns, {name}: {'yes' if ok else 'no'}")
    held = all(checks.values())
    figures["locked"] = int(held)
    if held:
        worst = measure.worst_duty_error(t, result["clk_out"], half, 0.5, end - HOLD)
        figures["duty_err_pct"] = abs(worst) * 100
    return figures, (edges, errors)


def filter_capacitors():
    """Nominal C1 and C2 of the loop filter, from its subcircuit's defaults."""
    _, c1, c2 = filter_values()
    return c1, c2


def word_at(result, moment, half):
    """Ones in the converter's word at a moment."""
    return sum(int(np.interp(moment, result["time"], result[q]) > half) for q in QBITS)


def transistor_figures(setup, result, cell, code, target):
    t = result["time"]
    half = setup.half
    print("transistor run")
    print("  " + result.report())
    figures = {}

    # Quiet start: vctrl from the end of the uic kick to the detector's first edge
    first = rises(result, "ref", half)
    if first.size == 0:
        raise SimError("the transistor run's detector never saw a reference edge")
    quiet = (t >= KICK_SETTLE) & (t <= first[0])
    kick = float(np.max(np.abs(result["xtop.xcore.vctrl"][quiet] - target)))
    figures["quiet_mv"] = kick * 1e3
    print(f"  vctrl within {kick * 1e3:.3f} mV of {target:.5f} V from {KICK_SETTLE * 1e12:.0f} ps to the "
          f"detector's first edge at {first[0] * 1e9:.2f} ns")

    # Divider: ring edges per fb cycle
    fb = rises(result, "fb", half)
    ring_edges = rises(result, "xtop.outp", half)
    counts = [int(np.count_nonzero((ring_edges > a) & (ring_edges <= b))) for a, b in zip(fb[:-1], fb[1:])]
    divider_ok = len(counts) >= 5 and all(c == RATIO for c in counts)
    print(f"  ring cycles per fb cycle: {counts}")

    # Charge pump: the filter's charge moves the way the phase error asks, for either sign. The
    # charge on both capacitors is used, not vctrl, because it moves only with the pump's current.
    c1, c2 = filter_capacitors()
    charge = c1 * result["xtop.xcore.xlf.zero"] + c2 * result["xtop.xcore.vctrl"]
    ref_edges, errors = measure.phase_errors(t, result["ref"], result["fb"], half)
    checked = {1: 0, -1: 0}
    wrong = 0
    for edge, error in zip(ref_edges, errors):
        if abs(error) < 10e-12 or edge + error + 300e-12 > t[-1]:
            continue
        before = np.interp(min(edge, edge + error) - 30e-12, t, charge)
        after = np.interp(max(edge, edge + error) + 300e-12, t, charge)
        checked[int(np.sign(error))] += 1
        if np.sign(after - before) != np.sign(error):
            wrong += 1
        print(f"  ref at {edge * 1e9:6.3f} ns: fb {'lags' if error > 0 else 'leads'} by "
              f"{abs(error) * 1e12:5.1f} ps, filter charge moves {(after - before) * 1e15:+.3f} fC "
              f"at nominal capacitors")
    pump_ok = checked[1] >= 2 and checked[-1] >= 2 and wrong == 0

    # Converter words at the instants the logic latches them, against the pin's phases since the clear
    logic_falls = measure.crossings(t, result["ref_logic"], half, "fall")
    sel_falls = measure.crossings(t, result["sel"], half, "fall")
    sel_rises = measure.crossings(t, result["sel"], half, "rise")
    steps = response.duty_steps(sel_falls, sel_rises, logic_falls, t[-1] - CODE_SETTLE)
    print(f"  sel falls at {', '.join(f'{edge * 1e9:.2f}' for edge in sel_falls)} ns, rises at "
          f"{', '.join(f'{edge * 1e9:.2f}' for edge in sel_rises)} ns; {len(steps)} whole duty update(s) in the run")
    converter_ok = step_ok = bool(steps)
    for index, instants in enumerate(steps):
        high = word_at(result, instants["high_latch"] - WORD_MARGIN, half)
        low = word_at(result, instants["low_latch"] - WORD_MARGIN, half)
        high_time = measure.longest_phase(t, result["clk_out"], half, instants["sel_fall"] + CLEAR_SETTLE,
                                          instants["high_latch"] - WORD_MARGIN, high=True)
        low_time = measure.longest_phase(t, result["clk_out"], half, instants["sel_rise"] + CLEAR_SETTLE,
                                         instants["low_latch"] - WORD_MARGIN, high=False)
        agree = response.words_agree(high, low, high_time, low_time, cell)
        converter_ok = converter_ok and agree
        print(f"  update {index + 1}: high word {high} latched at {instants['high_latch'] * 1e9:.2f} ns against "
              f"{high_time * 1e12:.1f} ps high on the pin, low word {low} at {instants['low_latch'] * 1e9:.2f} ns "
              f"against {low_time * 1e12:.1f} ps low, {cell * 1e12:.2f} ps a cell: "
              f"{'agree' if agree else 'wrong'}")
        update = instants["update"]
        before = int(code_at(result, update - WORD_MARGIN, half)[0])
        after = int(code_at(result, update + CODE_SETTLE, half)[0])
        print(f"  update {index + 1}: code {before} -> {after} at {update * 1e9:.2f} ns")
        if index == 0:
            step_ok = before == code and after == code - 1
            print(f"  the preset {code} lies above the converter's flip, so the first step must be -1: "
                  f"{'yes' if step_ok else 'no'}")
            figures["code_step_ns"] = update * 1e9
            figures["code_step"] = after - before
    if not steps:
        print("  no whole duty update in the run")

    start = 1e-9
    power = -measure.mean(t, result["i(vdd)"], start, t[-1]) * setup.vdd * 1e3
    print(f"  divider {'ok' if divider_ok else 'wrong'}, pump {'ok' if pump_ok else 'wrong'} "
          f"({checked[1]} cycles up, {checked[-1]} down, {wrong} wrong), "
          f"converter {'ok' if converter_ok else 'wrong'}, code step {'ok' if step_ok else 'wrong'}")
    figures["cycles_ok"] = int(divider_ok and pump_ok and converter_ok and step_ok)
    figures["power_mw"] = power
    return figures


def plot_lock(setup, result, path, model=None):
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt

    t = result["time"]
    half = setup.half
    edges, errors = measure.phase_errors(t, result["ref"], result["fb"], half)
    clocks = rises(result, "clk75", half)
    codes = code_at(result, clocks + 1e-9, half)
    figure, axes = plt.subplots(4, 1, sharex=True, figsize=(6.4, 6.4))
    axes[0].plot(t * 1e9, result["xcore.vctrl"] * 1e3)
    axes[0].set_ylabel("vctrl (mV)")
    axes[1].plot(edges * 1e9, errors * 1e12, ".", markersize=3, label="transistors")
    if model is not None:
        axes[1].plot(model[0] * 1e9, model[1] * 1e12, "-", linewidth=1, label="model")
        axes[1].legend(loc="lower right")
    axes[1].set_ylabel("fb - ref (ps)")
    axes[2].step(clocks * 1e9, codes, where="post")
    axes[2].set_ylabel("code M")
    axes[3].plot(t * 1e9, result["flock"] / setup.vdd, label="flock")
    axes[3].plot(t * 1e9, result["dlock"] / setup.vdd * 0.9, label="dlock")
    axes[3].set_ylabel("flags")
    axes[3].legend(loc="lower right")
    axes[3].set_xlabel("time (ns)")
    figure.suptitle(f"Settling run at {setup.corner.name} (transistors, fitted ring)")
    figure.tight_layout()
    Path(path).parent.mkdir(parents=True, exist_ok=True)
    figure.savefig(path, dpi=80)
    print(f"wrote {path}")


RATES = {8: 2.4e9, 10: 3.0e9, 12: 3.6e9}
COLD_LIMIT = 7e-6
# The cold start holds both flags for longer than the 16 set windows (213 ns) that lose lock by
# wide, so a lock that the in-lock errors cannot keep does not count
COLD_HOLD = 0.5e-6
# A time point within this of each fb edge: at the cold start's 40 ps ceiling the bridge into the
# model's detector otherwise read fb up to 15 ps late
COLD_FB_STEP = 1e-12


def filter_values():
    """Nominal R, C1 and C2 of the loop filter, from its subcircuit's defaults."""
    text = (ROOT / "blocks" / "lf.sp").read_text()
    match = re.search(r"(?im)^\.subckt\s+lf\b([^\n]*)", text)
    scale = {"": 1.0, "k": 1e3, "p": 1e-12, "f": 1e-15}
    values = {key: float(number) * scale[unit]
              for key, number, unit in re.findall(r"(\w+)=([\d.]+)(k|p|f|)\b", match.group(1))} if match else {}
    if not {"r", "c1", "c2"} <= values.keys():
        raise SimError("blocks/lf.sp gives no r, c1 and c2 defaults")
    return values["r"], values["c1"], values["c2"]


def fit_oscillator(lock, at_preset):
    """Quadratic fits of the chosen band's frequency and current against vring, and every band's scale.

    The scales are each band's frequency at the band-search preset over the chosen band's, so the
    model's bands are copies of the chosen one, as linear band capacitors make them.
    """
    points = lock["points"]
    vring = np.array([point["vring"] for point in points])
    freq = np.array([point["f"] for point in points])
    current = np.array([point["ring_a"] for point in points])
    if vring.size < 3:
        raise SimError(f"{vring.size} tuning points in the chosen band; a quadratic needs three")
    f_fit = np.polyfit(vring, freq, 2)[::-1]
    i_fit = np.polyfit(vring, current, 2)[::-1]
    residual = np.max(np.abs(np.polyval(f_fit[::-1], vring) / freq - 1))
    if residual > 0.01:
        raise SimError(f"the quadratic misses a tuning point by {residual * 100:.1f} %")
    scales = [value / at_preset[lock["band"]] for value in at_preset]
    # The model's outp and outn drive nothing in the behavioural loop
    return {"f_fit": f_fit, "i_fit": i_fit, "v_low": float(vring.min()), "scales": scales,
            "duty": 0.5, "edge": 10e-12}


def block_figures(setup, rates, prefix="loop_ring"):
    """Tuning, pump, detector, divider and filter at this corner, as the loop model takes them."""
    corner = setup.corner
    tuning = ring_bench.tune(corner, list(rates), prefix=prefix)
    locks = tuning["locks"]
    pump = blocks.pump(setup, [locks[rate]["vctrl"] for rate in rates])
    detector, reset = blocks.detector_delay(setup)
    divider = blocks.divider_delay(setup)
    r, c1, c2 = filter_values()
    r *= corner.params["rfac"]
    c1 *= corner.params["cfac"]
    c2 *= corner.params["cfac"]
    delay = 0.5 / setup.fref + detector + divider
    print(f"  filter R {r / 1e3:.3f} kOhm, C1 {c1 * 1e12:.2f} pF, C2 {c2 * 1e12:.3f} pF; "
          f"loop delay {delay * 1e9:.3f} ns")
    return {"tuning": tuning, "locks": locks, "pump": pump, "detector": detector, "reset": reset,
            "divider": divider, "filter": (r, c1, c2), "delay": delay, "rates": list(rates)}


def pump_index(pump, vctrl):
    """Index of a control voltage in the pump run, whose points come sorted by voltage."""
    distance = np.abs(np.asarray(pump["vctrl"], dtype=float) - vctrl)
    if distance.size == 0 or distance.min() > 1e-6:
        raise SimError(f"the pump run holds no point at vctrl {vctrl:.4f} V")
    return int(np.argmin(distance))


def rate_model(setup, figures, ratio, rate):
    """The linear loop at one rate, with the regulator's pole measured on the ring in its band."""
    lock = figures["locks"][rate]
    pole = blocks.regulator_pole(setup, lock["band"], lock["vctrl"], f"pole_n{ratio}")
    icp = float(figures["pump"]["icp"][pump_index(figures["pump"], lock["vctrl"])])
    kvco = lock["kvco_per_v"] * rate
    r, c1, c2 = figures["filter"]
    model = pll.Loop(icp=icp, r=r, c1=c1, c2=c2, kvco=kvco, n=ratio, fref=setup.fref,
                     reg_pole=pole, delay=figures["delay"])
    fc, margin = model.crossover()
    bandwidth = model.bandwidth()
    print(f"N = {ratio}: band {lock['band']}, vctrl {lock['vctrl']:.4f} V, Kvco/f {lock['kvco_per_v']:.2f} /V, "
          f"Icp {icp * 1e6:.2f} uA, Icp*R*Kvco/f {icp * r * lock['kvco_per_v']:.3f}, "
          f"fc {fc / 1e6:.2f} MHz, -3 dB {bandwidth / 1e6:.2f} MHz, margin {margin:.1f} deg", flush=True)
    return model, pole, bandwidth, margin


def loop_figures(setup):
    """Block figures at this corner, the linear model for each rate, then the cold starts."""
    corner = setup.corner
    print(f"loop bench at {corner.name}: block runs", flush=True)
    figures = block_figures(setup, RATES.values())
    tuning, locks, pump = figures["tuning"], figures["locks"], figures["pump"]
    detector = figures["detector"]
    cell = blocks.converter_cell(setup)
    step, offset = blocks.modulator_steps(setup)

    # Linear model, one rate at a time
    poles = {}
    for ratio, rate in RATES.items():
        model, poles[ratio], bandwidth, margin = rate_model(setup, figures, ratio, rate)
        print(f"bw_mhz = {bandwidth / 1e6:.4f}")
        print(f"pm_deg = {margin:.3f}")
        print(f"resistor_jitter_ps = "
              f"{model.resistor_jitter(rate, corner.temp + 273.15) * 1e12:.3f}")

    # Cold start of the behavioural loop, one rate at a time, with the in-lock errors at the detector.
    # A part's offset can lie on either side, so each rate runs with fb lagging and with fb leading.
    unlocked = []
    for ratio, rate in RATES.items():
        lock = locks[rate]
        at = pump_index(pump, lock["vctrl"])
        errors = coldstart.lock_errors(corner.name, figures["reset"], float(pump["up"][at]),
                                       float(pump["down"][at]))
        print(f"  cold start N = {ratio}: wide threshold {errors['threshold'] * 1e12:.2f} ps "
              f"({errors['ratio']:g} of the {figures['reset'] * 1e12:.1f} ps reset pulse); static offset "
              f"{abs(errors['offset']) * 1e12:.2f} ps either way (pump DN/UP - 1 "
              f"{errors['measured'] * 100:+.2f} % measured, {coldstart.OFFSET_SIGMAS:g} x {errors['sigma'] * 100:.1f} % rms of the pump's draws); "
              f"per-cycle error {errors['jitter'] * 1e12:.2f} ps rms, seed {coldstart.PHASE_SEED}; "
              f"margin {errors['margin']:.2f} sigma of the per-cycle error", flush=True)
        print(f"wide_margin_sigma = {errors['margin']:.3f}")
        behaviour = {"icp": float(pump["icp"][at]), "v_preset": pump["v_preset"],
                     "r_preset": pump["r_preset"], "reg_pole": poles[ratio], "fnom": rate,
                     "first_fb": 0.0, "delay": detector, "fb_step": COLD_FB_STEP}
        fit = fit_oscillator(lock, tuning["at_preset"])
        for side, name in ((1, "lag"), (-1, "lead")):
            applied = dict(errors, offset=side * abs(errors["offset"]))
            label = (f"N = {ratio}, fb {'lagging' if side > 0 else 'leading'} by "
                     f"{abs(errors['offset']) * 1e12:.2f} ps")
            locked_at = cold_start(setup, fit, behaviour, applied, (cell, step, offset), ratio,
                                   f"cold_n{ratio}_{name}", label, plot=side == 1)
            if locked_at is None:
                unlocked.append(label)
    if unlocked:
        raise SimError(f"the cold start did not lock at {'; '.join(unlocked)}")


def cold_start(setup, fit, behaviour, errors, duty_path, ratio, tag, label, plot=False):
    """One cold start of the behavioural loop; prints its lock time, or returns None if it never held."""
    cell, step, offset = duty_path
    image = coldstart.compile_model(setup.directory, tag,
                                    {"RATE": coldstart.RATE_CODES[ratio], "CELL_PS": cell * 1e12,
                                     "MOD_STEP_PS": step * 1e12, "OFFSET_PS": offset * 1e12,
                                     "WIDE_PS": errors["threshold"] * 1e12,
                                     "PHASE_OFFSET_PS": errors["offset"] * 1e12,
                                     "PHASE_JITTER_PS": errors["jitter"] * 1e12,
                                     "PHASE_SEED": coldstart.PHASE_SEED})
    period = 1 / setup.fref
    # The bridge reads the reference at the breakpoint that ends its rise, so a short rise keeps
    # that reading within 1 ps of the crossing
    reference = f"Vref ref 0 pulse(0 {setup.vdd} 1n 2p 2p {period / 2 - 2e-12:.6g} {period:.6g})"
    deck = (coldstart.netlist(setup, fit, behaviour, image, reference, title=f"cold start {label}")
            + "\n" + coldstart.hold_control(setup.half, coldstart.SAVES, tag,
                                             [setup.osdi[name] for name in ("osc_stepped", "cp", "ldo")],
                                             COLD_LIMIT, "10p", "40p", COLD_HOLD, events=40))
    result = spice.run(deck, tag, setup.directory)
    locked_at = coldstart.lock_time(setup, result, COLD_HOLD)
    print(f"  cold start {label}: {result.report()}")
    if locked_at is None:
        print(f"  cold start {label}: both flags did not hold for {COLD_HOLD * 1e9:.0f} ns "
              f"within {COLD_LIMIT * 1e6:.1f} us")
        return None
    t = result["time"]
    marks = {name: measure.crossings(t, result[name], setup.half, edge)
             for name, edge in (("preset", "fall"), ("flock", "rise"), ("dlock", "rise"))}
    print(f"  cold start {label}: " + ", ".join(
        f"{name} {'falls' if name == 'preset' else 'rises'} at {edges[0] * 1e6:.3f} us"
        for name, edges in marks.items() if edges.size))
    print(f"  cold start {label}: both flags set at {locked_at * 1e6:.3f} us and held for "
          f"{COLD_HOLD * 1e9:.0f} ns")

    # The model's own phase error from frequency lock on, and how late its detector reads it
    since = marks["flock"][-1] if marks["flock"].size else locked_at
    _, phase = measure.phase_errors(t, result["ref"], result["fb"], setup.half, since)
    reading = coldstart.reading_errors(t, result["ref"], result["fb"], setup.half, since)
    print(f"  cold start {label}: from frequency lock, fb lags ref by {np.mean(phase) * 1e12:+.2f} ps on "
          f"average ({np.min(phase) * 1e12:+.2f} to {np.max(phase) * 1e12:+.2f}), so the detector judges "
          f"{(np.mean(phase) + errors['offset']) * 1e12:+.2f} ps plus the per-cycle error; it reads fb "
          f"against ref late by {np.mean(reading) * 1e12:+.2f} ps on average and "
          f"{np.max(np.abs(reading)) * 1e12:.2f} ps at worst, over {reading.size} cycles")
    print(f"lock_us = {locked_at * 1e6:.4f}")
    if plot and os.environ.get("LOOP_PLOT") and setup.corner.name == "ss" and ratio == 12:
        coldstart.plot(setup, result, os.environ["LOOP_PLOT"])
    return locked_at


def first_vring(setup, result):
    """The settling run's mean vring over the last VRING_SPAN before the release, which sets its frequency.

    The first pump pulse comes 20 ps after the release, so a mean over the first fb period
    would hold its kick as well.
    """
    t = result["time"]
    inside = (t >= RELEASE - VRING_SPAN) & (t <= RELEASE)
    if np.count_nonzero(inside) < 3 or t[0] > RELEASE - VRING_SPAN:
        raise measure.MeasureError("the settling run has no vring just before the release")
    return float(np.trapezoid(result["vring"][inside], t[inside]) / (t[inside][-1] - t[inside][0]))


def detector_figures(setup):
    """The detector's delay and reset pulse at the corner, from one run of its own."""
    if getattr(setup, "detector", None) is None:
        setup.detector = blocks.detector_delay(setup)
    return setup.detector


def settling_threshold(setup):
    """The wide threshold that the detector is designed to at this corner."""
    _, reset = detector_figures(setup)
    return response.wide_threshold(reset, WIDE_FRACTION)


def model_step(setup, ring, code, duty_path, vring_start, stop):
    """The behavioural loop from the settling run's start, with the same reference and phase error.

    The model starts at the vring that the settling run had just before the release, so both
    oscillators start with the same frequency error.
    """
    lock = ring["vctrl_lock"]
    pump = blocks.pump(setup, [lock])
    detector, _ = detector_figures(setup)
    pole = blocks.regulator_pole(setup, ring["band"], lock, "pole_lock")
    figures = {"icp": float(pump["icp"][0]), "v_preset": pump["v_preset"], "r_preset": pump["r_preset"],
               "reg_pole": pole, "fnom": setup.fout, "first_fb": RELEASE, "delay": detector,
               "fb_start": RELEASE - RATIO / setup.fout / 4}
    cell, step, offset = duty_path
    parameters = {"RATE": 2, "DUTY": DUTY_CODE, "PRESET_START": 1, "BAND_PRESET": ring["band"],
                  "CODE_PRESET": code, "CELL_PS": cell * 1e12, "MOD_STEP_PS": step * 1e12,
                  "OFFSET_PS": offset * 1e12}
    image = coldstart.compile_model(setup.directory, "model_step", parameters)
    edges = settling_edges(setup, stop) + setup.ref_delay
    reference = response.pwl_clock("Vref", "ref", edges, 1 / setup.fref, setup.vdd)
    loads = "\n".join(f"pre_osdi {setup.osdi[name]}" for name in ("osc", "cp", "ldo"))

    def deck(vctrl, tag, end):
        return (coldstart.netlist(setup, ring, figures, image, reference, start=(vctrl, vctrl), title="model step")
                + f"""
.control
{loads}
save v(ref) v(fb) v(vctrl) v(vring)
tran 1p {end:.6g} 0 {MODEL_STEP} uic
rusage all
write {tag}.raw v(ref) v(fb) v(vctrl) v(vring)
.endc
.end
""")

    # Start vctrl where the model's own vring matches the settling run's before the release,
    # since the behavioural regulator does not settle exactly where its closed form puts it
    vctrl = coldstart.vctrl_for_vring(ring, vring_start)
    for attempt in range(2):
        result = spice.run(deck(vctrl, f"model_start{attempt}", RELEASE), f"model_start{attempt}", setup.directory)
        t = result["time"]
        inside = t >= RELEASE - VRING_SPAN
        landed = float(np.trapezoid(result["vring"][inside], t[inside]) / (t[inside][-1] - t[inside][0]))
        print(f"  model: vctrl {vctrl:.5f} V gives vring {landed:.5f} V before the release, the settling run's "
              f"{vring_start:.5f} V; {result.report()}")
        vctrl += vring_start - landed
    result = spice.run(deck(vctrl, "model_step", stop), "model_step", setup.directory)
    print(f"  model from the settling run's start at vctrl {vctrl:.5f} V: {result.report()}")
    return measure.phase_errors(result["time"], result["ref"], result["fb"], setup.half)


def fit_corner(setup):
    """The fitted ring with its lock, and the duty path's cell delay, step and offset."""
    ring = ring_fit(setup)
    ring["vctrl_model"] = model_lock_vctrl(setup, ring)
    setup.ref_delay = buffer_delay(setup)
    print(f"bench ref buffer delay {setup.ref_delay * 1e12:.1f} ps")
    print(f"converter words with the fitted ring at vring {ring['vring_lock']:.4f} V")
    cell = blocks.converter_cell(setup)
    step, offset = blocks.modulator_steps(setup)
    return ring, (cell, step, offset)


def against_model(setup, ring, code, duty_path, result, steps):
    """The model's response from the settling run's start, and its largest difference in % of the step."""
    end = float(result["time"][-1])
    model = model_step(setup, ring, code, duty_path, first_vring(setup, result), end + 5e-9)
    difference = response.step_difference(steps, model, RELEASE, PHASE_STEP, end - RELEASE)
    print(f"  model against the settling run from the release to {end * 1e9:.1f} ns: largest difference "
          f"{difference:.1f} % of the step")
    return model, difference


def wholeloop(runs):
    corner = spice.Corner()
    setup = Setup(corner)
    print(f"closed-loop runs at {corner.name}")
    ring, duty_path = fit_corner(setup)
    cell, step, offset = duty_path
    flip = flip_code(setup, ring, round(DUTY_CODE - offset / step))
    # The short runs place the flip within a code either way of the closed loop's, so the
    # settling run starts at the flip itself, inside the loop's dither either way
    settle_code = flip
    transistor_code = transistor_preset(flip, cell, step)
    print(f"  the short runs put the dither at codes {flip - 1} and {flip}; the settling run starts at {settle_code}, "
          f"the transistor run at {transistor_code}")

    jobs = {}
    with concurrent.futures.ThreadPoolExecutor(max_workers=2) as pool:
        if "settling" in runs:
            jobs["settling"] = pool.submit(settle, setup, ring, settle_code)
        if "transistor" in runs:
            jobs["transistor"] = pool.submit(transistors, setup, ring, transistor_code)

    # Report each run that worked before failing on one that did not
    figures = {}
    failures = []
    for name, job in jobs.items():
        try:
            result = job.result()
            if name == "settling":
                found, steps = settling_figures(setup, result, ring["vctrl_model"], settling_threshold(setup))
                figures.update(found)
                model, figures["step_diff_pct"] = against_model(setup, ring, settle_code, duty_path, result, steps)
                if os.environ.get("WHOLELOOP_PLOT"):
                    plot_lock(setup, result, os.environ["WHOLELOOP_PLOT"], model)
            else:
                figures.update(transistor_figures(setup, result, cell, transistor_code, ring["vctrl_lock"]))
        except (SimError, measure.MeasureError) as error:
            print(f"{name} run failed: {error}")
            failures.append(name)
    for name, value in figures.items():
        print(f"{name} = {value:.6g}" if isinstance(value, float) else f"{name} = {value}")
    if failures:
        raise SimError(f"the {' and '.join(failures)} run failed")


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("mode", choices=["loop", "wholeloop", "noise", "noisecheck"])
    args = parser.parse_args()
    runs = os.environ.get("WHOLELOOP_RUNS", "settling,transistor").split(",")
    try:
        if args.mode == "loop":
            loop_figures(Setup(spice.Corner()))
        elif args.mode == "wholeloop":
            wholeloop(runs)
        elif args.mode in ("noise", "noisecheck"):
            import noise
            setup = Setup(spice.Corner())
            noise.bench(setup) if args.mode == "noise" else noise.crosscheck(setup)
    except (SimError, measure.MeasureError) as error:
        print(f"error: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
