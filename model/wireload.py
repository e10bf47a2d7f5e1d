#!/usr/bin/env python3
"""Wire-load report"""

import argparse
import csv
import glob
import json
import math
import os
import re
import shutil
import subprocess
import sys
import threading
import time
import tomllib
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))
from figures import GarbledLine, head_commit, margin, read_figures  # noqa: E402,F401

ROOT = Path(__file__).resolve().parent.parent
CONFIG = "signoff/telduty.toml"
CWIRE = 0.3e-15
CWIRE_BASE = 0.15e-15

# The wholeloop bench runs its settling and transistor runs side by side.
BENCH_CORES = {"wholeloop": 2}



# Configuration

def load_config(path):
    """Spec rows, corners and benches of a configuration and the files it includes."""
    path = ROOT / path
    data = tomllib.loads(path.read_text())
    included = data.get("include", [])
    if isinstance(included, str):
        included = [included]
    specs, corners, benches = [], [], []
    for name in included:
        other = load_config(name)
        specs += other["specs"]
        corners += other["corners"]
        benches += other["benches"]
    if "limits" in data:
        raise ValueError(f"{path.name}: a [limits] table is not read by the wire-load report")
    specs += data.get("spec", [])
    corners += [corner["name"] for corner in data.get("corner", [])]
    benches += data.get("bench", [])
    return {"specs": specs, "corners": corners, "benches": benches}


def plan(config):
    """Rows with their bench, figure and corners, the runs they need, and benches with no row."""
    bench_names = [bench["name"] for bench in config["benches"]]
    rows = []
    for spec in config["specs"]:
        bench, _, figure = spec["figure"].partition(".")
        rows.append({
            "name": spec["name"], "bench": bench, "figure": figure,
            "min": spec.get("min"), "max": spec.get("max"),
            "unit": spec.get("unit", ""), "stretch": spec.get("stretch", False),
            "corners": spec.get("corners", config["corners"]),
            "source": source_of(spec.get("about", ""), bench),
            "known": bench in bench_names,
            "at": spec.get("at"),
        })
    runs = []
    for bench in bench_names:
        wanted = {corner for row in rows if row["bench"] == bench and not row["at"]
                  for corner in row["corners"]}
        runs += [(bench, corner) for corner in config["corners"] if corner in wanted]
    used = {bench for bench, _ in runs}
    unused = [bench for bench in bench_names if bench not in used]
    return rows, runs, unused


def source_of(about, bench):
    found = re.search(r"\(([^()]*)\)\s*$", about)
    if found and not found.group(1).startswith("1 ="):
        return found.group(1)
    return "closed-loop run" if bench == "wholeloop" else bench


# Figures and margins

def worst(values, low, high):
    """The printed value with the least margin, its margin and the limit that binds."""
    if not values:
        return None
    scored = [(margin(value, low, high), value) for value in values]
    (least, limit), value = min(scored)
    return {"value": value, "margin": least, "limit": limit, "count": len(values)}


def percent(amount, limit, unit):
    """An amount in % of its limit, where the row has a unit and a limit away from zero."""
    if amount is None or not unit or limit == 0:
        return None
    return 100 * amount / abs(limit)


def error_lines(text):
    """Lines in which a log says that something failed."""
    lines = [line.strip() for line in text.splitlines()]
    return [line for line in lines if line.startswith("error:") or " failed: " in line
            or re.match(r"^[A-Za-z_.]*(Error|Exception): ", line)]


def failure_reason(text):
    """The log's own words on why a run stopped, or else its last line."""
    said = error_lines(text)
    if said:
        return "; ".join(said)
    last = [line.strip() for line in text.splitlines()
            if line.strip() and not line.startswith("bench cpu:")]
    return f"the log ends with '{last[-1]}'" if last else ""


