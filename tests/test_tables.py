# Sizing table tools

import math
import sys
from pathlib import Path

import numpy as np
import pytest

TOOLS = Path(__file__).resolve().parents[1] / "tools"
sys.path.insert(0, str(TOOLS))

import gmid_sweep  # noqa: E402
import inverter_delay  # noqa: E402
import sizing_summary  # noqa: E402

CASES = Path(__file__).resolve().parent / "cases"
HEADER = ",".join(gmid_sweep.COLUMNS)


def tiny_curve(vds=0.3, rows=None):
    rows = rows if rows is not None else sizing_summary.read_gmid_table(CASES / "gmid_tiny.csv")
    return sizing_summary.select_curve(rows, "tt", 27, "sg13_lv_nmos", 1, vds)


# gm/ID look-up

def test_gm_id_interpolates_between_points():
    point = sizing_summary.at_gm_id(tiny_curve(), 15)
    assert point["vgs"] == pytest.approx(0.45)
    assert point["id_per_w"] == pytest.approx(math.sqrt(1e-7 * 1e-6))
    assert point["gm_gds"] == pytest.approx(25)
    assert point["ft"] == pytest.approx(math.sqrt(1e8 * 1e9))


def test_gm_id_in_strong_inversion_segment():
    point = sizing_summary.at_gm_id(tiny_curve(), 7.5)
    assert point["vgs"] == pytest.approx(0.55)
    assert point["id_per_w"] == pytest.approx(math.sqrt(1e-6 * 1e-5))


def test_gm_id_outside_sweep_is_reported_missing():
    assert sizing_summary.at_gm_id(tiny_curve(), 30) is None
    assert sizing_summary.at_gm_id(tiny_curve(), 2) is None


def test_drain_voltage_selects_its_own_sweep():
    point = sizing_summary.at_gm_id(tiny_curve(vds=0.6), 15)
    assert point["id_per_w"] == pytest.approx(2 * math.sqrt(1e-7 * 1e-6))
    assert point["gm_gds"] == pytest.approx(50)


def test_row_order_does_not_matter():
    rows = sizing_summary.read_gmid_table(CASES / "gmid_tiny.csv")
    forward = sizing_summary.at_gm_id(tiny_curve(rows=rows), 15)
    backward = sizing_summary.at_gm_id(tiny_curve(rows=rows[::-1]), 15)
    assert forward == pytest.approx(backward)


# Gate voltage at a current

def test_vgs_at_current_scales_with_width():
    curve = tiny_curve()
    assert sizing_summary.vgs_at_current(curve, 4e-6, 4) == pytest.approx(0.5)
    assert sizing_summary.vgs_at_current(curve, 4 * math.sqrt(1e-7 * 1e-6), 4) == pytest.approx(0.45)
    assert sizing_summary.vgs_at_current(curve, 4e-6, 1) == pytest.approx(0.5 + 0.1 * math.log10(4))
    assert sizing_summary.vgs_at_current(curve, 1e-12, 1) is None


def test_vgs_at_current_rejects_falling_current():
    rows = sizing_summary.read_gmid_table(CASES / "gmid_tiny.csv")
    for row in rows:
        if row["vgs_v"] == 0.6:
            row["id_per_w_a_um"] = 1e-9
    with pytest.raises(ValueError):
        sizing_summary.vgs_at_current(tiny_curve(rows=rows), 1e-6, 1)


# Bad input

def test_garbled_value_raises():
    with pytest.raises(ValueError, match="not a number"):
        sizing_summary.read_gmid_table(CASES / "gmid_garbled.csv")


def test_short_row_raises():
    with pytest.raises(ValueError, match="fields"):
        sizing_summary.read_gmid_table(CASES / "gmid_short_row.csv")


def test_missing_column_raises(tmp_path):
    path = tmp_path / "no_ft.csv"
    path.write_text("corner,temp_c,device,l_um,vds_v,vgs_v,id_per_w_a_um,gm_id_per_v,gm_gds,vth_v\n"
                    "tt,27,sg13_lv_nmos,1,0.3,0.3,1e-8,25,40,0.4\n")
    with pytest.raises(ValueError, match="ft_hz"):
        sizing_summary.read_gmid_table(path)


def test_empty_value_raises(tmp_path):
    path = tmp_path / "empty.csv"
    path.write_text(HEADER + "\ntt,27,sg13_lv_nmos,1,0.3,0.3,,25,40,1e7,0.4\n")
    with pytest.raises(ValueError):
        sizing_summary.read_gmid_table(path)


def test_missing_sweep_raises():
    rows = sizing_summary.read_gmid_table(CASES / "gmid_tiny.csv")
    with pytest.raises(ValueError, match="no sweep"):
        sizing_summary.select_curve(rows, "tt", 27, "sg13_lv_nmos", 2, 0.3)


