#!/usr/bin/env python3
# Summary of the crossing runs

import argparse
import re
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
CORNERS = ("slow_cold_high", "fast_hot_low", "slow_passives_fast", "fast_passives_slow")
RESULT = re.compile(r"^(\S+) (\S+)( mismatch)?: (.*)$")
FIGURE = re.compile(r"^(\w+)=(.+)$")
MISMATCH = "_mismatch"


def commit():
    head = subprocess.run(["git", "rev-parse", "--short", "HEAD"], cwd=ROOT,
                          capture_output=True, text=True).stdout.strip()
    dirty = subprocess.run(["git", "status", "--porcelain", "--untracked-files=no"], cwd=ROOT,
                           capture_output=True, text=True).stdout.strip()
    return f"{head} with local changes" if dirty else head


def read_log(bench, log):
    """{(corner, sample): {figure: text}} and the lines that carry no figures."""
    runs, other = {}, []
    for line in log.read_text().splitlines():
        match = RESULT.match(line.strip())
        if not match or match.group(1) != bench:
            continue
        corner, sample, body = match.group(2), "mismatch" if match.group(3) else "", match.group(4)
        figures = {}
        for item in body.split(", "):
            pair = FIGURE.match(item.strip())
            if pair:
                figures[pair.group(1)] = pair.group(2)
        if figures:
            runs[(corner, sample)] = figures
        else:
            other.append(line.strip())
    return runs, other


def table(bench, runs):
    columns = sorted(runs, key=lambda key: (CORNERS.index(key[0]) if key[0] in CORNERS else 99, key[1]))
    names = []
    for key in columns:
        for name in runs[key]:
            if name not in names:
                names.append(name)
    heads = [corner + (f" {sample}" if sample else "") for corner, sample in columns]
    lines = ["| " + " | ".join([bench] + heads) + " |", "|" + "---|" * (len(heads) + 1)]
    for name in names:
        cells = [runs[key].get(name, "--") for key in columns]
        lines.append("| " + " | ".join([name] + cells) + " |")
    return lines


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("logs", nargs="+", help="log names: a bench, with _mismatch for sampled runs")
    parser.add_argument("--folder", default="build/crossings")
    args = parser.parse_args()
    folder = ROOT / args.folder
    failed = []
    out = [f"# Block benches at the range crossings, commit {commit()}", ""]

    # Tabulate each bench
    for name in args.logs:
        bench = name.removesuffix(MISMATCH)
        log = folder / f"{name}.log"
        print(f"crossings_summary: reading {log.relative_to(ROOT)}")
        if not log.is_file():
            failed.append(f"{name}: no log")
            out += [f"{name}: no log", ""]
            continue
        runs, other = read_log(bench, log)
        for corner in CORNERS:
            if not any(key[0] == corner for key in runs):
                failed.append(f"{name} {corner}: no figures")
        out += [f"signoff sim signoff/desfuse_crossings.toml {bench}, runs in "
                f"{args.folder}/{name}/spec/{bench}/CORNER", ""]
        out += table(bench, runs) if runs else ["no figures"]
        out += [""] + [f"    {line}" for line in other] + [""]

    # Record the runs that gave nothing
    out += ["## Runs without figures", ""]
    out += [f"- {item}" for item in failed] or ["none"]
    summary = folder / "summary.md"
    summary.write_text("\n".join(out) + "\n")
    print("\n".join(out))
    print(f"crossings_summary: wrote {summary.relative_to(ROOT)}")
    if failed:
        sys.exit(f"crossings_summary: {len(failed)} runs gave no figures")


if __name__ == "__main__":
    main()
