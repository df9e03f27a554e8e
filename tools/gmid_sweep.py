#!/usr/bin/env python3
# gm/ID tables of the sg13_lv devices

import argparse
import math
import os
import re
import shutil
import subprocess
import sys
import tempfile
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
TABLE_DIR = ROOT / "doc" / "tables"

CORNERS = (("tt", 27.0), ("ss", -20.0), ("ff", 105.0))
DEVICES = ("sg13_lv_nmos", "sg13_lv_pmos")
LENGTHS_UM = (0.13, 0.5, 1.0, 2.0, 4.0)
DRAIN_VOLTAGES = (0.3, 0.6)
WIDTH_UM = 1.0
VGS_STOP = 1.32
VGS_STEP = 0.02
MAX_PARALLEL_RUNS = 2

OP_QUANTITIES = ("ids", "gm", "gds", "vth", "cgg", "cgsol", "cgdol", "fug")
COLUMNS = ("corner", "temp_c", "device", "l_um", "vds_v", "vgs_v", "id_per_w_a_um",
           "gm_id_per_v", "gm_gds", "ft_hz", "vth_v")
ERROR_PATTERN = re.compile(r"^\s*(error|fatal)|timestep too small|singular matrix|no such file",
                           re.IGNORECASE | re.MULTILINE)


class SimulationError(RuntimeError):
    pass


def sweep_points():
    return int(round(VGS_STOP / VGS_STEP)) + 1


def instances():
    """Yield (instance name, device, L in um, |Vds|) for every swept transistor."""
    for device in DEVICES:
        prefix = "xn" if device.endswith("nmos") else "xp"
        for length_index, length in enumerate(LENGTHS_UM):
            for drain_index, vds in enumerate(DRAIN_VOLTAGES):
                yield f"{prefix}{length_index}{drain_index}", device, length, vds


def op_vector(instance, device, quantity):
    return f"@n.{instance}.n{device}[{quantity}]"


def data_file(instance):
    return f"{instance}.dat"


def write_deck(path, corner, temp_c):
    lines = [f"gm/ID sweep of sg13_lv devices at {corner}, {temp_c:g} C",
             f".lib cornerMOSlv.lib mos_{corner}",
             f".temp {temp_c:g}",
             ".options num_threads=1",
             "vg g 0 0",
             "* PMOS gate follows the NMOS gate with opposite sign, so one sweep covers both",
             "egp gp 0 g 0 -1"]
    # Place one device per length and drain voltage
    for instance, device, length, vds in instances():
        drain = f"d_{instance}"
        if device.endswith("nmos"):
            lines.append(f"v_{instance} {drain} 0 {vds:g}")
            lines.append(f"{instance} {drain} g 0 0 {device} w={WIDTH_UM:g}u l={length:g}u")
        else:
            lines.append(f"v_{instance} {drain} 0 {-vds:g}")
            lines.append(f"{instance} {drain} gp 0 0 {device} w={WIDTH_UM:g}u l={length:g}u")

    # Save only the op-point values, one file per device
    lines += [".control", "set num_threads=1", "set wr_singlescale", "set wr_vecnames",
              "option numdgt=7"]
    vectors = [op_vector(i, d, q) for i, d, _, _ in instances() for q in OP_QUANTITIES]
    lines.append("save " + " ".join(vectors))
    lines.append(f"dc vg 0 {VGS_STOP:g} {VGS_STEP:g}")
    for instance, device, _, _ in instances():
        names = " ".join(op_vector(instance, device, q) for q in OP_QUANTITIES)
        lines.append(f"wrdata {data_file(instance)} {names}")
    lines += [".endc", ".end", ""]
    path.write_text("\n".join(lines))


def read_wrdata(path, expected_names, expected_rows):
    """Return the columns of an ngspice wrdata file, checked against the expected vectors."""
    text = Path(path).read_text()
    rows = [line.split() for line in text.splitlines() if line.strip()]
    if not rows:
        raise ValueError(f"{path}: empty")
    header = rows[0]
    names = [name.lower() for name in header[1:]]
    if names != [name.lower() for name in expected_names]:
        raise ValueError(f"{path}: vectors {header[1:]} differ from {list(expected_names)}")
    body = rows[1:]
    if len(body) != expected_rows:
        raise ValueError(f"{path}: {len(body)} rows, expected {expected_rows}")

    # Convert every field, refusing anything that is not a finite number
    columns = [[] for _ in header]
    for number, row in enumerate(body, start=2):
        if len(row) != len(header):
            raise ValueError(f"{path}:{number}: {len(row)} fields, expected {len(header)}")
        for index, field in enumerate(row):
            value = float(field)
            if not math.isfinite(value):
                raise ValueError(f"{path}:{number}: non-finite value {field}")
            columns[index].append(value)
    return columns