def test_missing_table_fails_the_run(tmp_path, monkeypatch):
    monkeypatch.setattr(sys, "argv", ["sizing_summary.py", "--tables", str(tmp_path),
                                      "--out", str(tmp_path / "summary.rst")])
    assert sizing_summary.main() == 1
    assert not (tmp_path / "summary.rst").exists()


# Sweep parsing

def test_op_point_rows_give_ft_and_magnitudes():
    vgs = [0.5, 0.6]
    gm = 2 * math.pi * 1e-5
    columns = [vgs, [-1e-6, -2e-6], [gm, gm], [1e-7, 2e-7], [-0.4, -0.4],
               [0.5e-15] * 2, [0.25e-15] * 2, [0.25e-15] * 2, [1e10, 1e10]]
    rows = gmid_sweep.table_rows("ss", -20, "sg13_lv_pmos", 1, 0.3, columns)
    record = dict(zip(gmid_sweep.COLUMNS, rows[1]))
    assert float(record["id_per_w_a_um"]) == pytest.approx(2e-6)
    assert float(record["gm_id_per_v"]) == pytest.approx(gm / 2e-6, rel=1e-4)
    assert float(record["gm_gds"]) == pytest.approx(gm / 2e-7, rel=1e-4)
    assert float(record["ft_hz"]) == pytest.approx(1e10, rel=1e-4)
    assert float(record["vth_v"]) == pytest.approx(0.4)


def test_op_point_without_overlap_is_caught():
    gm = 2 * math.pi * 1e-5
    columns = [[0.5], [1e-6], [gm], [1e-7], [0.4], [0.5e-15], [0.25e-15], [0.25e-15], [2e10]]
    with pytest.raises(ValueError, match="fug"):
        gmid_sweep.table_rows("tt", 27, "sg13_lv_nmos", 1, 0.3, columns)


def test_wrdata_checks(tmp_path):
    path = tmp_path / "sweep.dat"
    path.write_text(" v-sweep a b\n 0 1 2\n 0.1 nan 3\n")
    with pytest.raises(ValueError, match="non-finite"):
        gmid_sweep.read_wrdata(path, ["a", "b"], 2)
    path.write_text(" v-sweep a b\n 0 1 2\n 0.1 2 3\n")
    with pytest.raises(ValueError, match="differ"):
        gmid_sweep.read_wrdata(path, ["b", "a"], 2)
    with pytest.raises(ValueError, match="rows"):
        gmid_sweep.read_wrdata(path, ["a", "b"], 3)
    assert gmid_sweep.read_wrdata(path, ["a", "b"], 2) == [[0.0, 0.1], [1.0, 2.0], [2.0, 3.0]]


# Inverter edges

def ramp(time, start, duration, begin, end):
    return begin + (end - begin) * np.clip((time - start) / duration, 0, 1)


def test_edge_figures_known_waveform():
    time = np.arange(0, 10e-9, 1e-12)
    ramp_time = inverter_delay.RAMP_PS * 1e-12
    v_in = ramp(time, 0.2e-9, ramp_time, 0, 1) - ramp(time, 4.2e-9, ramp_time, 0, 1)
    in_rise = 0.2e-9 + ramp_time / 2
    in_fall = 4.2e-9 + ramp_time / 2
    v_out = (1 - ramp(time, in_rise + 50e-12 - 100e-12, 200e-12, 0, 1)
             + ramp(time, in_fall + 80e-12 - 150e-12, 300e-12, 0, 1))
    tphl, tplh, fall, rise = inverter_delay.edge_figures(time, v_in, v_out, 1.0, 0.2e-9, 4.2e-9)
    assert tphl == pytest.approx(50e-12, abs=0.5e-12)
    assert tplh == pytest.approx(80e-12, abs=0.5e-12)
    assert fall == pytest.approx(160e-12, abs=0.5e-12)
    assert rise == pytest.approx(240e-12, abs=0.5e-12)


def test_edge_figures_stuck_output_raises():
    time = np.arange(0, 10e-9, 1e-12)
    v_in = ramp(time, 0.2e-9, 125e-12, 0, 1) - ramp(time, 4.2e-9, 125e-12, 0, 1)
    with pytest.raises(ValueError):
        inverter_delay.edge_figures(time, v_in, np.ones_like(time), 1.0, 0.2e-9, 4.2e-9)


def test_trip_point():
    v_in = np.linspace(0, 1, 1001)
    v_out = np.clip(1.2 - 2 * v_in, 0, 1)
    assert inverter_delay.trip_point(v_in, v_out) == pytest.approx(0.4)
