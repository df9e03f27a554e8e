#!/usr/bin/env python3
"""desfuse sequencer bench"""

import os
import re
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
SOURCES = [ROOT / "rtl/desfuse_seq.sv", ROOT / "model/desfuse_model.sv"]
CASES = ROOT / "tests/cases"
SHOWN_FAILURES = 20

# testbench, the summary line it must print, and the figure that line gives
BENCHES = [
    ("tb_desfuse_seq", re.compile(r"^(\d+) passed, (\d+) failed$", re.M), "failures"),
    ("tb_desfuse_seq_reset", re.compile(r"^unknown_outputs = (\d+)$", re.M), "unknown_outputs"),
]


def run(command, log):
    """Run a command into a log file; return its exit code and output."""
    try:
        done = subprocess.run(command, stdout=subprocess.PIPE, stderr=subprocess.STDOUT, text=True, timeout=600)
    except (OSError, subprocess.TimeoutExpired) as error:
        log.write_text(str(error) + "\n")
        return None, str(error)
    log.write_text(done.stdout)
    return done.returncode, done.stdout


def bench(name, summary, folder):
    """Compile and run one testbench; return its figure, or None when it did not run to its summary."""
    image = folder / f"{name}.vvp"

    # Compile the testbench with the sequencer and the model
    print(f"seq: compiling {name}", flush=True)
    code, text = run(["iverilog", "-g2012", "-o", str(image), str(ROOT / f"tests/seq/{name}.sv"),
                      *map(str, SOURCES)], folder / f"{name}.compile.log")
    if code != 0:
        print(f"seq: {name} did not compile (exit {code})")
        for line in text.strip().split("\n")[-SHOWN_FAILURES:]:
            print(f"seq: {line}")
        return None

    # Run it and read its summary
    print(f"seq: running {name}", flush=True)
    code, text = run(["vvp", "-n", str(image), f"+cases={CASES}"], folder / f"{name}.log")
    failures = [line for line in text.split("\n") if line.startswith("FAIL")]
    for line in failures[:SHOWN_FAILURES]:
        print(f"{name}: {line}")
    if len(failures) > SHOWN_FAILURES:
        print(f"{name}: {len(failures) - SHOWN_FAILURES} more failures in {folder / name}.log")
    found = list(summary.finditer(text))
    if not found:
        print(f"seq: {name} ended without its summary (exit {code}), see {folder / name}.log")
        for line in text.strip().split("\n")[-5:]:
            print(f"{name}: {line}")
        return None
    value = int(found[-1][found[-1].lastindex])

    # The testbench stops with an error exit after its summary when a check failed
    if code != 0 and value == 0:
        print(f"seq: {name} exited {code} with a clean summary, see {folder / name}.log")
        return None
    print(f"{name}: {found[-1][0]}")
    return value


def main():
    folder = Path(os.environ.get("SIGNOFF_DIR") or ROOT / "build/seq")
    folder.mkdir(parents=True, exist_ok=True)
    figures = {}
    for name, summary, figure in BENCHES:
        figures[figure] = bench(name, summary, folder)
    if None in figures.values():
        print("seq: a testbench did not compile or run to its summary")
        return 1
    for figure, value in figures.items():
        print(f"{figure} = {value}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
