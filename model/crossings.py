#!/usr/bin/env python3
"""Block benches at the crossings of the corners"""

import argparse
import concurrent.futures
import json
import os
import re
import shutil
import subprocess
import sys
import time
import tomllib
from dataclasses import dataclass
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))
from figures import GarbledLine, head_commit, margin, read_figures  # noqa: E402

ROOT = Path(__file__).resolve().parent.parent
CONFIG = "signoff/telduty.toml"
DOCUMENT = ROOT / "doc" / "crossings.rst"
ANALYSIS_MARK = ".. Analysis below this line is written by hand and kept when the table is regenerated."


@dataclass(frozen=True)
class Crossing:
    name: str
    corner: str
    at: tuple
    about: str

    def conditions(self):
        return self.corner, {key: float(value) for key, value in self.at}

    def arguments(self):
        arguments = ["--corner", self.corner]
        for key, value in self.at:
            arguments += ["--at", f"{key}={value}"]
        return arguments


CROSSINGS = (
    Crossing("slow_cold", "ss", (("temp", "-40"),), "ss devices, 0.665 V, -40 C, R and C +20 %"),
    Crossing("fast_hot_low", "ff", (("vdd", "0.665"), ("temp", "125")),
             "ff devices, 0.665 V, 125 C, R and C -20 %"),
    Crossing("ss_low_rc", "ss", (("rfac", "0.8"), ("cfac", "0.8")), "ss devices, 0.665 V, 125 C, R and C -20 %"),
    Crossing("ff_high_rc", "ff", (("rfac", "1.2"), ("cfac", "1.2")), "ff devices, 0.735 V, -40 C, R and C +20 %"),
)

BENCHES = ("ring", "regulator", "pfd", "chargepump", "divider", "converter", "modulator", "loop")

BENCH_EXIT = re.compile(r"^\S+ (\S+(?: \w+=\S+)*): the command of bench \S+ exited with (-?\d+)", re.M)
FOLDER_KEY = re.compile(r"_([a-z]+)_(-?[0-9.]+(?:e[-+]?[0-9]+)?)")


class CrossingError(RuntimeError):
    """A run or a configuration that the report cannot read."""


# Rows and limits

@dataclass(frozen=True)
class Row:
    name: str
    bench: str
    figure: str
    low: float = None
    high: float = None
    unit: str = ""
    stretch: bool = False
    corners: tuple = ()

    def limit(self):
        if self.low is not None and self.high is not None:
            return f"{self.low:g} to {self.high:g}"
        if self.low is not None:
            return f">= {self.low:g}"
        return f"<= {self.high:g}"

    def holds(self, value):
        if self.low is not None and value < self.low:
            return False
        if self.high is not None and value > self.high:
            return False
        return True

    def worst(self, values):
        """The value furthest past or nearest to a limit."""
        return min(values, key=lambda value: margin(value, self.low, self.high)[0])


def load_rows(paths, benches=BENCHES):
    """Every [[spec]] row of the configuration whose figure one of the benches prints.

    A row held at fixed conditions (at = {...}) repeats another row's figure at
    one crossing, and the crossing sets its own conditions, so it is left out.
    """
    rows = []
    seen = set()
    for path in paths:
        try:
            data = tomllib.loads(Path(path).read_text())
        except (OSError, tomllib.TOMLDecodeError) as error:
            raise CrossingError(f"cannot read {path}: {error}") from None
        for spec in data.get("spec", []):
            try:
                bench, figure = spec["figure"].split(".", 1)
                name = spec["name"]
            except (KeyError, ValueError):
                raise CrossingError(f"{path}: a row without a name or a BENCH.NAME figure") from None
            if bench not in benches or "at" in spec:
                continue
            if name in seen:
                raise CrossingError(f"{path}: row {name} appears twice")
            seen.add(name)
            low, high = spec.get("min"), spec.get("max")
            if low is None and high is None:
                raise CrossingError(f"{path}: row {name} has no limit")
            rows.append(Row(name, bench, figure,
                            None if low is None else float(low),
                            None if high is None else float(high),
                            spec.get("unit", ""), bool(spec.get("stretch", False)),
                            tuple(spec.get("corners", ()))))
    return rows


