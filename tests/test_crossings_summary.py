# Crossing summary

import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "tools"))

import crossings_summary  # noqa: E402

LOG = """\
blk_bias slow_cold_high: settle_ns=212.5, bias_ok_on=1
blk_bias fast_hot_low: 1 of 1 runs failed: ngspice stopped; see build/x/run.log
blk_bias slow_passives_fast mismatch: settle_ns=200..230(sigma 21.2), bias_ok_on=1
Not a sign-off. Schematic of desfuse_bias; runs in build/x/spec
"""


def test_figures_are_read_per_corner(tmp_path):
    log = tmp_path / "blk_bias.log"
    log.write_text(LOG)
    runs, other = crossings_summary.read_log("blk_bias", log)
    assert runs[("slow_cold_high", "")] == {"settle_ns": "212.5", "bias_ok_on": "1"}
    assert runs[("slow_passives_fast", "mismatch")]["settle_ns"] == "200..230(sigma 21.2)"


def test_failed_run_gives_no_figures(tmp_path):
    log = tmp_path / "blk_bias.log"
    log.write_text(LOG)
    runs, other = crossings_summary.read_log("blk_bias", log)
    assert ("fast_hot_low", "") not in runs
    assert any("runs failed" in line for line in other)


def test_table_puts_crossings_in_order():
    runs = {("fast_hot_low", ""): {"a": "2"}, ("slow_cold_high", ""): {"a": "1", "b": "3"}}
    lines = crossings_summary.table("blk_bias", runs)
    assert lines[0] == "| blk_bias | slow_cold_high | fast_hot_low |"
    assert lines[3] == "| b | 3 | -- |"
