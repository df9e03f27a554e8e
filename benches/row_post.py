#!/usr/bin/env python3
# Row bench figures from the DC thresholds and the masked rows

import argparse
import os
import re
import sys
from pathlib import Path

LSB_NA = 60.0
DEAD_ZONE_NA = 0.5 * LSB_NA
DAC_TOLERANCE = 0.10
BITS = 8

NUMBER = r"[-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?"
THRESHOLD = re.compile(rf"^threshold (\d) ({NUMBER}) ({NUMBER}) ({NUMBER})\s*$")
READ = re.compile(rf"^read (\d) ({NUMBER}) ({NUMBER}) ({NUMBER}) ({NUMBER})\s*$")
SUPPLY = re.compile(rf"^supply ({NUMBER})\s*$")
INJECT = re.compile(rf"^inject (\d) ({NUMBER})\s*$")
ZERO = re.compile(rf"^zero (\d) ({NUMBER}) ({NUMBER})\s*$")


class BenchError(Exception):
    pass


def parse(text):
    """Thresholds {cell: (zero, plus, minus)} in nA, reads {cell: (bit1, mask1, bit7, mask7)},
    injections {cell: nA}, zero-read columns {cell: (colp, coln)} and the supply."""
    thresholds, reads, supply = {}, {}, None
    injections, columns = {}, {}
    for line in text.splitlines():
        line = line.strip()
        if line.startswith("threshold"):
            match = THRESHOLD.match(line)
            if not match:
                raise BenchError(f"unreadable threshold line: {line}")
            thresholds[int(match.group(1))] = tuple(float(match.group(k)) for k in (2, 3, 4))
        elif line.startswith("read "):
            match = READ.match(line)
            if not match:
                raise BenchError(f"unreadable read line: {line}")
            reads[int(match.group(1))] = tuple(float(match.group(k)) for k in (2, 3, 4, 5))
        elif line.startswith("inject "):
            match = INJECT.match(line)
            if not match:
                raise BenchError(f"unreadable injection line: {line}")
            injections[int(match.group(1))] = float(match.group(2))
        elif line.startswith("zero "):
            match = ZERO.match(line)
            if not match:
                raise BenchError(f"unreadable zero-read line: {line}")
            columns[int(match.group(1))] = (float(match.group(2)), float(match.group(3)))
        elif line.startswith("supply"):
            match = SUPPLY.match(line)
            if not match:
                raise BenchError(f"unreadable supply line: {line}")
            supply = float(match.group(1))
    missing = [c for c in range(BITS)
               if c not in thresholds or c not in reads or c not in injections or c not in columns]
    if missing:
        raise BenchError(f"no threshold, read, injection or zero read for cells {missing}")
    if supply is None or supply <= 0:
        raise BenchError("no supply level in the log")
    return thresholds, reads, injections, columns, supply


def logic_level(volts, supply):
    if volts < 0.2 * supply:
        return 0
    if volts > 0.8 * supply:
        return 1
    raise BenchError(f"{volts} V is neither 0 nor 1 on a {supply} V supply")


def read_prediction(imbalance, band):
    """1 or 0 where the read is certain, None inside the band around zero."""
    if imbalance > band:
        return 1
    if imbalance < -band:
        return 0
    return None


def outcome(predictions):
    """('kept', bit), ('masked', None) or ('either', bit or None) from three read predictions."""
    decided = [p for p in predictions if p is not None]
    if len(set(decided)) > 1:
        return "masked", None
    if len(decided) == len(predictions):
        return "kept", decided[0]
    return "either", decided[0] if decided else None


def is_wrong(predicted, bit, masked):
    kind, value = predicted
    if masked:
        return kind == "kept"
    if kind == "masked":
        return True
    return value is not None and value != bit


def predictions(zero, plus, minus, tmag):
    """Read predictions at zero, plus and minus tilt from the balancing injections in nA."""
    imbalance = -zero
    tilt_plus = zero - plus
    tilt_minus = minus - zero
    if tilt_plus <= 0 or tilt_minus <= 0:
        raise BenchError(f"tilt does not act: plus {tilt_plus} nA, minus {tilt_minus} nA")
    if tmag == 1:
        return [read_prediction(imbalance, DEAD_ZONE_NA),
                read_prediction(-plus, DEAD_ZONE_NA),
                read_prediction(-minus, DEAD_ZONE_NA)]
    band = DEAD_ZONE_NA + DAC_TOLERANCE * tmag * max(tilt_plus, tilt_minus)
    return [read_prediction(imbalance, DEAD_ZONE_NA),
            read_prediction(imbalance + tmag * tilt_plus, band),
            read_prediction(imbalance - tmag * tilt_minus, band)]


def figures(text):
    thresholds, reads, injections, columns, supply = parse(text)
    wrong, kept, kept7, zero_decided = 0, 0, 0, 0
    rows = []
    for cell in range(BITS):
        # shift the balancing currents by the current injected during the reads
        zero, plus, minus = (value - injections[cell] for value in thresholds[cell])
        colp, coln = columns[cell]
        zero_decided += (colp > supply / 2) != (coln > supply / 2)
        bit1, mask1, bit7, mask7 = (logic_level(v, supply) for v in reads[cell])
        for tmag, bit, mask in ((1, bit1, mask1), (7, bit7, mask7)):
            predicted = outcome(predictions(zero, plus, minus, tmag))
            if is_wrong(predicted, bit, mask):
                wrong += 1
        kept += 1 - mask1
        kept7 += 1 - mask7
        rows.append((cell, -zero, bit1, mask1, bit7, mask7))
    return {"kept_wrong": wrong, "kept": kept, "kept7": kept7, "zero_decided": zero_decided}, rows


def show(rows):
    print("cell  threshold_na  TMAG1  TMAG7")
    for cell, threshold, bit1, mask1, bit7, mask7 in rows:
        first = "masked" if mask1 else str(bit1)
        second = "masked" if mask7 else str(bit7)
        print(f"{cell:4d}  {threshold:12.1f}  {first:>6}  {second:>6}")


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("--show", help="print the masked rows of every run log under this folder")
    args = parser.parse_args()
    if args.show:
        logs = sorted(Path(args.show).glob("*/run.log"))
        if not logs:
            sys.exit(f"row_post: no run.log under {args.show}")
        for log in logs:
            print(f"{log.parent.name}:")
            results, rows = figures(log.read_text())
            show(rows)
            print(" ".join(f"{k}={v}" for k, v in results.items()))
        return
    folder = os.environ.get("SIGNOFF_DIR")
    if not folder:
        sys.exit("row_post: SIGNOFF_DIR is not set")
    log = Path(folder) / "run.log"
    if not log.is_file():
        sys.exit(f"row_post: {log} is missing")
    try:
        results, _ = figures(log.read_text())
    except BenchError as error:
        sys.exit(f"row_post: {error}")
    for name, value in results.items():
        print(f"{name} = {value}")


if __name__ == "__main__":
    main()