def config_paths(config=CONFIG):
    path = ROOT / config
    included = tomllib.loads(path.read_text()).get("include")
    paths = [path]
    for name in [included] if isinstance(included, str) else included or []:
        paths.append(ROOT / name)
    return paths


# Bench output

def where_conditions(where):
    """Corner and keys of signoff's 'ss temp=-40.0' form."""
    corner, *pairs = where.split()
    try:
        return corner, {key: float(value) for key, value in (pair.split("=", 1) for pair in pairs)}
    except ValueError:
        raise CrossingError(f"cannot read the conditions '{where}'") from None


def folder_conditions(name):
    """Corner and keys of signoff's run folder name, 'ss_cfac_0.8_rfac_0.8' for example."""
    corner, _, rest = name.partition("_")
    pairs = FOLDER_KEY.findall("_" + rest) if rest else []
    if "".join(f"_{key}_{value}" for key, value in pairs) != ("_" + rest if rest else ""):
        raise CrossingError(f"cannot read the run folder name '{name}'")
    return corner, {key: float(value) for key, value in pairs}


def bench_exit(output, crossing):
    """The bench's exit code that signoff reports for the crossing's own conditions, or None.

    A row held at fixed conditions makes signoff run the bench at those as well,
    and that run's exit is not the crossing's.
    """
    for match in BENCH_EXIT.finditer(output or ""):
        if where_conditions(match.group(1)) == crossing.conditions():
            return int(match.group(2))
    return None


def last_words(log):
    """The bench's last line before its cost line, which names what stopped it."""
    lines = [line.strip() for line in (log or "").splitlines()
             if line.strip() and not line.startswith("bench cpu:")]
    return re.sub(r";? see \S+$", "", lines[-1]) if lines else "no output"


@dataclass
class Verdict:
    row: Row
    values: list
    status: str

    def figure(self):
        if not self.values:
            return "none"
        low, high = min(self.values), max(self.values)
        if low == high:
            return f"{low:g}"
        return f"{self.row.worst(self.values):g} ({low:g} to {high:g})"


def judge(rows, status):
    """Each row's verdict for one run: pass, miss, missing or unread.

    status holds the bench's exit code as signoff reports it (None when it
    reports none) and the bench's log (None when the run left no log). A
    bench that exits non-zero fails.
    """
    verdicts = []
    failures = []
    log = status.get("log")
    if status.get("bench_exit") is not None:
        failures.append(f"the bench exited with {status['bench_exit']}: {last_words(log)}")
    wanted = {row.figure for row in rows}
    figures = {}
    if log is None:
        failures.append("the run left no bench log")
    else:
        try:
            figures = read_figures(log, wanted)
        except GarbledLine as error:
            failures.append(str(error))
            log = None
    for row in rows:
        values = figures.get(row.figure, [])
        if log is None:
            verdicts.append(Verdict(row, [], "unread"))
        elif not values:
            verdicts.append(Verdict(row, [], "missing"))
        elif all(row.holds(value) for value in values):
            verdicts.append(Verdict(row, values, "pass"))
        else:
            verdicts.append(Verdict(row, values, "stretch miss" if row.stretch else "miss"))
    return verdicts, failures


def failed(verdicts, failures):
    return bool(failures) or any(verdict.status in ("miss", "missing", "unread") for verdict in verdicts)


# Runs

def run_folder(out, crossing, bench):
    return Path(out) / crossing.name / bench


def commit():
    # only files that a bench reads mark a run as made from changes
    head, dirty = head_commit(("blocks", "benches", "model", "signoff", "tests/cases"),
                              ("model/crossings.py",))
    return head + ("+changes" if dirty else "")


