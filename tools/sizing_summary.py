#!/usr/bin/env python3
# Sizing tables for the designers

import argparse
import math
import sys
import textwrap
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
TABLE_DIR = ROOT / "doc" / "tables"
SUMMARY_PATH = ROOT / "doc" / "sizing_tables.rst"

GMID_TEXT_COLUMNS = ("corner", "device")
GMID_NUMBER_COLUMNS = ("temp_c", "l_um", "vds_v", "vgs_v", "id_per_w_a_um", "gm_id_per_v",
                       "gm_gds", "ft_hz", "vth_v")
DELAY_TEXT_COLUMNS = ("corner",)
DELAY_NUMBER_COLUMNS = ("temp_c", "vdd_v", "wn_um", "wp_um", "load_ff", "tphl_ps", "tplh_ps",
                        "fall_ps", "rise_ps", "trip_v")

SUMMARY_CORNERS = (("tt", 27.0), ("ss", -20.0))
THRESHOLD_CORNERS = (("tt", 27.0), ("ss", -20.0), ("ff", 105.0))
DEVICES = (("sg13_lv_nmos", "NMOS"), ("sg13_lv_pmos", "PMOS"))
LENGTHS_UM = (0.13, 0.5, 1.0, 2.0, 4.0)
GM_ID_TARGETS = (5.0, 10.0, 15.0, 20.0, 25.0)
SUMMARY_VDS = 0.3
STACK_LENGTH_UM = 1.0
STACK_ASPECT_RATIOS = (1, 4, 10, 20)
STACK_CURRENTS_UA = (0.25, 0.5, 1.0, 2.0, 4.0)
OUT_OF_RANGE = "--"


class Curve:
    """One Vgs sweep of one device, sorted by Vgs."""

    def __init__(self, rows):
        rows = sorted(rows, key=lambda row: row["vgs_v"])
        if len(rows) < 2:
            raise ValueError("a sweep needs at least two points")
        self.vgs = [row["vgs_v"] for row in rows]
        if any(b <= a for a, b in zip(self.vgs, self.vgs[1:])):
            raise ValueError("repeated Vgs in a sweep")
        self.id_per_w = [row["id_per_w_a_um"] for row in rows]
        self.gm_id = [row["gm_id_per_v"] for row in rows]
        self.gm_gds = [row["gm_gds"] for row in rows]
        self.ft = [row["ft_hz"] for row in rows]
        self.vth = [row["vth_v"] for row in rows]
        for name in ("id_per_w", "gm_id", "gm_gds", "ft"):
            if any(value <= 0 for value in getattr(self, name)):
                raise ValueError(f"non-positive {name} in a sweep")


def read_table(path, text_columns, number_columns):
    """Read a generated CSV table into a list of dicts; raise ValueError on anything malformed."""
    lines = [line for line in Path(path).read_text().splitlines()
             if line.strip() and not line.startswith("#")]
    if not lines:
        raise ValueError(f"{path}: no header")
    header = [name.strip() for name in lines[0].split(",")]
    missing = [name for name in text_columns + number_columns if name not in header]
    if missing:
        raise ValueError(f"{path}: missing columns {missing}")
    if len(lines) < 2:
        raise ValueError(f"{path}: no data rows")

    rows = []
    for number, line in enumerate(lines[1:], start=2):
        fields = [field.strip() for field in line.split(",")]
        if len(fields) != len(header):
            raise ValueError(f"{path}: data line {number}: {len(fields)} fields, expected {len(header)}")
        record = dict(zip(header, fields))
        row = {}
        for name in text_columns:
            if not record[name]:
                raise ValueError(f"{path}: data line {number}: empty {name}")
            row[name] = record[name]
        for name in number_columns:
            try:
                value = float(record[name])
            except ValueError:
                raise ValueError(f"{path}: data line {number}: {name} = {record[name]!r} is not a number")
            if not math.isfinite(value):
                raise ValueError(f"{path}: data line {number}: {name} = {record[name]!r} is not finite")
            row[name] = value
        rows.append(row)
    return rows


def read_gmid_table(path):
    return read_table(path, GMID_TEXT_COLUMNS, GMID_NUMBER_COLUMNS)


def read_delay_table(path):
    return read_table(path, DELAY_TEXT_COLUMNS, DELAY_NUMBER_COLUMNS)


def select_curve(rows, corner, temp_c, device, length_um, vds):
    chosen = [row for row in rows
              if row["corner"] == corner and row["device"] == device
              and math.isclose(row["temp_c"], temp_c) and math.isclose(row["l_um"], length_um)
              and math.isclose(row["vds_v"], vds)]
    if not chosen:
        raise ValueError(f"no sweep of {device} at {corner} {temp_c:g} C, L = {length_um:g} um, "
                         f"Vds = {vds:g} V")
    return Curve(chosen)


def log_interpolate(low, high, fraction):
    return math.exp(math.log(low) + fraction * (math.log(high) - math.log(low)))


