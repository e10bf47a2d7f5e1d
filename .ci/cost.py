#!/usr/bin/env python3
"""Core-minutes of each bench in the last sign-off run"""

import re
import sys
from collections import defaultdict
from pathlib import Path

PATTERN = re.compile(r"^bench cpu: ([\d.]+) s", re.MULTILINE)


def main(folder):
    logs = sorted(Path(folder).rglob("command.log"))
    if not logs:
        print(f"no bench logs under {folder}")
        return 1
    minutes = defaultdict(dict)
    missing = []
    for log in logs:
        parts = log.relative_to(folder).parts
        bench, corner = parts[-3], parts[-2]
        group = "/".join(parts[:-3])
        found = PATTERN.findall(log.read_text(errors="replace"))
        if not found:
            missing.append(str(log))
            continue
        minutes[(group, bench)][corner] = float(found[-1]) / 60

    # One row per bench, one column per corner and condition, each as wide as its name
    corners = sorted({corner for row in minutes.values() for corner in row})
    widths = [max(8, len(corner) + 2) for corner in corners]
    names = {key: f"{key[0]}/{key[1]}" if key[0] else key[1] for key in minutes}
    first = max([32] + [len(name) + 2 for name in names.values()])
    print(f"{'bench':<{first}}" + "".join(f"{corner:>{width}}" for corner, width in zip(corners, widths))
          + f"{'all':>9}")
    total = 0.0
    for key, row in sorted(minutes.items()):
        total += sum(row.values())
        print(f"{names[key]:<{first}}"
              + "".join(f"{row[c]:{width}.1f}" if c in row else f"{'':>{width}}"
                        for c, width in zip(corners, widths))
              + f"{sum(row.values()):9.1f}")
    print(f"benches in all: {total:.1f} core-minutes")
    for log in missing:
        print(f"no CPU record in {log}")
    return 1 if missing else 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1] if len(sys.argv) > 1 else "build/signoff"))