def bench_log(folder, bench, crossing):
    """The bench's own output at the crossing's conditions, which signoff keeps as command.log."""
    logs = [path for path in sorted((Path(folder) / "sim" / "spec" / bench).glob("*/command.log"))
            if folder_conditions(path.parent.name) == crossing.conditions()]
    if len(logs) != 1:
        return None
    return logs[0].read_text(errors="replace")


def run_one(out, crossing, bench):
    version = commit()
    print(f"  {crossing.name} {bench}: started", flush=True)
    folder = run_folder(out, crossing, bench)
    if folder.exists():
        shutil.rmtree(folder)
    folder.mkdir(parents=True)
    command = ["signoff", "sim", CONFIG, bench, *crossing.arguments(), "--out", str(folder / "sim")]
    start = time.monotonic()
    with open(folder / "sim.log", "w") as output:
        try:
            process = subprocess.Popen(command, cwd=ROOT, stdout=output, stderr=subprocess.STDOUT)
        except FileNotFoundError:
            raise CrossingError("signoff is not installed") from None
        # wait4 counts the children that the run waited for, ngspice included
        _, wait_status, usage = os.wait4(process.pid, 0)
    returncode = os.waitstatus_to_exitcode(wait_status)
    status = {
        "crossing": crossing.name, "bench": bench, "command": " ".join(command),
        "commit": version, "returncode": returncode,
        "cpu_s": round(usage.ru_utime + usage.ru_stime, 1),
        "wall_s": round(time.monotonic() - start, 1),
    }
    (folder / "status.json").write_text(json.dumps(status, indent=1) + "\n")
    return status


def load_status(out, crossing, bench):
    folder = run_folder(out, crossing, bench)
    path = folder / "status.json"
    if not path.is_file():
        return None
    status = json.loads(path.read_text())
    status["log"] = bench_log(folder, bench, crossing)
    output = folder / "sim.log"
    status["bench_exit"] = bench_exit(output.read_text(errors="replace"), crossing) if output.is_file() else None
    return status


def run_missing(out, jobs, crossings, benches):
    todo = [(crossing, bench) for crossing in crossings for bench in benches
            if load_status(out, crossing, bench) is None]
    print(f"{len(todo)} run(s) to make, {jobs} at a time", flush=True)
    with concurrent.futures.ThreadPoolExecutor(max_workers=jobs) as pool:
        futures = {}
        for crossing, bench in todo:
            futures[pool.submit(run_one, out, crossing, bench)] = (crossing, bench)
        for future in concurrent.futures.as_completed(futures):
            crossing, bench = futures[future]
            status = future.result()
            print(f"  {crossing.name} {bench}: exit {status['returncode']}, {status['cpu_s']:.0f} CPU s, "
                  f"commit {status['commit']}",
                  flush=True)


# Document

def table(header, lines):
    """An RST list table."""
    text = [".. list-table::", "   :header-rows: 1", ""]
    for cells in [header] + lines:
        text.append(f"   * - {cells[0]}")
        text += [f"     - {cell}" for cell in cells[1:]]
    return "\n".join(text)


