#!/usr/bin/env python3
# Native unstable bits of a 50-cell population

import os
import re
import subprocess
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

CELLS = 50
GROUP = 10
PARALLEL = 1
DECK = Path(__file__).resolve().parent / "unstable_group.sp"
SUPPLIES = (1.08, 1.2, 1.32)
TEMPERATURES = (-20.0, 42.5, 105.0)

NUMBER = r"[-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?"
GRID = re.compile(rf"^grid (\d+)((?: {NUMBER}){{9}})\s*$")
THRESHOLD = re.compile(rf"^threshold (\d+) ({NUMBER})\s*$")


class BenchError(Exception):
    pass


def parse(text, cells=CELLS):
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
    for cell in range(cells):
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


def group_deck(header, netlist, group):
    """One ngspice deck of GROUP cells, with its own mismatch seed."""
    seed = re.search(r"^\.option seed=(\d+)", header, re.M)
    if seed:
        header = header.replace(seed.group(0), f".option seed={int(seed.group(1)) * 10 + group}")
    lines = DECK.read_text().splitlines()
    return "\n".join([lines[0], header, netlist] + lines[1:]) + "\n"


def run_group(folder, header, netlist, group):
    deck = folder / f"unstable_group{group}.sp"
    deck.write_text(group_deck(header, netlist, group))
    # Keep ngspice's notes apart, because they can land inside an echoed line on a shared stream
    log = folder / f"unstable_group{group}.log"
    notes = folder / f"unstable_group{group}.err"
    with open(log, "w") as out, open(notes, "w") as err:
        status = subprocess.run(["ngspice", "-b", deck.name], cwd=folder, stdout=out, stderr=err).returncode
    text = log.read_text(errors="replace")
    if status != 0 or re.search(r"^Error", text + notes.read_text(errors="replace"), re.M):
        raise BenchError(f"ngspice failed on group {group}, see {log} and {notes}")
    print(f"unstable: group {group} done", file=sys.stderr)
    return text


def population(texts):
    """Join the groups' logs into one log of the whole population, cells renumbered."""
    lines = []
    for group, text in enumerate(texts):
        signs, thresholds = parse(text, GROUP)
        for cell in range(GROUP):
            number = group * GROUP + cell
            lines.append(f"threshold {number} {thresholds[cell]}")
            values = [signs[cell][(s, t)] for s in SUPPLIES for t in TEMPERATURES]
            lines.append(f"grid {number} " + " ".join(repr(v) for v in values))
    return "\n".join(lines) + "\n"


def main():
    folder = Path(os.environ.get("SIGNOFF_DIR", ""))
    header_file = os.environ.get("SIGNOFF_HEADER")
    netlist_file = os.environ.get("SIGNOFF_NETLIST")
    if not (folder.is_dir() and header_file and netlist_file):
        sys.exit("unstable: SIGNOFF_DIR, SIGNOFF_HEADER and SIGNOFF_NETLIST must be set")
    header = Path(header_file).read_text()
    netlist = Path(netlist_file).read_text()
    print(f"unstable: {CELLS // GROUP} groups of {GROUP} cells", file=sys.stderr)
    try:
        with ThreadPoolExecutor(PARALLEL) as pool:
            texts = list(pool.map(lambda g: run_group(folder, header, netlist, g), range(CELLS // GROUP)))
        results = figures(population(texts))
    except BenchError as error:
        sys.exit(f"unstable: {error}")
    for name, value in results.items():
        print(f"{name} = {value:.4g}")


if __name__ == "__main__":
    main()
