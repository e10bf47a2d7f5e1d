#!/usr/bin/env python3
"""Logic testbench in Icarus"""

import argparse
import json
import re
import subprocess
import sys
import tempfile
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))
from model import cost  # noqa: E402,F401

BENCH = ["benches/logic_tb.sv", "benches/logic_plant.sv", "benches/logic_model.sv"]
GATE_BENCH = ["benches/logic_gates_tb.sv", "benches/logic_plant.sv", "benches/logic_cells.sv"]
RTL = ["telduty_cosim.sv", "telduty_logic.sv", "regs.sv", "seq.sv", "band_search.sv", "fb_count.sv",
       "lock_det.sv", "pwcl.sv", "clock_div.sv", "reset_sync.sv"]
SYNTHESIS = [name for name in RTL if name != "telduty_cosim.sv"]

# Detector by corner: the wide thresholds with fb late and early and the reset pulse (ps), as the
# detector bench measured them on the detector whose threshold is a fixed fraction of the reset
# pulse (wide_lag_ps, wide_lead_ps, reset_pulse_ps, commit a4187ac), and the pump's UP and DN
# mismatch (1 sigma) of the lock-test budget. The testbench applies twice the mismatch times
# the pulse as the static offset, toward the smaller threshold.
DETECTOR = {"FF": (15.80, 15.80, 0.097, 26.44), "TT": (20.87, 19.60, 0.084, 34.06),
            "SS": (28.46, 26.77, 0.070, 46.56)}
DETECTOR_PARAMETERS = {}
for corner, (lag, lead, mismatch, pulse) in DETECTOR.items():
    DETECTOR_PARAMETERS.update({f"LAG_{corner}": lag, f"LEAD_{corner}": lead, f"MISMATCH_{corner}": mismatch,
                                f"PULSE_{corner}": pulse})

# Output ports of telduty_logic and what may drive each: a flop, except the pump code, which is
# a constant (bit 1 first), the divider's reset, which is the reset pin, and the bus read data,
# whose unused bits are constant 0
OUTPUTS = ["reg_rdata", "clk75", "clr", "sel", "code", "band", "icp", "div_sel", "cp_preset", "ldo_en",
           "div_rst_n", "flock", "dlock", "cal_fail", "ready"]
CONSTANTS = {"icp": "01"}
PINS = {"div_rst_n": "rst_n"}
BUS = {"reg_rdata"}
FLOP = re.compile(r"^\$_(DFF|DFFE|SDFF|SDFFE|SDFFCE|DFFSR|DFFSRE|ALDFF|ALDFFE)_")

# Two images of one testbench: the logic top with the silicon reset values, and the
# co-simulation top started from presets as the closed-loop runs start it (band 9 is the
# plant's band at N = 12, and code 44 one above the plant's flip)
RUNS = {
    "logic": {"parameters": {}, "checks": 95,
              "figures": ["failures", "calfail_raised", "unknown_outputs", "lock_ns_max",
                          "duty_lock_updates", "duty_lock_ns"]},
    "cosim": {"parameters": {"COSIM": 1, "PRESET_START": 1, "BAND_PRESET": 9, "CODE_PRESET": 44},
              "checks": 13, "figures": ["failures", "unknown_outputs"]},
}


GATE_CHECKS = 5


class BenchError(RuntimeError):
    """A run that did not build, finish or report in full."""


def parse(text, figures, checks):
    """Figures of one run; every figure and every check must be there."""
    values = {name: float(value) for name, value in
              re.findall(r"^(\w+) = (-?\d+(?:\.\d+)?)$", text, re.MULTILINE)}
    missing = [name for name in figures + ["checks"] if name not in values]
    if missing:
        raise BenchError(f"the testbench did not report {', '.join(missing)}")
    reported = len(re.findall(r"^(PASS|FAIL) ", text, re.MULTILINE))
    if reported != values["checks"] or reported != checks:
        raise BenchError(f"{reported} checks reported, {values['checks']:.0f} counted, {checks} expected")
    return values


def combine(results):
    """One set of figures from all runs: counts add up, the rest comes from the logic run."""
    total = {
        "failures": sum(r["failures"] for r in results.values()),
        "unknown_outputs": sum(r.get("unknown_outputs", 0) for r in results.values()),
        "calfail_raised": results["logic"]["calfail_raised"],
        "lock_ns_max": results["logic"]["lock_ns_max"],
        "duty_lock_updates": results["logic"]["duty_lock_updates"],
        "duty_lock_ns": results["logic"]["duty_lock_ns"],
        "checks": sum(r["checks"] for r in results.values()),
    }
    return total


def drivers(netlist):
    """What drives each bit of each output port of the synthesised logic, by port."""
    module = netlist["modules"].get("telduty_logic")
    if module is None:
        raise BenchError("the synthesised netlist has no telduty_logic")
    sources = {}
    for cell in module["cells"].values():
        for port, direction in cell["port_directions"].items():
            if direction == "output":
                for bit in cell["connections"][port]:
                    sources[bit] = cell["type"]
    inputs = {bit: name for name, port in module["ports"].items() if port["direction"] == "input"
              for bit in port["bits"]}
    found = {}
    for name, port in module["ports"].items():
        if port["direction"] != "output":
            continue
        found[name] = []
        for bit in port["bits"]:
            if bit in ("0", "1"):
                found[name].append(bit)
            elif bit in inputs:
                found[name].append("pin " + inputs[bit])
            else:
                found[name].append(sources.get(bit, "nothing"))
    return found


