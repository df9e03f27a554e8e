#!/usr/bin/env python3
# Flow bench, sequencer through OpenROAD

import argparse
import re
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
RUN_SCRIPT = ROOT / "flow" / "run.sh"
WORK = ROOT / "build" / "flow"
DESIGN_PATH = Path("ihp-sg13g2") / "desfuse_seq" / "base"
CORNERS = ("slow", "fast")
DELAYS = ("max", "min")

VIOLATIONS_PATTERN = re.compile(r"\[INFO DRT-0199\]\s+Number of violations\s*=\s*(\S+?)\.?\s*$", re.MULTILINE)
DRC_ENTRY_PATTERN = re.compile(r"^violation type:", re.MULTILINE)
SECTION_PATTERN = re.compile(r"^finish (\S+) report_checks -path_delay (max|min)\s*$", re.MULTILINE)
SLACK_PATTERN = re.compile(r"^\s*(\S+)\s+slack \((MET|VIOLATED)\)\s*$", re.MULTILINE)
AREA_PATTERN = re.compile(r"^Design area (\S+) um\^2 (\S+)% utilization\.\s*$", re.MULTILINE)
DIE_PATTERN = re.compile(r"Die BBox:\s*\(\s*(\S+)\s+(\S+)\s*\)\s*\(\s*(\S+)\s+(\S+)\s*\)")


class ReportError(RuntimeError):
    pass


def progress(text):
    print(f"flow: {text}", file=sys.stderr, flush=True)


def number(text, what):
    try:
        value = float(text)
    except ValueError:
        raise ReportError(f"{what}: '{text}' is not a number") from None
    if value != value or value in (float("inf"), float("-inf")):
        raise ReportError(f"{what}: '{text}' is not a finite number")
    return value


# Routing violations

def route_violations(route_log, drc_report):
    """Violations left by the last pass of detailed routing, from its log and its DRC report."""
    counts = VIOLATIONS_PATTERN.findall(route_log)
    if not counts:
        raise ReportError("detailed routing log has no violation count")
    logged = number(counts[-1], "detailed routing violation count")
    if logged != int(logged) or logged < 0:
        raise ReportError(f"detailed routing violation count {counts[-1]} is not a count")
    listed = len(DRC_ENTRY_PATTERN.findall(drc_report))
    if listed != int(logged):
        raise ReportError(f"detailed routing logged {int(logged)} violations and its DRC report lists {listed}")
    return int(logged)


# Slack at each corner

def corner_slacks(report, corners=CORNERS):
    """Worst slack of each corner and path delay (max for setup and recovery, min for hold) in ns."""
    sections = {}
    matches = list(SECTION_PATTERN.finditer(report))
    for index, match in enumerate(matches):
        end = matches[index + 1].start() if index + 1 < len(matches) else len(report)
        key = (match.group(1), match.group(2))
        if key in sections:
            raise ReportError(f"corner report holds {key[0]} {key[1]} twice")
        sections[key] = report[match.end():end]

    slacks = {}
    for corner in corners:
        for delay in DELAYS:
            if (corner, delay) not in sections:
                raise ReportError(f"corner report has no {delay} paths at {corner}")
            values = SLACK_PATTERN.findall(sections[(corner, delay)])
            if not values:
                raise ReportError(f"corner report has no slack for {delay} paths at {corner}")
            slacks[(corner, delay)] = min(number(value, f"{delay} slack at {corner}") for value, _ in values)
    return slacks


def worst_slack(slacks, corner):
    return min(slacks[(corner, delay)] for delay in DELAYS)


# Placed area

def placed_area(report_log, floorplan_log):
    areas = AREA_PATTERN.findall(report_log)
    if not areas:
        raise ReportError("final report log has no design area")
    cell_area = number(areas[-1][0], "design area")
    utilization = number(areas[-1][1], "utilization")
    die = DIE_PATTERN.search(floorplan_log)
    if not die:
        raise ReportError("floorplan log has no die box")
    x0, y0, x1, y1 = (number(value, "die box") for value in die.groups())
    return cell_area, utilization, x1 - x0, y1 - y0


def read(path):
    if not path.is_file():
        raise ReportError(f"{path} is missing")
    return path.read_text(errors="replace")


def measure(work):
    logs = work / "logs" / DESIGN_PATH
    reports = work / "reports" / DESIGN_PATH
    violations = route_violations(read(logs / "5_2_route.log"), read(reports / "5_route_drc.rpt"))
    slacks = corner_slacks(read(reports / "6_finish_corners.rpt"))
    area = placed_area(read(logs / "6_report.log"), read(logs / "2_1_floorplan.log"))
    return violations, slacks, area


def main():
    parser = argparse.ArgumentParser(description="Run the sequencer's flow and print its figures")
    parser.add_argument("--reports-only", action="store_true", help="read the reports of the last run without running the flow")
    arguments = parser.parse_args()

    # Run the flow
    if not arguments.reports_only:
        progress(f"running {RUN_SCRIPT.relative_to(ROOT)}")
        if subprocess.run(["bash", str(RUN_SCRIPT)], cwd=ROOT).returncode != 0:
            progress("the flow failed")
            return 1

    # Read its reports
    try:
        violations, slacks, (cell_area, utilization, width, height) = measure(WORK)
    except ReportError as error:
        progress(str(error))
        return 1

    for corner in CORNERS:
        progress(f"{corner}: setup {slacks[(corner, 'max')]:.4f} ns, hold {slacks[(corner, 'min')]:.4f} ns")
    progress(f"placed: {cell_area:.1f} um2 of cells, {utilization:.0f}% of the core, die {width:.2f} x {height:.2f} um")
    print(f"route_violations = {violations}")
    print(f"slack_slow_ns = {worst_slack(slacks, 'slow'):.4f}")
    print(f"slack_fast_ns = {worst_slack(slacks, 'fast'):.4f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