def simulator_words(reason):
    """A reason that points to an ngspice log, with that log's own error added."""
    found = re.search(r"see (\S+\.log)", reason)
    if not found or not Path(found.group(1)).is_file():
        return reason
    text = Path(found.group(1)).read_text(errors="replace")
    said = [line.strip() for line in text.splitlines()
            if "Timestep too small" in line or line.startswith("Error")]
    return reason + "".join(f" ({line})" for line in said[:2])


# Runs

def run_folder(runs_dir, cwire, bench, corner):
    return Path(runs_dir) / f"cwire{cwire * 1e15:g}" / bench / corner


def command_of(bench, corner, cwire, folder):
    return ["signoff", "sim", CONFIG, bench, "--corner", corner,
            "--at", f"cwire={cwire:g}", "--out", str(folder / "out")]


def simulate(bench, corner, cwire, folder):
    """One signoff sim run, its printed output and its CPU time in the run's folder."""
    if folder.exists():
        shutil.rmtree(folder)
    folder.mkdir(parents=True)
    command = command_of(bench, corner, cwire, folder)
    commit = git_commit()
    started = time.time()
    with open(folder / "printed.log", "w") as log:
        try:
            process = subprocess.Popen(command, cwd=ROOT, stdout=log, stderr=subprocess.STDOUT)
        except OSError as error:
            log.write(f"error: {error}\n")
            code, cpu = 127, 0.0
        else:
            # wait4 gives this run's own CPU time while others go side by side
            _, status, usage = os.wait4(process.pid, 0)
            code = os.waitstatus_to_exitcode(status)
            cpu = usage.ru_utime + usage.ru_stime
    result = {"command": command, "exit": code, "cpu_s": round(cpu, 1),
              "wall_s": round(time.time() - started, 1), "commit": commit}
    (folder / "result.json").write_text(json.dumps(result, indent=1) + "\n")
    return result


def run_all(jobs, cores, force):
    """Run (bench, corner, cwire, folder) jobs, at most `cores` busy at once, heaviest first."""
    todo = [job for job in jobs if force or not (job[3] / "result.json").exists()]
    for bench, corner, cwire, folder in jobs:
        if (bench, corner, cwire, folder) not in todo:
            print(f"kept {bench} {corner} at {cwire * 1e15:g} fF from {folder}", flush=True)
    todo.sort(key=lambda job: -BENCH_CORES.get(job[0], 1))
    lock = threading.Condition()
    busy = [0]

    def work(job, need):
        bench, corner, cwire, folder = job
        print(f"start {bench} {corner} at {cwire * 1e15:g} fF", flush=True)
        try:
            result = simulate(bench, corner, cwire, folder)
            print(f"done {bench} {corner} at {cwire * 1e15:g} fF: exit {result['exit']}, "
                  f"{result['cpu_s']:.0f} s CPU", flush=True)
        finally:
            with lock:
                busy[0] -= need
                lock.notify_all()

    # Start the jobs in order, so a heavy one is never held back behind light ones
    threads = []
    for job in todo:
        need = min(BENCH_CORES.get(job[0], 1), cores)
        with lock:
            lock.wait_for(lambda: busy[0] + need <= cores)
            busy[0] += need
        thread = threading.Thread(target=work, args=(job, need))
        thread.start()
        threads.append(thread)
    for thread in threads:
        thread.join()


