"""Model step against a saved settling run"""

import argparse
import os
import re
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))
import loop  # noqa: E402
import spice  # noqa: E402


def corner_environment(run, netlist, directory):
    """The variables signoff sets for a command bench, read back from a wholeloop run's header."""
    header = (run / "header.spice").read_text()
    params = dict(re.findall(r"(?m)^\.param\s+(\w+)\s*=\s*(\S+)", header))
    temp = re.search(r"(?m)^\.temp\s+(\S+)", header)
    process = re.search(r"7nm_(\w+)\.pm", header)
    if not (temp and process and "vdd" in params):
        raise spice.SimError(f"{run / 'header.spice'} lacks the model, temperature or supply")
    directory.mkdir(parents=True, exist_ok=True)
    (directory / "header.spice").write_text(header)
    (directory / ".spiceinit").write_text(spice.spiceinit(directory / "header.spice"))
    environment = {"SIGNOFF_CORNER": run.name, "SIGNOFF_PROCESS": process.group(1).lower(),
                   "SIGNOFF_VDD": params["vdd"], "SIGNOFF_TEMP": temp.group(1),
                   "SIGNOFF_HEADER": str(directory / "header.spice"), "SIGNOFF_NETLIST": str(netlist),
                   "SIGNOFF_DIR": str(directory)}
    for key in ("rfac", "cfac", "cwire", "sigvt", "cload", "fref"):
        environment[f"SIGNOFF_{key.upper()}"] = params[key]
    return environment


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("run", type=Path, help="a wholeloop corner folder holding settling.raw")
    parser.add_argument("netlist", type=Path, help="the netlist signoff gave that run")
    parser.add_argument("code", type=int, help="the settling run's starting code")
    parser.add_argument("directory", type=Path, help="a new folder for the model's runs")
    args = parser.parse_args()

    # Fit the ring and the duty path again at the run's corner
    os.environ.update(corner_environment(args.run.resolve(), args.netlist.resolve(), args.directory.resolve()))
    setup = loop.Setup(spice.Corner())
    ring, duty_path = loop.fit_corner(setup)

    # Compare the model with the saved response
    result = spice.Result("settling", "", spice.read_raw(args.run / "settling.raw"), 0.0, 0, 0)
    _, steps = loop.settling_figures(setup, result, ring["vctrl_model"], loop.settling_threshold(setup))
    _, difference = loop.against_model(setup, ring, args.code, duty_path, result, steps)
    print(f"step_diff_pct = {difference:.2f}")


if __name__ == "__main__":
    sys.exit(main())
