#!/usr/bin/env python3
# sg13_lv inverter delay table

import argparse
import shutil
import sys
import tempfile
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import numpy as np

from gmid_sweep import (MAX_PARALLEL_RUNS, SimulationError, read_wrdata, run_ngspice,
                        spiceinit_path)

ROOT = Path(__file__).resolve().parents[1]
TABLE_PATH = ROOT / "doc" / "tables" / "inverter_delay.csv"

CONDITIONS = (("tt", 27.0, 1.2), ("ss", -20.0, 1.08), ("ss", -20.0, 0.98), ("ff", 105.0, 1.32))
NMOS_WIDTHS_UM = (0.5, 1.0)
PMOS_RATIO = 2
LENGTH_UM = 0.13
LOADS_FF = (5, 20, 60)

# The input ramp spans 0-100% in 125 ps, so its 10-90% edge is 100 ps
INPUT_SLEW_PS = 100.0
RAMP_PS = INPUT_SLEW_PS / 0.8
EDGE_START_PS = 200.0
HALF_PERIOD_PS = 4000.0
STOP_PS = EDGE_START_PS + 2 * HALF_PERIOD_PS
STEP_PS = 1.0
TRIP_STEP_V = 0.001

COLUMNS = ("corner", "temp_c", "vdd_v", "wn_um", "wp_um", "load_ff", "tphl_ps", "tplh_ps",
           "fall_ps", "rise_ps", "trip_v")


def inverters():
    """Yield (index, NMOS width, PMOS width, load) for every inverter in a deck."""
    index = 0
    for width in NMOS_WIDTHS_UM:
        for load in LOADS_FF:
            yield index, width, PMOS_RATIO * width, load
            index += 1


def write_deck(path, corner, temp_c, vdd):
    rise_end = EDGE_START_PS + RAMP_PS
    fall_start = EDGE_START_PS + HALF_PERIOD_PS
    fall_end = fall_start + RAMP_PS
    lines = [f"sg13_lv inverter delay at {corner}, {temp_c:g} C, {vdd:g} V",
             f".lib cornerMOSlv.lib mos_{corner}",
             f".temp {temp_c:g}",
             ".options num_threads=1 method=gear reltol=1e-4",
             f"vdd vdd 0 {vdd:g}",
             f"vin in 0 pwl(0 0 {EDGE_START_PS:g}p 0 {rise_end:g}p {vdd:g} "
             f"{fall_start:g}p {vdd:g} {fall_end:g}p 0)"]
    # Place the loaded inverters
    for index, width_n, width_p, load in inverters():
        lines.append(f"xp{index} out{index} in vdd vdd sg13_lv_pmos w={width_p:g}u l={LENGTH_UM:g}u")
        lines.append(f"xn{index} out{index} in 0 0 sg13_lv_nmos w={width_n:g}u l={LENGTH_UM:g}u")
        lines.append(f"cl{index} out{index} 0 {load:g}f")

    # Sweep the trip point, then run the edges
    outputs = " ".join(f"v(out{index})" for index, *_ in inverters())
    lines += [".control", "set num_threads=1", "set wr_singlescale", "set wr_vecnames",
              "option numdgt=7",
              f"save v(in) {outputs}",
              f"dc vin 0 {vdd:g} {TRIP_STEP_V:g}",
              f"wrdata transfer.dat v(in) {outputs}",
              f"tran {STEP_PS:g}p {STOP_PS:g}p 0 {STEP_PS:g}p",
              f"wrdata edges.dat v(in) {outputs}",
              ".endc", ".end", ""]
    path.write_text("\n".join(lines))


def crossing_time(time, voltage, level, rising, after=None):
    """Return the first time after `after` at which the waveform crosses `level` in the given sense."""
    time = np.asarray(time, dtype=float)
    voltage = np.asarray(voltage, dtype=float)
    above = voltage >= level
    if rising:
        candidates = np.nonzero(~above[:-1] & above[1:])[0]
    else:
        candidates = np.nonzero(above[:-1] & ~above[1:])[0]
    for index in candidates:
        t0, t1 = time[index], time[index + 1]
        v0, v1 = voltage[index], voltage[index + 1]
        crossing = t0 + (level - v0) * (t1 - t0) / (v1 - v0)
        if after is None or crossing > after:
            return crossing
    sense = "rising" if rising else "falling"
    raise ValueError(f"no {sense} crossing of {level:g} V after {after}")