def run_outcome(folder, bench, names):
    """Figures of a finished run, or why it has none."""
    result_path = folder / "result.json"
    if not result_path.exists():
        return {"missing": "not run"}
    result = json.loads(result_path.read_text())
    # A row held at a crossing's condition adds a run of its own (corner_cwire_..._temp_-40),
    # so only the run at the corner and the wire load alone is read
    logs = [log for log in glob.glob(str(folder / "out" / "spec" / "*" / "*" / "command.log"))
            if re.fullmatch(r"[a-z]+(_cwire_[^_]+)?", Path(log).parent.name)]
    text = Path(logs[0]).read_text() if len(logs) == 1 else ""
    printed = (folder / "printed.log").read_text() if (folder / "printed.log").exists() else ""
    outcome = {"cpu_s": result["cpu_s"], "exit": result["exit"], "commit": result.get("commit")}

    # signoff sim also exits with 1 when a row is missed, so a failed bench is told apart
    # by signoff's own line on the bench's command, at the plain condition alone
    crashed = re.search(rf"^(?:{re.escape(bench)} [a-z]+(?: cwire=\S+)?: )?the command of bench "
                        rf"{re.escape(bench)} exited with (\d+)", printed, re.M)
    if crashed:
        reason = simulator_words(failure_reason(text)) or "no reason given"
        reason = reason.replace(f"{ROOT}/", "")
        outcome["failed"] = f"the command exited with {crashed.group(1)}, {reason}"
        if len(logs) == 1:
            outcome["figures"] = read_figures(text, names)
    elif result["exit"] not in (0, 1):
        outcome["failed"] = f"signoff sim exited with {result['exit']}"
    elif len(logs) != 1:
        outcome["failed"] = f"{len(logs)} command logs found in {folder / 'out'}"
    else:
        outcome["figures"] = read_figures(text, names)
    return outcome


def base_outcome(base, bench, corner, names):
    """Figures of the CI run's own log, checked against its values.csv."""
    log = Path(base) / "logs" / bench / corner / "command.log"
    if not log.exists():
        return None
    text = log.read_text()
    figures = read_figures(text, names)
    outcome = {"figures": figures}
    said = error_lines(text)
    if said or not any(figures.values()):
        outcome["failed"] = "; ".join(said) or "the log holds no figure of its rows"
    return outcome


def read_values(base):
    """values.csv of the CI run as {(row, corner): [values]}."""
    table = {}
    with open(Path(base) / "values.csv", newline="") as handle:
        for record in csv.DictReader(handle):
            try:
                value = float(record["value"])
            except ValueError:
                raise GarbledLine(f"values.csv: {record['row']} at {record['where']} "
                                  f"holds {record['value']!r}") from None
            table.setdefault((record["row"], record["where"]), []).append(value)
    return table


def check_against_table(row, corner, found, table):
    """The log's worst value must be the one that values.csv holds."""
    listed = table.get((row["name"], corner))
    if listed is None:
        return
    expected = worst(listed, row["min"], row["max"])
    if found is None or not math.isclose(found["value"], expected["value"],
                                         rel_tol=1e-3, abs_tol=1e-4):
        got = "nothing" if found is None else found["value"]
        raise ValueError(f"baseline {row['name']} at {corner}: values.csv gives "
                         f"{expected['value']}, the log {got}")


# Report

def compare(rows, base_of, wide_of):
    """One line per row and corner: the figure and margin at each wire load and the move."""
    lines = []
    for row in rows:
        for corner in row["corners"]:
            line = {"row": row, "corner": corner}
            if not row["known"]:
                line["note"] = f"not run, as there is no bench named {row['bench']}"
                lines.append(line)
                continue
            # A row held at a condition of its own (a crossing) would read the corner's plain run
            if row.get("at"):
                held = ", ".join(f"{key} = {value}" for key, value in row["at"].items())
                line["note"] = f"not run, as the row is held at {held}, a crossing case"
                lines.append(line)
                continue
            for key, outcome in (("base", base_of(row["bench"], corner)),
                                 ("wide", wide_of(row["bench"], corner))):
                if outcome is None:
                    line[key] = {"missing": "not run"}
                elif "missing" in outcome:
                    line[key] = {"missing": outcome["missing"]}
                elif "figures" not in outcome:
                    line[key] = {"missing": "run failed"}
                else:
                    # A bench that stops on a check of its own still prints its figures
                    found = worst(outcome["figures"][row["figure"]], row["min"], row["max"])
                    if found is None:
                        found = {"missing": "run failed" if "failed" in outcome
                                 else f"{row['bench']}.{row['figure']} not printed"}
                    elif "failed" in outcome:
                        found["bench_failed"] = True
                    line[key] = found
            if "margin" in line["base"] and "margin" in line["wide"]:
                moved = line["wide"]["margin"] - line["base"]["margin"]
                line["moved"] = moved
                line["moved_pct"] = percent(moved, line["wide"]["limit"], row["unit"])
            lines.append(line)
    return lines


