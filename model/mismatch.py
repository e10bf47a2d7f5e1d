"""Converter mismatch sweep summary"""

import argparse
import re
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "benches"))
import converter  # noqa: E402

LIMIT_PS = 10.0

DRAW = re.compile(r"draw (pwc-\d+)")
BALANCE = re.compile(r"balance at \S+ ps high, ([+-]\d+\.\d+) ps from half the period, after \d+ runs")
FIGURE = re.compile(r"balance_err_ps = (\d+\.\d+)")
FAILED = re.compile(r"draw (pwc-\d+) failed: (.*)")


class SweepError(RuntimeError):
    """A sweep whose logs or figures cannot be summarised."""


def draw_range(setting):
    """Draw names of a range such as 1-200, by the bench's own naming."""
    try:
        if "-" not in setting:
            raise converter.BenchError("a count in place of a range")
        return converter.draw_names(setting)
    except converter.BenchError:
        raise SweepError(f"'{setting}' is not a range of draw numbers such as 1-200") from None


def read_log(text, draws, failures):
    """Add each draw of one bench log to draws (signed error in ps) or to failures (reason)."""
    current, offset, finished = None, None, True

    def fail(name, reason):
        draws.pop(name, None)
        failures.setdefault(name, reason)

    for number, raw in enumerate(text.splitlines(), 1):
        line = raw.strip()

        # start of a draw
        match = DRAW.fullmatch(line)
        if match:
            if not finished:
                fail(current, "its log ends before its balance figure")
            current, offset, finished = match.group(1), None, False
            if current in draws or current in failures:
                fail(current, f"it appears twice in the logs (line {number})")
                finished = True
            continue

        # a draw that the bench gave up
        match = FAILED.fullmatch(line)
        if match:
            fail(match.group(1), match.group(2))
            finished = True
            continue

        if not line.startswith("balance"):
            continue
        if current is None:
            raise SweepError(f"line {number} '{line}' belongs to no draw")
        if finished:
            continue

        # signed offset, then the figure that CI judges
        if line.startswith("balance at"):
            match = BALANCE.fullmatch(line)
            if match:
                offset = float(match.group(1))
            else:
                fail(current, f"line {number} '{line}' cannot be read")
                finished = True
        else:
            match = FIGURE.fullmatch(line)
            if not match or offset is None:
                fail(current, f"line {number} '{line}' cannot be read")
            elif abs(abs(offset) - float(match.group(1))) > 0.0015:
                fail(current, f"line {number} gives {match.group(1)} ps against an offset of {offset:+.3f} ps")
            else:
                draws[current] = offset
            finished = True

    if not finished:
        fail(current, "its log ends before its balance figure")


def summarise(draws, failures, expected, limit=LIMIT_PS):
    """Distribution of the signed balance errors, with every miss and failure."""
    failures = dict(failures)
    outside = sorted((set(draws) | set(failures)) - set(expected))
    if outside:
        raise SweepError(f"draws {', '.join(outside)} are outside the sweep")
    for name in expected:
        if name not in draws and name not in failures:
            failures[name] = "no record in the logs"

    names = [name for name in expected if name in draws]
    values = np.array([draws[name] for name in names])
    worst = names[int(np.argmax(np.abs(values)))] if names else None
    return {
        "draws": len(expected),
        "measured": len(names),
        "mean": float(np.mean(values)) if values.size else None,
        "sigma": float(np.std(values, ddof=1)) if values.size >= 2 else None,
        "worst": worst,
        "worst_ps": draws[worst] if worst else None,
        "margin_ps": limit - abs(draws[worst]) if worst else None,
        "misses": [(name, draws[name]) for name in names if abs(draws[name]) > limit],
        "failures": [(name, failures[name]) for name in expected if name in failures],
        "values": [(name, draws[name]) for name in names],
    }


def figure(value, form):
    return "none" if value is None else format(value, form)


def report(summary, corner, sources, limit=LIMIT_PS):
    lines = [
        "# Written by model/mismatch.py (make mismatch) from the converter bench's logs. Do not edit.",
        f"# Logs: {' '.join(str(source) for source in sources)}",
        f"corner = {corner}",
        f"draws = {summary['draws']}",
        f"measured = {summary['measured']}",
        f"mean_ps = {figure(summary['mean'], '+.3f')}",
        f"sigma_ps = {figure(summary['sigma'], '.3f')}",
        f"worst = {summary['worst'] or 'none'} {figure(summary['worst_ps'], '+.3f')} ps",
        f"margin_ps = {figure(summary['margin_ps'], '.3f')} (to the {limit:g} ps limit)",
        f"misses = {len(summary['misses'])}",
    ]
    lines += [f"miss {name} {value:+.3f} ps" for name, value in summary["misses"]]
    lines.append(f"failures = {len(summary['failures'])}")
    lines += [f"failed {name}: {reason}" for name, reason in summary["failures"]]
    lines.append("# Signed offset of each draw's balance point from half the period (ps)")
    lines += [f"{name} {value:+.3f}" for name, value in summary["values"]]
    return "\n".join(lines) + "\n"


def main(argv=None):
    parser = argparse.ArgumentParser(description="Summarise the converter's mismatch sweep")
    parser.add_argument("--corner", required=True)
    parser.add_argument("--draws", required=True, help="range of draw numbers, such as 1-200")
    parser.add_argument("--out", required=True, type=Path)
    parser.add_argument("logs", nargs="+", type=Path)
    options = parser.parse_args(argv)

    try:
        expected = draw_range(options.draws)
        draws, failures = {}, {}

        # read every log, and report a missing one
        for path in options.logs:
            if not path.is_file():
                print(f"{options.corner}: no log {path}", flush=True)
                continue
            before = len(draws) + len(failures)
            read_log(path.read_text(), draws, failures)
            print(f"{options.corner}: {len(draws) + len(failures) - before} draws in {path}", flush=True)

        # write the distribution
        summary = summarise(draws, failures, expected)
        options.out.parent.mkdir(parents=True, exist_ok=True)
        options.out.write_text(report(summary, options.corner, options.logs))
    except (SweepError, OSError) as error:
        print(f"mismatch: {error}", file=sys.stderr)
        return 1

    print(f"{options.corner}: mean {figure(summary['mean'], '+.3f')} ps, "
          f"sigma {figure(summary['sigma'], '.3f')} ps, worst {summary['worst'] or 'none'} "
          f"{figure(summary['worst_ps'], '+.3f')} ps, {len(summary['misses'])} misses and "
          f"{len(summary['failures'])} failures in {summary['draws']} draws, written to {options.out}",
          flush=True)
    return 1 if summary["misses"] or summary["failures"] else 0


if __name__ == "__main__":
    sys.exit(main())