def report(out, rows, command_line, crossings=CROSSINGS, benches=BENCHES, written_at="unknown"):
    """The generated part of the document, and the number of failures in it."""
    commits = set()
    sections = []
    summary = []
    total_cpu = 0.0
    failures_total = 0
    for crossing in crossings:
        lines = []
        runs = []
        misses = []
        for bench in benches:
            status = load_status(out, crossing, bench)
            bench_rows = [row for row in rows if row.bench == bench
                          and (not row.corners or crossing.corner in row.corners)]
            if status is None:
                runs.append([bench, "not run", "", ""])
                lines += [[bench, row.name, f"{row.limit()} {row.unit}".strip(), "none", "not run"]
                          for row in bench_rows]
                misses.append(f"{bench} not run")
                continue
            commits.add(status["commit"])
            total_cpu += status["cpu_s"]
            verdicts, failures = judge(bench_rows, status)
            for verdict in verdicts:
                lines.append([bench, verdict.row.name, f"{verdict.row.limit()} {verdict.row.unit}".strip(),
                              verdict.figure(), verdict.status])
                # a bench that stopped is named once, not by each row it left without a figure
                if verdict.status == "miss" or (verdict.status in ("missing", "unread") and not failures):
                    misses.append(f"{verdict.row.name} {verdict.status}")
            misses += [f"{bench}: {failure}" for failure in failures]
            runs.append([bench, f"exit {status['returncode']}", f"{status['cpu_s']:.0f}", status["commit"]])
        failures_total += len(misses)
        summary.append([crossing.name, crossing.about, "; ".join(misses) or "none",
                        f"{sum(float(run[2]) for run in runs if run[2]):.0f}"])
        title = f"{crossing.name} ({crossing.about})"
        sections.append("\n".join([
            title, "-" * len(title), "",
            f"Run as ``signoff sim {CONFIG} BENCH {' '.join(crossing.arguments())}``.", "",
            table(["Bench", "Row", "Limit", "Figure", "Result"], lines), "",
            table(["Bench", "signoff sim", "CPU, s", "Commit"], runs), ""]))
    head = [
        "..",
        "   Generated by model/crossings.py from the runs in its output folder.",
        f"   Command: {command_line}",
        f"   Written at commit {written_at}",
        f"   Commit of the runs: {', '.join(sorted(commits)) or 'none'}",
        "   Everything above the analysis mark is rewritten on each run.",
        "",
        "Crossings",
        "=========",
        "",
        "Every block bench and the loop bench runs once at each crossing of the corners. The "
        "block benches simulate the schematic, and the loop bench is the model fitted to block "
        "runs at the crossing. A figure is the worst value that the bench printed, with the range "
        "when it printed several. A row passes when every value holds its limit.",
        "",
        table(["Crossing", "Conditions", "Misses and failures", "CPU, s"], summary),
        "",
        f"The runs cost {total_cpu / 60:.1f} CPU minutes in all.",
        "",
    ]
    return "\n".join(head + sections), failures_total


def write_document(generated, path=DOCUMENT):
    """Replace the generated part and keep the hand-written analysis."""
    analysis = ""
    if path.is_file():
        text = path.read_text()
        if ANALYSIS_MARK in text:
            analysis = text[text.index(ANALYSIS_MARK):]
    path.write_text(generated + "\n" + (analysis or ANALYSIS_MARK + "\n"))


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--out", default=str(ROOT / "build" / "crossings"))
    parser.add_argument("--jobs", type=int, default=2)
    parser.add_argument("--only", nargs="*", default=[], help="CROSSING or CROSSING/BENCH to run")
    parser.add_argument("--report-only", action="store_true")
    args = parser.parse_args()

    # Pick the runs
    crossings = CROSSINGS
    benches = BENCHES
    if args.only:
        names = {crossing.name for crossing in CROSSINGS}
        for item in args.only:
            if item.split("/")[0] not in names or ("/" in item and item.split("/")[1] not in BENCHES):
                parser.error(f"unknown crossing or bench: {item}")

    # Make what is missing
    if not args.report_only:
        if args.only:
            for item in args.only:
                crossing = next(c for c in CROSSINGS if c.name == item.split("/")[0])
                selected = [item.split("/")[1]] if "/" in item else list(BENCHES)
                run_missing(args.out, args.jobs, [crossing], selected)
        else:
            run_missing(args.out, args.jobs, crossings, benches)

    # Write the table
    rows = load_rows(config_paths())
    command_line = " ".join(["python3 model/crossings.py"] + sys.argv[1:])
    generated, failures = report(args.out, rows, command_line, crossings, benches, commit())
    write_document(generated)
    print(f"wrote {DOCUMENT.relative_to(ROOT)}: {failures} miss(es) or failure(s)")
    return 1 if failures else 0


if __name__ == "__main__":
    sys.exit(main())
