#!/usr/bin/env python3
"""Logic testbench in Icarus"""

import argparse
import re
import subprocess
import sys
import tempfile
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))
from model import cost  # noqa: E402,F401

BENCH = ["benches/logic_tb.sv", "benches/logic_plant.sv", "benches/logic_model.sv"]
RTL = ["telduty_cosim.sv", "telduty_logic.sv", "regs.sv", "seq.sv", "band_search.sv", "fb_count.sv",
       "lock_det.sv", "pwcl.sv", "clock_div.sv", "reset_sync.sv"]

# Two images of one testbench: the logic top with the silicon reset values, and the
# co-simulation top started from presets as the closed-loop runs start it (band 9 is the
# plant's band at N = 12, and code 44 one above the plant's flip)
RUNS = {
    "logic": {"parameters": {}, "checks": 71,
              "figures": ["failures", "calfail_raised", "unknown_outputs", "lock_ns_max"]},
    "cosim": {"parameters": {"COSIM": 1, "PRESET_START": 1, "BAND_PRESET": 9, "CODE_PRESET": 44},
              "checks": 13, "figures": ["failures", "unknown_outputs"]},
}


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
    """One set of figures from both runs: counts add up, the rest comes from the logic run."""
    total = {
        "failures": sum(r["failures"] for r in results.values()),
        "unknown_outputs": sum(r["unknown_outputs"] for r in results.values()),
        "calfail_raised": results["logic"]["calfail_raised"],
        "lock_ns_max": results["logic"]["lock_ns_max"],
        "checks": sum(r["checks"] for r in results.values()),
    }
    return total


def run(name, setup, rtl, work):
    image = Path(work) / f"{name}.vvp"
    sources = [str(ROOT / s) for s in BENCH] + [str(Path(rtl) / s) for s in RTL]
    options = [f"-Plogic_tb.{key}={value}" for key, value in setup["parameters"].items()]
    print(f"compiling the {name} run")
    build = subprocess.run(["iverilog", "-g2012", "-s", "logic_tb", "-o", str(image)] + options + sources,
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
    except (BenchError, FileNotFoundError) as error:
        print(f"error: {error}", file=sys.stderr)
        return 1
    for name, value in combine(results).items():
        print(f"{name} = {value:g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
