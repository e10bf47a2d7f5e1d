"""Figures printed by the benches"""

import re
import subprocess
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
FIGURE_LINE = re.compile(r"^\s*([A-Za-z_]\w*)\s*=\s*(.*?)\s*$")
NUMBER = re.compile(r"^[-+]?(\d+\.?\d*|\.\d+)([eE][-+]?\d+)?$")


class GarbledLine(ValueError):
    """A line that names a figure but holds no number."""


def read_figures(text, names):
    """Every value printed as 'name = number' for the names asked for, in order.

    A wanted name followed by anything but one finite number fails, because the row would
    otherwise be judged on the figures around it.
    """
    figures = {name: [] for name in names}
    for number, line in enumerate(text.splitlines(), 1):
        found = FIGURE_LINE.match(line)
        if not found or found.group(1) not in figures:
            continue
        if not NUMBER.match(found.group(2)):
            raise GarbledLine(f"line {number} does not hold a number: {line.strip()!r}")
        figures[found.group(1)].append(float(found.group(2)))
    return figures


def margin(value, low, high):
    """Distance of a value inside its limits (negative outside) and the limit that binds."""
    sides = []
    if low is not None:
        sides.append((value - low, low))
    if high is not None:
        sides.append((high - value, high))
    if not sides:
        raise ValueError("a row without min or max has no margin")
    return min(sides)


def head_commit(paths=(".",), leave_out=()):
    """The short HEAD and whether tracked files under paths, apart from leave_out, differ from it."""
    head = subprocess.run(["git", "rev-parse", "--short", "HEAD"], cwd=ROOT, capture_output=True, text=True)
    if head.returncode != 0:
        raise RuntimeError("git cannot name the commit")
    dirty = subprocess.run(["git", "status", "--porcelain", "--untracked-files=no", "--", *paths,
                            *(f":!{path}" for path in leave_out)],
                           cwd=ROOT, capture_output=True, text=True, check=True).stdout.strip()
    return head.stdout.strip(), bool(dirty)