def edge_figures(time, v_in, v_out, vdd, rise_start, fall_start):
    """Return tpHL, tpLH, output fall and rise times (10-90%) of one inverter, in seconds.

    The input ramps up at rise_start and down at fall_start, and the output must settle in between.
    """
    half, low, high = 0.5 * vdd, 0.1 * vdd, 0.9 * vdd
    in_rise = crossing_time(time, v_in, half, rising=True, after=rise_start)
    in_fall = crossing_time(time, v_in, half, rising=False, after=fall_start)
    out_fall = crossing_time(time, v_out, half, rising=False, after=rise_start)
    out_rise = crossing_time(time, v_out, half, rising=True, after=fall_start)

    fall_begin = crossing_time(time, v_out, high, rising=False, after=rise_start)
    fall_end = crossing_time(time, v_out, low, rising=False, after=fall_begin)
    rise_begin = crossing_time(time, v_out, low, rising=True, after=fall_start)
    rise_end = crossing_time(time, v_out, high, rising=True, after=rise_begin)
    if not rise_start < fall_begin < out_fall < fall_end < fall_start < rise_begin < out_rise < rise_end:
        raise ValueError("output edges do not follow the input edges or do not settle")
    return out_fall - in_rise, out_rise - in_fall, fall_end - fall_begin, rise_end - rise_begin


def trip_point(v_in, v_out):
    """Return the input voltage at which the output equals the input."""
    difference = np.asarray(v_out, dtype=float) - np.asarray(v_in, dtype=float)
    return crossing_time(v_in, difference, 0.0, rising=False)


def characterize(scratch, corner, temp_c, vdd):
    run_dir = scratch / f"inverter_{corner}_{temp_c:g}_{vdd:g}"
    run_dir.mkdir(parents=True, exist_ok=True)
    shutil.copy(spiceinit_path(), run_dir / ".spiceinit")
    write_deck(run_dir / "inverter.cir", corner, temp_c, vdd)
    print(f"inverter_delay: {corner} {temp_c:g} C {vdd:g} V running", flush=True)
    run_ngspice(run_dir, "inverter.cir")

    # Read the transfer curves and edges
    names = ["v(in)"] + [f"v(out{index})" for index, *_ in inverters()]
    transfer = read_wrdata(run_dir / "transfer.dat", names, int(round(vdd / TRIP_STEP_V)) + 1)
    edges = np.array(read_wrdata_any_length(run_dir / "edges.dat", names))

    # Measure each inverter
    rows = []
    for index, width_n, width_p, load in inverters():
        tphl, tplh, fall, rise = edge_figures(edges[0], edges[1], edges[index + 2], vdd,
                                              EDGE_START_PS * 1e-12,
                                              (EDGE_START_PS + HALF_PERIOD_PS) * 1e-12)
        trip = trip_point(transfer[1], transfer[index + 2])
        rows.append((corner, f"{temp_c:g}", f"{vdd:g}", f"{width_n:g}", f"{width_p:g}", f"{load:g}",
                     f"{tphl * 1e12:.1f}", f"{tplh * 1e12:.1f}", f"{fall * 1e12:.1f}",
                     f"{rise * 1e12:.1f}", f"{trip:.4f}"))
    print(f"inverter_delay: {corner} {temp_c:g} C {vdd:g} V done", flush=True)
    return rows


def read_wrdata_any_length(path, names):
    """Read a transient wrdata file, whose row count the simulator chooses."""
    rows = sum(1 for line in Path(path).read_text().splitlines() if line.strip()) - 1
    if rows < 10:
        raise ValueError(f"{path}: only {rows} time points")
    return read_wrdata(path, names, rows)


def main():
    parser = argparse.ArgumentParser(description="Tabulate the delay of a plain sg13_lv inverter.")
    parser.add_argument("--scratch", type=Path, help="folder for decks and logs (default: a new temporary folder)")
    parser.add_argument("--out", type=Path, default=TABLE_PATH, help="table to write")
    arguments = parser.parse_args()

    scratch = arguments.scratch or Path(tempfile.mkdtemp(prefix="inverter_delay_"))
    scratch.mkdir(parents=True, exist_ok=True)

    # Simulate the conditions, two ngspice runs at a time
    try:
        with ThreadPoolExecutor(max_workers=MAX_PARALLEL_RUNS) as pool:
            jobs = [pool.submit(characterize, scratch, *condition) for condition in CONDITIONS]
            rows = [row for job in jobs for row in job.result()]
    except (SimulationError, ValueError, OSError) as error:
        print(f"inverter_delay: FAILED: {error}", file=sys.stderr)
        return 1

    # Write the table
    header = (f"# generated by tools/inverter_delay.py: sg13_lv inverter, L = {LENGTH_UM:g} um, "
              f"PMOS {PMOS_RATIO}x NMOS, ideal {INPUT_SLEW_PS:g} ps (10-90%) input ramp; "
              f"delays at 50% of VDD, output slews 10-90%, trip point where Vout = Vin")
    arguments.out.parent.mkdir(parents=True, exist_ok=True)
    lines = [header, ",".join(COLUMNS)] + [",".join(row) for row in rows]
    arguments.out.write_text("\n".join(lines) + "\n")
    print(f"inverter_delay: wrote {arguments.out}", flush=True)

    if arguments.scratch is None:
        shutil.rmtree(scratch)
    return 0


if __name__ == "__main__":
    sys.exit(main())
