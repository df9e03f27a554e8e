# Crossing summary

import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "tools"))

import crossings_summary  # noqa: E402

RUN_LOG = """\
Circuit: desfuse_bias block bench
ith_on              =  1.064900e-06
iref_threshold_ua = 1.06490e+00
vbpc_hi             =  4.710530e-01 at=  5.805864e-07
settle_ns = 2.913e+02
settle_ns = 3.1e+02
Note: no figure here = none
"""

SIGNOFF_LOG = """\
blk_bias slow_cold_high: settle_ns=291.3, bias_ok_on=1
blk_bias fast_hot_low: 1 of 1 runs failed: ngspice stopped; see build/x/run.log
Not a sign-off. Schematic of desfuse_bias; runs in build/x/spec
"""


def test_figures_come_from_the_logs(tmp_path):
    (tmp_path / "run.log").write_text(RUN_LOG)
    (tmp_path / "post.log").write_text("kept_wrong = 0\n")
    found = crossings_summary.figures(tmp_path)
    assert found["iref_threshold_ua"] == [1.0649]
    assert found["vbpc_hi"] == [0.471053]
    assert found["settle_ns"] == [291.3, 310.0]
    assert found["kept_wrong"] == [0.0]
    assert "figure" not in found


def test_failed_runs_are_found_by_corner(tmp_path):
    log = tmp_path / "blk_bias.log"
    log.write_text(SIGNOFF_LOG)
    broken = crossings_summary.failures("blk_bias", log)
    assert list(broken) == ["fast_hot_low"]


def test_table_puts_crossings_in_order():
    runs = {"fast_hot_low": {"a": [2.0]}, "slow_cold_high": {"a": [1.0], "b": [3.0, 4.0]}}
    lines = crossings_summary.table("blk_bias", runs)
    assert lines[0] == "| blk_bias | slow_cold_high | fast_hot_low |"
    assert lines[3] == "| b | 3..4 | -- |"


def test_sample_folders_belong_to_their_crossing():
    assert crossings_summary.corner_of("fast_hot_low_sample_2") == "fast_hot_low"
    assert crossings_summary.corner_of("slow_cold_high") == "slow_cold_high"
    assert crossings_summary.corner_of("tt") == "tt"


def test_only_the_broken_sample_fails(tmp_path, monkeypatch):
    monkeypatch.setattr(crossings_summary, "ROOT", tmp_path)
    spec = tmp_path / "build" / "crossings" / "row_mismatch" / "spec" / "row"
    for corner in crossings_summary.CORNERS:
        for sample in (1, 2):
            folder = spec / f"{corner}_sample_{sample}"
            folder.mkdir(parents=True)
            (folder / "run.log").write_text("t_valid_ns = 765.4\n")
    broken = spec / "slow_cold_high_sample_2" / "run.log"
    broken.write_text("tran simulation(s) aborted\nt_valid_ns = 765.5\n")
    (tmp_path / "build" / "crossings" / "row_mismatch.log").write_text(
        "row slow_cold_high mismatch: 1 of 2 runs failed: ngspice: Timestep too small; "
        "see build/crossings/row_mismatch/spec/row/slow_cold_high_sample_2/run.log\n")
    monkeypatch.setattr(crossings_summary, "commit", lambda: "abc1234")
    monkeypatch.setattr(sys, "argv", ["crossings_summary", "row_mismatch"])
    try:
        crossings_summary.main()
    except SystemExit as stop:
        assert "1 runs failed" in str(stop)
    else:
        raise AssertionError("a broken run passed")
    summary = (tmp_path / "build" / "crossings" / "summary.md").read_text()
    assert "row_mismatch slow_cold_high_sample_2:" in summary
    assert "row_mismatch slow_cold_high_sample_1:" not in summary