def structure(found):
    """Checks that every output comes straight from a flop, a constant or the reset pin."""
    lines = []
    missing = sorted(set(OUTPUTS) ^ set(found))
    lines.append(("FAIL" if missing else "PASS") + " the synthesised logic has the expected output ports"
                 + (f" (differ: {', '.join(missing)})" if missing else ""))
    for name in OUTPUTS:
        bits = found.get(name, [])
        if name in CONSTANTS:
            ok = "".join(reversed(bits)) == CONSTANTS[name]
            what = f"the constant {CONSTANTS[name]}"
        elif name in PINS:
            ok = bool(bits) and all(bit == "pin " + PINS[name] for bit in bits)
            what = f"the {PINS[name]} pin with no logic"
        elif name in BUS:
            ok = bool(bits) and all(FLOP.match(bit) or bit == "0" for bit in bits)
            what = "a flop or 0"
        else:
            ok = bool(bits) and all(FLOP.match(bit) for bit in bits)
            what = "a flop"
        lines.append(f"{'PASS' if ok else 'FAIL'} {name} is driven by {what} ({', '.join(bits) or 'no bits'})")
    return lines


def gates(rtl, work):
    """Synthesise the logic with Yosys, check each output's driver, and run the gate netlist."""
    folder = Path(work)
    sources = " ".join(str(Path(rtl) / s) for s in SYNTHESIS)
    print("synthesising the logic with yosys")
    build = subprocess.run(["yosys", "-q", "-p", f"read_slang {sources} --top telduty_logic; "
                            "synth -flatten -top telduty_logic; "
                            f"write_json {folder / 'gates.json'}; write_verilog -noexpr -noattr {folder / 'gates.v'}"],
                           stdout=subprocess.PIPE, stderr=subprocess.STDOUT, text=True)
    if build.returncode != 0:
        raise BenchError(f"yosys failed:\n{build.stdout}")
    try:
        netlist = json.loads((folder / "gates.json").read_text())
    except (OSError, ValueError) as error:
        raise BenchError(f"the synthesised netlist does not read: {error}") from None
    lines = structure(drivers(netlist))
    print("\n".join(lines))

    image = folder / "gates.vvp"
    print("compiling the gate-level run")
    compiled = subprocess.run(["iverilog", "-g2012", "-I", str(ROOT / "benches"), "-s", "logic_gates_tb",
                               "-o", str(image)] + [str(ROOT / s) for s in GATE_BENCH] + [str(folder / "gates.v")],
                              stdout=subprocess.PIPE, stderr=subprocess.STDOUT, text=True)
    if compiled.returncode != 0:
        raise BenchError(f"iverilog failed on the gate-level run:\n{compiled.stdout}")
    print("running the gate-level run")
    sim = subprocess.run(["vvp", "-n", str(image)], cwd=work, stdout=subprocess.PIPE, stderr=subprocess.STDOUT,
                         text=True)
    print(sim.stdout)
    if sim.returncode != 0:
        raise BenchError(f"vvp exited with {sim.returncode} on the gate-level run")
    values = {name: float(value) for name, value in
              re.findall(r"^(gate_checks|gate_failures) = (\d+)$", sim.stdout, re.MULTILINE)}
    reported = len(re.findall(r"^(PASS|FAIL) ", sim.stdout, re.MULTILINE))
    if len(values) != 2 or reported != values["gate_checks"] or reported != GATE_CHECKS:
        raise BenchError(f"the gate-level run reported {reported} checks, {GATE_CHECKS} expected")
    structural = sum(line.startswith("FAIL") for line in lines)
    return {"failures": values["gate_failures"] + structural, "checks": values["gate_checks"] + len(lines)}


def run(name, setup, rtl, work):
    image = Path(work) / f"{name}.vvp"
    sources = [str(ROOT / s) for s in BENCH] + [str(Path(rtl) / s) for s in RTL]
    parameters = {**DETECTOR_PARAMETERS, **setup["parameters"]}
    options = [f"-Plogic_tb.{key}={value}" for key, value in parameters.items()]
    print(f"compiling the {name} run")
    build = subprocess.run(["iverilog", "-g2012", "-I", str(ROOT / "benches"), "-s", "logic_tb", "-o", str(image)]
                           + options + sources,
                           stdout=subprocess.PIPE, stderr=subprocess.STDOUT, text=True)
    if build.returncode != 0:
        raise BenchError(f"iverilog failed on the {name} run:\n{build.stdout}")
    print(f"running the {name} run")
    sim = subprocess.run(["vvp", "-n", str(image)], cwd=work,
                         stdout=subprocess.PIPE, stderr=subprocess.STDOUT, text=True)
    print(sim.stdout)
    if sim.returncode != 0:
        raise BenchError(f"vvp exited with {sim.returncode} on the {name} run")
    return parse(sim.stdout, setup["figures"], setup["checks"])


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--rtl", default=str(ROOT / "rtl"), help="folder of the RTL sources")
    args = parser.parse_args()
    try:
        with tempfile.TemporaryDirectory() as work:
            results = {name: run(name, setup, args.rtl, work) for name, setup in RUNS.items()}
            results["gates"] = gates(args.rtl, work)
    except (BenchError, FileNotFoundError) as error:
        print(f"error: {error}", file=sys.stderr)
        return 1
    for name, value in combine(results).items():
        print(f"{name} = {value:g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
