# Flow bench report parser

import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases"
sys.path.insert(0, str(ROOT / "benches"))

import flow  # noqa: E402


def case(name):
    return (CASES / name).read_text()


def test_route_violations_agree():
    assert flow.route_violations(case("flow_route.log"), case("flow_route_drc.rpt")) == 3


def test_route_violations_clean():
    log = case("flow_route.log").replace("Number of violations = 3.", "Number of violations = 0.")
    assert flow.route_violations(log, "") == 0


def test_route_violations_disagree():
    log = case("flow_route.log").replace("Number of violations = 3.", "Number of violations = 0.")
    with pytest.raises(flow.ReportError, match="lists 3"):
        flow.route_violations(log, case("flow_route_drc.rpt"))


def test_route_violations_missing():
    with pytest.raises(flow.ReportError, match="no violation count"):
        flow.route_violations("[INFO DRT-0194] Start detail routing.\n", "")


def test_route_violations_unparsable():
    log = case("flow_route.log").replace("Number of violations = 3.", "Number of violations = many.")
    with pytest.raises(flow.ReportError, match="not a number"):
        flow.route_violations(log, case("flow_route_drc.rpt"))


def test_corner_slacks_good():
    slacks = flow.corner_slacks(case("flow_corners_good.rpt"))
    assert slacks[("slow", "max")] == pytest.approx(8.3599)
    assert slacks[("slow", "min")] == pytest.approx(0.3649)
    assert slacks[("fast", "max")] == pytest.approx(9.2557)
    assert slacks[("fast", "min")] == pytest.approx(0.1232)
    assert flow.worst_slack(slacks, "slow") == pytest.approx(0.3649)
    assert flow.worst_slack(slacks, "fast") == pytest.approx(0.1232)


def test_corner_slacks_violated():
    report = case("flow_corners_good.rpt").replace("22.3208   slack (MET)", "-0.0417   slack (VIOLATED)")
    slacks = flow.corner_slacks(report)
    assert slacks[("slow", "max")] == pytest.approx(-0.0417)
    assert flow.worst_slack(slacks, "slow") == pytest.approx(-0.0417)


def test_corner_slacks_missing_value():
    with pytest.raises(flow.ReportError, match="no slack for min paths at fast"):
        flow.corner_slacks(case("flow_corners_missing.rpt"))


def test_corner_slacks_missing_corner():
    report = case("flow_corners_good.rpt").split("finish fast")[0]
    with pytest.raises(flow.ReportError, match="no max paths at fast"):
        flow.corner_slacks(report)


def test_corner_slacks_unparsable():
    report = case("flow_corners_good.rpt").replace("0.1232   slack (MET)", "nan   slack (MET)")
    with pytest.raises(flow.ReportError, match="not a finite number"):
        flow.corner_slacks(report)


def test_missing_reports(tmp_path):
    with pytest.raises(flow.ReportError, match="is missing"):
        flow.measure(tmp_path)
