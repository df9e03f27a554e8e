#!/usr/bin/env python3
# Summary of the crossing runs

import argparse
import re
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
CORNERS = ("slow_cold_high", "fast_hot_low", "slow_passives_fast", "fast_passives_slow")
NUMBER = r"[-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?"
FIGURE = re.compile(rf"^\s*([A-Za-z_]\w*)\s*=\s*({NUMBER})(?:\s|$)")
RESULT = re.compile(r"^(\S+) (\S+)( mismatch)?: (.*)$")
MISMATCH = "_mismatch"


def commit():
    head = subprocess.run(["git", "rev-parse", "--short", "HEAD"], cwd=ROOT,
                          capture_output=True, text=True).stdout.strip()
    dirty = subprocess.run(["git", "status", "--porcelain", "--untracked-files=no"], cwd=ROOT,
                           capture_output=True, text=True).stdout.strip()
    return f"{head} with local changes" if dirty else head


def figures(folder):
    """{name: [values]} from what the deck and its post script printed, in order of appearance."""
    found = {}
    for name in ("run.log", "post.log"):
        path = folder / name
        if path.is_file():
            for line in path.read_text(errors="replace").splitlines():
                match = FIGURE.match(line)
                if match:
                    found.setdefault(match.group(1), []).append(float(match.group(2)))
    return found


def failures(bench, log):
    """Lines of the sign-off output that report a failed run, by corner."""
    failed = {}
    if log.is_file():
        for line in log.read_text(errors="replace").splitlines():
            match = RESULT.match(line.strip())
            if match and match.group(1) == bench and "failed" in match.group(4):
                failed[match.group(2)] = match.group(4)
    return failed


def corner_of(label):
    """The crossing of a run folder (CORNER or CORNER_sample_N), or the label itself."""
    return next((corner for corner in CORNERS if label == corner or label.startswith(corner + "_")), label)


def shown(values):
    if len(set(values)) == 1:
        return f"{values[0]:.5g}"
    return f"{min(values):.5g}..{max(values):.5g}"


def table(bench, runs):
    labels = sorted(runs, key=lambda label: (CORNERS.index(corner_of(label))
                                             if corner_of(label) in CORNERS else 99, label))
    names = []
    for label in labels:
        for name in runs[label]:
            if name not in names:
                names.append(name)
    lines = ["| " + " | ".join([bench] + labels) + " |", "|" + "---|" * (len(labels) + 1)]
    for name in names:
        cells = [shown(runs[label][name]) if name in runs[label] else "--" for label in labels]
        lines.append("| " + " | ".join([name] + cells) + " |")
    return lines


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("logs", nargs="+", help="run names: a bench, with _mismatch for sampled runs")
    parser.add_argument("--folder", default="build/crossings")
    args = parser.parse_args()
    folder = ROOT / args.folder
    failed = []
    out = [f"# Block benches at the range crossings, commit {commit()}", ""]

    # Tabulate each bench from its run folders
    for name in args.logs:
        bench = name.removesuffix(MISMATCH)
        spec = folder / name / "spec" / bench
        print(f"crossings_summary: reading {spec.relative_to(ROOT)}")
        broken = failures(bench, folder / f"{name}.log")
        runs = {}
        for log in sorted(spec.glob("**/run.log")):
            label = str(log.parent.relative_to(spec))
            found = figures(log.parent)
            corner = corner_of(label)
            named = f"/{label}/run.log" in broken.get(corner, "")
            aborted = "simulation(s) aborted" in log.read_text(errors="replace")
            if corner in broken and (named or aborted or label == corner):
                failed.append(f"{name} {label}: {broken[corner]}")
            elif aborted:
                failed.append(f"{name} {label}: an analysis was aborted, see {log.relative_to(ROOT)}")
            elif not found:
                failed.append(f"{name} {label}: no line 'name = number' in the log")
            runs[label] = found
        for corner in CORNERS:
            if not any(corner_of(label) == corner for label in runs):
                failed.append(f"{name} {corner}: no run")
        out += [f"signoff sim benches/crossings.toml {bench}, runs in {args.folder}/{name}/spec/{bench}", ""]
        out += table(bench, runs) if runs else ["no runs"]
        out += [""]

    # Record the runs that failed
    out += ["## Failed runs", ""]
    out += [f"- {item}" for item in failed] or ["none"]
    summary = folder / "summary.md"
    summary.write_text("\n".join(out) + "\n")
    print("\n".join(out))
    print(f"crossings_summary: wrote {summary.relative_to(ROOT)}")
    if failed:
        sys.exit(f"crossings_summary: {len(failed)} runs failed")


if __name__ == "__main__":
    main()