def table_rows(corner, temp_c, device, length, vds, columns):
    """Turn one instance's op-point columns into table rows (PMOS as magnitudes)."""
    vgs_sweep = columns[0]
    quantity = dict(zip(OP_QUANTITIES, columns[1:]))
    rows = []
    for point, vgs in enumerate(vgs_sweep):
        ids = abs(quantity["ids"][point])
        gm = quantity["gm"][point]
        gds = quantity["gds"][point]
        gate_cap = quantity["cgg"][point] + quantity["cgsol"][point] + quantity["cgdol"][point]
        if ids <= 0 or gm <= 0 or gds <= 0 or gate_cap <= 0:
            raise ValueError(f"{device} L={length} Vds={vds} Vgs={vgs}: "
                             f"non-positive ids {ids}, gm {gm}, gds {gds} or Cgg {gate_cap}")

        # Check fT against the model's own unity-gain frequency
        ft = gm / (2 * math.pi * gate_cap)
        fug = quantity["fug"][point]
        if abs(ft - fug) > 0.01 * fug:
            raise ValueError(f"{device} L={length} Vds={vds} Vgs={vgs}: "
                             f"fT {ft:.4g} disagrees with fug {fug:.4g}")

        rows.append((corner, f"{temp_c:g}", device, f"{length:g}", f"{vds:g}", f"{vgs:.3f}",
                     f"{ids / WIDTH_UM:.5g}", f"{gm / ids:.5g}", f"{gm / gds:.5g}",
                     f"{ft:.5g}", f"{abs(quantity['vth'][point]):.5g}"))
    return rows


def ngspice_environment():
    if "PDK_ROOT" not in os.environ:
        raise SimulationError("PDK_ROOT is not set")
    environment = dict(os.environ)
    environment["PDK"] = "ihp-sg13g2"
    return environment


def spiceinit_path():
    path = Path(os.environ["PDK_ROOT"]) / "ihp-sg13g2" / "libs.tech" / "ngspice" / ".spiceinit"
    if not path.is_file():
        raise SimulationError(f"{path} not found")
    return path


def run_ngspice(run_dir, deck_name):
    """Run one batch deck in its folder; raise on a non-zero exit or an error in the log."""
    log_path = run_dir / (Path(deck_name).stem + ".log")
    with open(log_path, "w") as log:
        result = subprocess.run(["ngspice", "-b", deck_name], cwd=run_dir, stdout=log,
                                stderr=subprocess.STDOUT, env=ngspice_environment())
    log_text = log_path.read_text(errors="replace")
    match = ERROR_PATTERN.search(log_text)
    if result.returncode != 0 or match:
        reason = match.group(0).strip() if match else f"exit code {result.returncode}"
        raise SimulationError(f"ngspice failed on {run_dir / deck_name} ({reason}); see {log_path}")
    return log_text


def sweep_corner(scratch, corner, temp_c):
    run_dir = scratch / f"gmid_{corner}"
    run_dir.mkdir(parents=True, exist_ok=True)
    shutil.copy(spiceinit_path(), run_dir / ".spiceinit")
    write_deck(run_dir / "sweep.cir", corner, temp_c)
    print(f"gmid_sweep: {corner} {temp_c:g} C running", flush=True)
    run_ngspice(run_dir, "sweep.cir")

    # Collect the rows of every device
    rows = []
    for instance, device, length, vds in instances():
        names = [op_vector(instance, device, q) for q in OP_QUANTITIES]
        columns = read_wrdata(run_dir / data_file(instance), names, sweep_points())
        rows += table_rows(corner, temp_c, device, length, vds, columns)
    print(f"gmid_sweep: {corner} {temp_c:g} C done, {len(rows)} points", flush=True)
    return rows


def write_table(path, corner, temp_c, rows):
    header = (f"# generated by tools/gmid_sweep.py: sg13_lv devices at mos_{corner}, {temp_c:g} C, "
              f"W = {WIDTH_UM:g} um, Vsb = 0; PMOS voltages and currents are magnitudes; "
              f"fT = gm / (2 pi (cgg + cgsol + cgdol))")
    lines = [header, ",".join(COLUMNS)] + [",".join(row) for row in rows]
    path.write_text("\n".join(lines) + "\n")


def main():
    parser = argparse.ArgumentParser(description="Sweep gm/ID tables of the sg13_lv devices.")
    parser.add_argument("--scratch", type=Path, help="folder for decks and logs (default: a new temporary folder)")
    parser.add_argument("--out", type=Path, default=TABLE_DIR, help="folder for the tables")
    arguments = parser.parse_args()

    scratch = arguments.scratch or Path(tempfile.mkdtemp(prefix="gmid_sweep_"))
    scratch.mkdir(parents=True, exist_ok=True)
    arguments.out.mkdir(parents=True, exist_ok=True)

    # Sweep the corners, two ngspice runs at a time
    try:
        with ThreadPoolExecutor(max_workers=MAX_PARALLEL_RUNS) as pool:
            jobs = [(corner, temp_c, pool.submit(sweep_corner, scratch, corner, temp_c))
                    for corner, temp_c in CORNERS]
            results = [(corner, temp_c, job.result()) for corner, temp_c, job in jobs]
    except (SimulationError, ValueError, OSError) as error:
        print(f"gmid_sweep: FAILED: {error}", file=sys.stderr)
        return 1

    # Write one table a corner
    for corner, temp_c, rows in results:
        path = arguments.out / f"gmid_{corner}.csv"
        write_table(path, corner, temp_c, rows)
        print(f"gmid_sweep: wrote {path}", flush=True)

    if arguments.scratch is None:
        shutil.rmtree(scratch)
    return 0


if __name__ == "__main__":
    sys.exit(main())