def at_gm_id(curve, target):
    """Interpolate the operating point at a gm/ID on the strong-inversion side of the peak.

    Returns a dict of vgs, id_per_w, gm_gds and ft, or None when the sweep never reaches the target.
    """
    for index in range(len(curve.vgs) - 2, -1, -1):
        low, high = curve.gm_id[index], curve.gm_id[index + 1]
        if min(low, high) <= target <= max(low, high) and low != high:
            fraction = (target - low) / (high - low)
            return {
                "vgs": curve.vgs[index] + fraction * (curve.vgs[index + 1] - curve.vgs[index]),
                "id_per_w": log_interpolate(curve.id_per_w[index], curve.id_per_w[index + 1], fraction),
                "gm_gds": curve.gm_gds[index] + fraction * (curve.gm_gds[index + 1] - curve.gm_gds[index]),
                "ft": log_interpolate(curve.ft[index], curve.ft[index + 1], fraction),
            }
    return None


def vgs_at_current(curve, current_a, width_um):
    """Interpolate the Vgs at which a device of the given width carries the current, or None."""
    if any(b <= a for a, b in zip(curve.id_per_w, curve.id_per_w[1:])):
        raise ValueError("drain current does not rise with Vgs")
    target = current_a / width_um
    if not curve.id_per_w[0] <= target <= curve.id_per_w[-1]:
        return None
    for index in range(len(curve.vgs) - 1):
        low, high = curve.id_per_w[index], curve.id_per_w[index + 1]
        if low <= target <= high:
            fraction = (math.log(target) - math.log(low)) / (math.log(high) - math.log(low))
            return curve.vgs[index] + fraction * (curve.vgs[index + 1] - curve.vgs[index])
    raise ValueError("interpolation fell outside the sweep")


def threshold(curve):
    """Return the model's threshold voltage, which must not move along a Vgs sweep."""
    if max(curve.vth) - min(curve.vth) > 0.02:
        raise ValueError("threshold voltage moves along the sweep")
    return sum(curve.vth) / len(curve.vth)


def format_or_gap(value, pattern):
    return OUT_OF_RANGE if value is None else pattern.format(value)


def paragraph(text):
    return textwrap.fill(text, width=100)


def simple_table(header, rows):
    """Render an RST simple table."""
    cells = [list(header)] + [list(row) for row in rows]
    widths = [max(len(row[column]) for row in cells) for column in range(len(header))]
    rule = "  ".join("=" * width for width in widths)
    lines = [rule, "  ".join(cell.ljust(width) for cell, width in zip(cells[0], widths)).rstrip(), rule]
    lines += ["  ".join(cell.ljust(width) for cell, width in zip(row, widths)).rstrip() for row in cells[1:]]
    lines.append(rule)
    return lines


def heading(title, mark):
    return [title, mark * len(title), ""]


def gm_id_section(tables):
    lines = heading("Operating point at a chosen gm/ID", "-")
    lines += [paragraph(f"Each table gives the gate-source voltage, drain current per micrometre of "
                        f"width, intrinsic gain and transit frequency at Vds = {SUMMARY_VDS:g} V. The "
                        f"point is taken on the strong-inversion side of the gm/ID peak."), ""]
    for corner, temp_c in SUMMARY_CORNERS:
        for device, label in DEVICES:
            lines += heading(f"{label} at {corner}, {temp_c:g} C", "~")
            rows = []
            for length in LENGTHS_UM:
                curve = select_curve(tables[corner], corner, temp_c, device, length, SUMMARY_VDS)
                for target in GM_ID_TARGETS:
                    point = at_gm_id(curve, target)
                    if point is None:
                        rows.append((f"{length:g}", f"{target:g}") + (OUT_OF_RANGE,) * 4)
                        continue
                    rows.append((f"{length:g}", f"{target:g}", f"{point['vgs']:.3f}",
                                 f"{point['id_per_w'] * 1e6:.4g}", f"{point['gm_gds']:.1f}",
                                 f"{point['ft'] * 1e-9:.3g}"))
            lines += simple_table(("L (um)", "gm/ID (1/V)", "Vgs (V)", "Id/W (uA/um)", "gm/gds",
                                   "fT (GHz)"), rows)
            lines.append("")
    return lines


def threshold_section(tables):
    lines = heading("Threshold voltage", "-")
    lines += [paragraph(f"The model's threshold voltage at Vds = {SUMMARY_VDS:g} V and Vsb = 0 is "
                        f"listed for every length and corner."), ""]
    header = ["L (um)"] + [f"{label} {corner} (V)" for _, label in DEVICES for corner, _ in THRESHOLD_CORNERS]
    rows = []
    for length in LENGTHS_UM:
        row = [f"{length:g}"]
        for device, _ in DEVICES:
            for corner, temp_c in THRESHOLD_CORNERS:
                curve = select_curve(tables[corner], corner, temp_c, device, length, SUMMARY_VDS)
                row.append(f"{threshold(curve):.3f}")
        rows.append(row)
    return lines + simple_table(header, rows) + [""]


