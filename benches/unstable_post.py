#!/usr/bin/env python3
# Unstable-bit figures from the population's zero-tilt signs

import os
import re
import sys
from pathlib import Path

CELLS = 50
SUPPLIES = (1.08, 1.2, 1.32)
TEMPERATURES = (-20.0, 42.5, 105.0)

NUMBER = r"[-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?"
GRID = re.compile(rf"^grid (\d+)((?: {NUMBER}){{9}})\s*$")
THRESHOLD = re.compile(rf"^threshold (\d+) ({NUMBER})\s*$")


class BenchError(Exception):
    pass


def parse(text):
    """Thresholds {cell: {(supply, temperature): nA}} over the grid, and at the corner {cell: nA}."""
    signs, thresholds = {}, {}
    for line in text.splitlines():
        line = line.strip()
        if line.startswith("grid"):
            match = GRID.match(line)
            if not match:
                raise BenchError(f"unreadable grid line: {line}")
            values = [float(v) for v in match.group(2).split()]
            points = [(s, t) for s in SUPPLIES for t in TEMPERATURES]
            signs[int(match.group(1))] = dict(zip(points, values))
        elif line.startswith("threshold"):
            match = THRESHOLD.match(line)
            if not match:
                raise BenchError(f"unreadable threshold line: {line}")
            thresholds[int(match.group(1))] = float(match.group(2))
    points = {(s, t) for s in SUPPLIES for t in TEMPERATURES}
    for cell in range(CELLS):
        if cell not in thresholds:
            raise BenchError(f"no threshold for cell {cell}")
        missing = points - set(signs.get(cell, {}))
        if missing:
            raise BenchError(f"cell {cell} has no sign at {sorted(missing)}")
    return signs, thresholds


def figures(text):
    signs, thresholds = parse(text)
    unstable = 0
    for cell in range(CELLS):
        kinds = {(value > 0) - (value < 0) for value in signs[cell].values()}
        if len(kinds) > 1 or kinds == {0}:
            unstable += 1
    mean_abs = sum(abs(thresholds[c]) for c in range(CELLS)) / CELLS
    return {"unstable_pct": 100.0 * unstable / CELLS, "mean_abs_threshold_na": mean_abs}


def main():
    folder = os.environ.get("SIGNOFF_DIR")
    if not folder:
        sys.exit("unstable_post: SIGNOFF_DIR is not set")
    log = Path(folder) / "run.log"
    if not log.is_file():
        sys.exit(f"unstable_post: {log} is missing")
    try:
        results = figures(log.read_text())
    except BenchError as error:
        sys.exit(f"unstable_post: {error}")
    for name, value in results.items():
        print(f"{name} = {value:.4g}")


if __name__ == "__main__":
    main()