def number(value):
    if value is None:
        return ""
    return f"{value:.4g}"


def limit_text(row):
    unit = f" {row['unit']}" if row["unit"] else ""
    if row["min"] is not None and row["max"] is not None:
        return f"{row['min']:g} to {row['max']:g}{unit}"
    if row["min"] is not None:
        return f"at least {row['min']:g}{unit}"
    return f"at most {row['max']:g}{unit}"


def cell(found):
    if "missing" in found:
        return [found["missing"], ""]
    extra = f" (worst of {found['count']})" if found["count"] > 1 else ""
    if found.get("bench_failed"):
        extra += " (bench failed)"
    return [number(found["value"]) + extra, number(found["margin"])]


def write_report(path, lines, runs, unused, context):
    own_base = sorted({f"{bench} at {corner}" for bench, corner in context["own_base"]})
    text = [
        f".. Generated by model/wireload.py with `{context['command']}`",
        f".. at commit {context['commit']}, against the CI run of commit {context['base_commit']}.",
        ".. Do not edit this file. The analysis is in doc/wireload_notes.rst.",
        "",
        "Wire-load report",
        "================",
        "",
        "No analog block of telduty is drawn on ASAP7, so the estimated wire load stands in for",
        "layout. Every local net carries ``{cwire}``, 0.15 fF at every corner. This report doubles it",
        "to 0.3 fF and runs again every bench that a specification row uses, at each corner that",
        "the row names, and shows how far each margin moves. The figures come from transistor",
        "simulation of the schematics (or from the model where the Source column says so).",
        "",
        f"The 0.15 fF figures are those of the CI run of commit {context['base_commit']}, read from",
        "each bench's own log and checked against that run's values.csv. The 0.3 fF figures were",
        f"made by ``{context['command']}`` at commit {context['commit']}. {context['run_commits']}",
    ]
    if own_base:
        text += ["Where the CI run had no log of a bench, it was run at 0.15 fF here as well",
                 f"({', '.join(own_base)}), and its rows are marked with an asterisk."]
    text += [
        "",
        "Margins",
        "-------",
        "",
        "A margin is the distance of the worst printed value inside its limit, in the row's unit,",
        "and is negative where the row is missed. Where a bench prints several values of a figure",
        "(one for each rate or each mismatch draw), the value with the least margin is shown.",
        "The move is the margin at 0.3 fF less the margin at 0.15 fF, so a negative move is a",
        "loss. It is also given in % of the limit where the row has a unit and a limit other",
        "than zero. Stretch rows gate nothing and are marked as such. A figure marked",
        "\"bench failed\" was printed by a bench that then exited with an error, for example on",
        "a check of its own, and a row marked \"run failed\" has no figure because its bench",
        "stopped first. The reasons are listed under the runs below.",
        "",
        ".. list-table::",
        "   :header-rows: 1",
        "",
        "   * - Row",
        "     - Corner",
        "     - Limit",
        "     - Source",
        "     - 0.15 fF",
        "     - Margin",
        "     - 0.3 fF",
        "     - Margin",
        "     - Move",
        "     - Move (% of limit)",
    ]
    for line in lines:
        row = line["row"]
        name = row["name"] + (" (stretch)" if row["stretch"] else "")
        if (row["bench"], line["corner"]) in context["own_base"]:
            name += " *"
        cells = [name, line["corner"], limit_text(row), row["source"]]
        if "note" in line:
            cells += [line["note"], "", "", "", "", ""]
        else:
            cells += cell(line["base"]) + cell(line["wide"])
            cells += [number(line.get("moved")), number(line.get("moved_pct"))]
        text.append("   * - " + cells[0])
        text += [("     - " + entry).rstrip() for entry in cells[1:]]
    negative = [line for line in lines if line.get("wide", {}).get("margin", 0) < 0]
    text += ["", "Rows below their limit at 0.3 fF", "--------------------------------", ""]
    if negative:
        text += [
            ".. list-table::",
            "   :header-rows: 1",
            "",
            "   * - Row",
            "     - Corner",
            "     - Margin at 0.15 fF",
            "     - Margin at 0.3 fF",
            "     - Gates",
        ]
        for line in negative:
            text += [f"   * - {line['row']['name']}", f"     - {line['corner']}",
                     f"     - {number(line['base'].get('margin'))}".rstrip(),
                     f"     - {number(line['wide']['margin'])}",
                     "     - " + ("no (stretch)" if line["row"]["stretch"] else "yes")]
    else:
        text.append("Every row with a figure at 0.3 fF is within its limit.")
    text += [
        "",
        "Runs at 0.3 fF",
        "--------------",
        "",
        "Each run is ``signoff sim signoff/telduty.toml BENCH --corner CORNER --at cwire=3e-16``.",
        "CPU time is that of the run and every process it started.",
        "",
        ".. list-table::",
        "   :header-rows: 1",
        "",
        "   * - Bench",
        "     - Corner",
        "     - Outcome",
        "     - CPU (s)",
    ]
    total = 0.0
    for bench, corner, outcome in runs:
        total += outcome.get("cpu_s", 0.0)
        said = outcome.get("missing") or ("failed: " + outcome["failed"] if "failed" in outcome
                                          else "finished")
        text += [f"   * - {bench}", f"     - {corner}", f"     - {said}",
                 f"     - {outcome['cpu_s']:.0f}" if "cpu_s" in outcome else "     -"]
    by_bench = {}
    for bench, _, outcome in runs:
        by_bench[bench] = by_bench.get(bench, 0.0) + outcome.get("cpu_s", 0.0)
    text += ["", f"The runs at 0.3 fF took {total / 60:.1f} core-minutes in all ("
             + ", ".join(f"{bench} {cpu / 60:.1f}" for bench, cpu in by_bench.items()) + ")."]
    if context["base_failed"]:
        text += ["", f"These runs of the CI run at 0.15 fF (commit {context['base_commit']}) failed:", ""]
        text += [f"- {bench} at {corner}: {reason}" for bench, corner, reason in context["base_failed"]]
    if context["own_base_cpu"]:
        text.append(f"The runs at 0.15 fF made here took {context['own_base_cpu'] / 60:.1f} "
                    "core-minutes.")
    if unused:
        text += ["", "Not run, as no row uses them: " + ", ".join(unused) + "."]
    text += ["", ".. include:: wireload_notes.rst", ""]
    Path(path).write_text("\n".join(text))