def stack_section(tables):
    lines = heading("Gate voltage at a set current", "-")
    lines += [paragraph(f"These tables give the Vgs of a device with L = {STACK_LENGTH_UM:g} um "
                        f"carrying the listed current at Vds = {SUMMARY_VDS:g} V. You can add them up "
                        f"for the supply-stack budget, but note that body effect is not included "
                        f"(Vsb = 0). Wider devices are scaled from the 1 um wide sweep, so "
                        f"narrow-width effects are not in the figures."), ""]
    for corner, temp_c in SUMMARY_CORNERS:
        for device, label in DEVICES:
            lines += heading(f"{label} Vgs (V) at {corner}, {temp_c:g} C", "~")
            curve = select_curve(tables[corner], corner, temp_c, device, STACK_LENGTH_UM, SUMMARY_VDS)
            rows = []
            for ratio in STACK_ASPECT_RATIOS:
                width = ratio * STACK_LENGTH_UM
                cells = [format_or_gap(vgs_at_current(curve, current * 1e-6, width), "{:.3f}")
                         for current in STACK_CURRENTS_UA]
                rows.append([f"{ratio:g}"] + cells)
            lines += simple_table(["W/L"] + [f"{current:g} uA" for current in STACK_CURRENTS_UA], rows)
            lines.append("")
    return lines


def delay_section(delay_rows):
    lines = heading("Inverter delay", "-")
    lines += [paragraph("A plain inverter with L = 0.13 um and the PMOS twice as wide as the NMOS is "
                        "driven by a 100 ps (10-90%) ramp. Delays are taken at half the supply and "
                        "output slews from 10% to 90%. The trip point is the input voltage at which "
                        "the output equals the input."), ""]
    rows = [(row["corner"], f"{row['temp_c']:g}", f"{row['vdd_v']:g}", f"{row['wn_um']:g} / {row['wp_um']:g}",
             f"{row['load_ff']:g}", f"{row['tphl_ps']:.0f}", f"{row['tplh_ps']:.0f}", f"{row['fall_ps']:.0f}",
             f"{row['rise_ps']:.0f}", f"{row['trip_v']:.3f}") for row in delay_rows]
    header = ("Corner", "T (C)", "VDD (V)", "Wn / Wp (um)", "Load (fF)", "tpHL (ps)", "tpLH (ps)",
              "Fall (ps)", "Rise (ps)", "Trip (V)")
    return lines + simple_table(header, rows) + [""]


def render(tables, delay_rows):
    lines = [".. Generated by tools/sizing_summary.py from the CSV files in doc/tables.",
             ".. Do not edit by hand. Run the tables target of the Makefile to regenerate.", ""]
    lines += heading("Sizing tables", "=")
    lines += [paragraph("The circuits are sized from these tables, which ngspice sweeps out of the "
                        "kit's sg13_lv_nmos and sg13_lv_pmos models with W = 1 um and Vsb = 0. PMOS "
                        "voltages and currents are given as magnitudes. The transit frequency is "
                        "gm / (2 pi Cgg), with Cgg including the overlap capacitances. The full "
                        "sweeps, also at Vds = 0.6 V and at ff, 105 C, are in doc/tables/gmid_tt.csv, "
                        "gmid_ss.csv and gmid_ff.csv."), ""]
    lines += gm_id_section(tables)
    lines += threshold_section(tables)
    lines += stack_section(tables)
    lines += delay_section(delay_rows)
    if any(OUT_OF_RANGE in line.split() for line in lines):
        lines += [paragraph(f"A {OUT_OF_RANGE} marks a point that the sweep (Vgs from 0 to "
                            f"1.32 V) does not reach."), ""]
    return "\n".join(lines).rstrip() + "\n"


def main():
    parser = argparse.ArgumentParser(description="Write the designers' sizing tables.")
    parser.add_argument("--tables", type=Path, default=TABLE_DIR, help="folder of the generated CSV tables")
    parser.add_argument("--out", type=Path, default=SUMMARY_PATH, help="RST page to write")
    arguments = parser.parse_args()

    try:
        tables = {}
        for corner, _ in THRESHOLD_CORNERS:
            path = arguments.tables / f"gmid_{corner}.csv"
            print(f"sizing_summary: reading {path}", flush=True)
            tables[corner] = read_gmid_table(path)
        path = arguments.tables / "inverter_delay.csv"
        print(f"sizing_summary: reading {path}", flush=True)
        delay_rows = read_delay_table(path)
        text = render(tables, delay_rows)
    except (ValueError, OSError) as error:
        print(f"sizing_summary: FAILED: {error}", file=sys.stderr)
        return 1

    arguments.out.write_text(text)
    print(f"sizing_summary: wrote {arguments.out}", flush=True)
    return 0


if __name__ == "__main__":
    sys.exit(main())
