#!/usr/bin/env python3
"""Logic testbench in Icarus"""

import re
import subprocess
import sys
import tempfile
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
SOURCES = ["benches/logic_tb.sv", "rtl/telduty_logic.sv", "rtl/pwcl.sv", "rtl/lock_det.sv",
           "rtl/clock_div.sv"]
FIGURES = ["failures", "calfail_raised", "unknown_outputs"]


def main():
    with tempfile.TemporaryDirectory() as work:
        image = Path(work) / "logic_tb.vvp"
        print("compiling the logic and its testbench")
        build = subprocess.run(["iverilog", "-g2012", "-o", str(image)] + [str(ROOT / s) for s in SOURCES],
                               stdout=subprocess.PIPE, stderr=subprocess.STDOUT, text=True)
        if build.returncode != 0:
            print(build.stdout)
            return 1
        print("running the testbench")
        run = subprocess.run(["vvp", "-n", str(image)], cwd=work,
                             stdout=subprocess.PIPE, stderr=subprocess.STDOUT, text=True)
    print(run.stdout)
    if run.returncode != 0:
        print(f"vvp exited with {run.returncode}")
        return 1

    # Every figure must be there, and every check must have reported
    values = dict(re.findall(r"^(\w+) = (-?\d+)$", run.stdout, re.MULTILINE))
    missing = [name for name in FIGURES + ["checks"] if name not in values]
    if missing:
        print(f"the testbench did not report {', '.join(missing)}")
        return 1
    reported = len(re.findall(r"^(PASS|FAIL) ", run.stdout, re.MULTILINE))
    if reported != int(values["checks"]):
        print(f"{reported} checks reported of {values['checks']}")
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