def git_commit(report="doc/wireload.rst"):
    """HEAD, and whether files other than the report itself differ from it."""
    head, dirty = head_commit(leave_out=(report,))
    return head + (" with uncommitted changes" if dirty else "")


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--base", required=True, help="folder of the CI run at 0.15 fF")
    parser.add_argument("--base-commit", required=True, help="commit of that CI run")
    parser.add_argument("--runs", default="build/wireload", help="folder of the runs")
    parser.add_argument("--cores", type=int, default=3)
    parser.add_argument("--force", action="store_true", help="run again what is kept")
    parser.add_argument("--no-run", action="store_true", help="report only what is kept")
    parser.add_argument("--report", default="doc/wireload.rst")
    args = parser.parse_args()

    # Read the rows and the CI run
    config = load_config(CONFIG)
    rows, runs, unused = plan(config)
    names_of = {}
    for row in rows:
        names_of.setdefault(row["bench"], set()).add(row["figure"])
    table = read_values(Path(args.base))
    base_runs = {(bench, corner): base_outcome(args.base, bench, corner, names_of[bench])
                 for bench, corner in runs}
    print(f"{len(rows)} rows, {len(runs)} runs at 0.3 fF; not run, as no row uses them: "
          f"{', '.join(unused) or 'none'}", flush=True)

    # Run what is missing, with a run at 0.15 fF where the CI run has no log
    runs_dir = ROOT / args.runs
    own_base = [(bench, corner) for bench, corner in runs if base_runs[(bench, corner)] is None]
    jobs = [(bench, corner, CWIRE, run_folder(runs_dir, CWIRE, bench, corner))
            for bench, corner in runs]
    jobs += [(bench, corner, CWIRE_BASE, run_folder(runs_dir, CWIRE_BASE, bench, corner))
             for bench, corner in own_base]
    if not args.no_run:
        run_all(jobs, args.cores, args.force)

    # Gather the outcomes
    wide_runs = {(bench, corner): run_outcome(run_folder(runs_dir, CWIRE, bench, corner),
                                              bench, names_of[bench]) for bench, corner in runs}
    own_base_cpu = 0.0
    for bench, corner in own_base:
        outcome = run_outcome(run_folder(runs_dir, CWIRE_BASE, bench, corner), bench,
                              names_of[bench])
        own_base_cpu += outcome.get("cpu_s", 0.0)
        base_runs[(bench, corner)] = outcome

    # Check the CI run's logs against its table
    for row in rows:
        for corner in row["corners"]:
            outcome = base_runs.get((row["bench"], corner))
            if row["known"] and outcome and "figures" in outcome \
                    and (row["bench"], corner) not in own_base:
                found = worst(outcome["figures"][row["figure"]], row["min"], row["max"])
                check_against_table(row, corner, found, table)

    lines = compare(rows, lambda b, c: base_runs.get((b, c)),
                    lambda b, c: wide_runs.get((b, c)))
    command = f"make wireload BASE={args.base} BASE_COMMIT={args.base_commit}"
    recorded = sorted({outcome["commit"] for outcome in wide_runs.values() if outcome.get("commit")})
    unrecorded = sum(1 for outcome in wide_runs.values()
                     if "exit" in outcome and not outcome.get("commit"))
    run_commits = f"The runs were made at commit {', '.join(recorded)}." if recorded else ""
    if unrecorded:
        run_commits = (run_commits + f" {unrecorded} of the runs carry no record of the commit "
                       "they were made at.").strip()
    context = {"run_commits": run_commits, "commit": git_commit(args.report),
               "base_commit": args.base_commit, "command": command,
               "own_base": set(own_base), "own_base_cpu": own_base_cpu,
               "base_failed": [(bench, corner, base_runs[(bench, corner)]["failed"])
                               for bench, corner in runs
                               if base_runs.get((bench, corner)) and "failed" in base_runs[(bench, corner)]]}
    write_report(ROOT / args.report, lines,
                 [(bench, corner, wide_runs[(bench, corner)]) for bench, corner in runs],
                 unused, context)

    # Summarise
    lost = [line for line in lines if "moved" in line]
    lost.sort(key=lambda line: line["moved_pct"] if line["moved_pct"] is not None else 0)
    for line in lost[:8]:
        print(f"  {line['row']['name']} {line['corner']}: margin moves {number(line['moved'])} "
              f"{line['row']['unit']}", flush=True)
    negative = [line for line in lines if line.get("wide", {}).get("margin", 0) < 0]
    for line in negative:
        before = line["base"].get("margin")
        print(f"  negative at 0.3 fF: {line['row']['name']} {line['corner']} "
              f"{number(line['wide']['margin'])} (at 0.15 fF {number(before) or 'none'})"
              + (", stretch" if line["row"]["stretch"] else ""), flush=True)
    missing = [line for line in lines if "missing" in line.get("wide", {})]
    print(f"wrote {args.report}: {len(lines)} lines, {len(negative)} negative at 0.3 fF, "
          f"{len(missing)} without a figure at 0.3 fF", flush=True)


if __name__ == "__main__":
    sys.exit(main())
