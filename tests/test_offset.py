# Offset bench search and threshold code

import math
import os
import re
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "benches"))

import offset  # noqa: E402

RESOLUTION = 0.2e-9


# Bisection

@pytest.mark.parametrize("root", [0.0, 1.234e-9, -87.65e-9, 399.9e-9])
@pytest.mark.parametrize("direction", [1, -1])
def test_bisection_finds_known_root(root, direction):
    def steep(x):
        return direction * math.tanh((x - root) / 2e-9)

    found, evaluations = offset.bisect_sign_change(steep, -400e-9, 400e-9, RESOLUTION, 14)
    print(f"root {root * 1e9:+.3f} nA, found {found * 1e9:+.3f} nA in {evaluations} evaluations")
    assert abs(found - root) <= RESOLUTION / 2
    assert evaluations <= 2 + math.ceil(math.log2(800e-9 / RESOLUTION))


def test_bisection_counts_iterations_not_time():
    calls = []

    def line(x):
        calls.append(x)
        return x - 3.3e-9

    found, evaluations = offset.bisect_sign_change(line, -400e-9, 400e-9, RESOLUTION, 14)
    assert evaluations == len(calls) == 14
    assert found == pytest.approx(3.3e-9, abs=RESOLUTION / 2)


def test_bisection_stops_at_its_limit():
    with pytest.raises(ValueError):
        offset.bisect_sign_change(lambda x: x - 1e-9, -400e-9, 400e-9, RESOLUTION, 5)


def test_bisection_root_on_a_bracket_end():
    assert offset.bisect_sign_change(lambda x: x - 1.0, 1.0, 2.0, 0.1, 10)[0] == 1.0
    assert offset.bisect_sign_change(lambda x: x - 2.0, 1.0, 2.0, 0.1, 10)[0] == 2.0


@pytest.mark.parametrize("function", [lambda x: x + 1.0, lambda x: -x - 1.0, lambda x: 5.0])
def test_bisection_without_sign_change_fails(function):
    with pytest.raises(ValueError):
        offset.bisect_sign_change(function, 0.0, 1.0, 0.01, 20)


@pytest.mark.parametrize("bad", [float("nan"), float("inf"), None, "0.1"])
def test_bisection_with_garbled_value_fails(bad):
    with pytest.raises(ValueError):
        offset.bisect_sign_change(lambda x: bad if x > 0.3 else -1.0, 0.0, 1.0, 0.01, 20)


def test_bisection_with_empty_bracket_fails():
    with pytest.raises(ValueError):
        offset.bisect_sign_change(lambda x: x, 1.0, 1.0, 0.01, 20)


# Threshold crossing

def test_crossing_rising_and_falling():
    x = np.linspace(-10, 10, 21)
    assert offset.crossing(x, x - 2.5) == pytest.approx(2.5)
    assert offset.crossing(x, 2.5 - x) == pytest.approx(2.5)


def test_crossing_with_unequal_values_in_both_orders():
    x = [0.0, 1.0, 2.0, 3.0]
    assert offset.crossing(x, [-0.4, -0.3, 0.1, 0.4]) == pytest.approx(1.75)
    assert offset.crossing(x, [0.4, 0.3, -0.1, -0.4]) == pytest.approx(1.75)


def test_crossing_on_descending_sweep():
    x = np.linspace(10, -10, 41)
    assert offset.crossing(x, np.tanh(x + 3.1)) == pytest.approx(-3.1, abs=0.05)


def test_crossing_on_a_sweep_point():
    assert offset.crossing([0.0, 1.0, 2.0], [-1.0, 0.0, 1.0]) == pytest.approx(1.0)


@pytest.mark.parametrize("x, y", [
    ([0.0, 1.0, 2.0], [1.0, 2.0, 3.0]),
    ([0.0, 1.0, 2.0], [-1.0, -2.0, -3.0]),
    ([0.0, 1.0, 2.0, 3.0], [-1.0, 1.0, -1.0, 1.0]),
    ([0.0, 1.0, 2.0], [-1.0, float("nan"), 1.0]),
    ([0.0, 2.0, 1.0], [-1.0, 1.0, 2.0]),
    ([0.0, 1.0], [-1.0, 1.0, 2.0]),
    ([0.0], [1.0]),
])
def test_crossing_refuses_bad_sweeps(x, y):
    with pytest.raises(ValueError):
        offset.crossing(x, y)


@pytest.mark.parametrize("text", [
    "",
    "i-sweep difference\n",
    "i-sweep difference\n1e-9 0.1\n2e-9 garbage\n3e-9 0.3\n",
    "i-sweep difference\n1e-9 0.1\n2e-9\n3e-9 0.3\n",
    "i-sweep difference other\n1e-9 0.1 0\n2e-9 0.2 0\n3e-9 0.3 0\n",
])
def test_garbled_sweep_file_raises(tmp_path, text):
    (tmp_path / "sweep.txt").write_text(text)
    with pytest.raises(offset.SimulationError):
        offset.read_sweep(tmp_path / "sweep.txt")


# Header rewriting

HEADER = """.lib /kit/models/cornerMOSlv.lib mos_ss
.lib /kit/models/cornerMOShv.lib mos_ss
.lib /kit/models/cornerRES.lib res_wcs
.option seed=1 method=gear reltol=1e-4
.temp -20
.param vdd=1.08
"""


def test_mismatch_header_draws_mos_at_its_seed():
    text = offset.mismatch_header(HEADER, 17)
    assert ".lib /kit/models/cornerMOSlv.lib mos_ss_mismatch\n" in text
    assert "res_wcs\n" in text
    assert ".option seed=17 method=gear reltol=1e-4" in text
    assert offset.nominal_header(text) == HEADER.replace("seed=1 ", "seed=17 ")


def test_nominal_header_drops_mismatch():
    text = HEADER.replace("mos_ss\n", "mos_ss_mismatch\n").replace("res_wcs", "res_wcs_mismatch")
    assert offset.nominal_header(text) == HEADER


def test_header_without_mos_section_is_refused():
    with pytest.raises(offset.SimulationError):
        offset.mismatch_header(".temp 27\n.param vdd=1.2\n", 3)


# ngspice session on an ideal circuit

IDEAL_DECK = """ideal divider
.param tilt=0
itilt 0 a {tilt}
ra a 0 1k
vb b 0 0.37
.end
"""


def test_session_bisection_and_sweep_on_ideal_circuit(tmp_path):
    (tmp_path / "ideal.sp").write_text(IDEAL_DECK)
    session = offset.Session(tmp_path, "ideal.sp")
    try:
        def difference(tilt):
            session.command(f"alterparam tilt={tilt:.6e}")
            session.command("reset")
            session.command("op")
            return session.value("v(a)-v(b)")

        found, evaluations = offset.bisect_sign_change(difference, 0.0, 1e-3, 1e-7, 20)
        print(f"bisection {found:.6e} A in {evaluations} operating points")
        assert found == pytest.approx(0.37e-3, abs=1e-7)

        session.command("set wr_singlescale")
        session.command("set wr_vecnames")
        session.command("dc itilt 0 1m 0.03m")
        session.command("let difference = v(a) - v(b)")
        session.command("wrdata sweep.txt difference")
        current, voltage = offset.read_sweep(tmp_path / "sweep.txt")
        assert offset.crossing(current, voltage) == pytest.approx(0.37e-3, rel=1e-6)

        for command in ("print v(nosuchnode)", "nosuchcommand"):
            with pytest.raises(offset.SimulationError):
                session.command(command)
    finally:
        session.close()


@pytest.mark.parametrize("arguments", [[], ["--tile-alone"]])
def test_bench_with_failing_simulation_exits_non_zero(tmp_path, arguments):
    (tmp_path / "header.spice").write_text(".lib nokit.lib mos_tt\n.param vdd=1.2\n")
    (tmp_path / "cells.spice").write_text((ROOT / "spice" / "desfuse_cell.spice").read_text())
    environment = dict(os.environ, SIGNOFF_HEADER=str(tmp_path / "header.spice"),
                       SIGNOFF_NETLIST=str(tmp_path / "cells.spice"), SIGNOFF_DIR=str(tmp_path / "run"))
    result = subprocess.run([sys.executable, str(ROOT / "benches" / "offset.py"), *arguments], env=environment,
                            capture_output=True, text=True, timeout=300)
    print(result.stderr[-2000:])
    assert result.returncode != 0
    assert " = " not in result.stdout + result.stderr


# Tile-alone mode

def test_arguments_select_the_tile_alone_mode():
    assert offset.parse_arguments([]).tile_alone is False
    assert offset.parse_arguments(["--tile-alone"]).tile_alone is True
    with pytest.raises(SystemExit):
        offset.parse_arguments(["--tile-only"])


FLAT_TILE = """.subckt desfuse_tile VDDA VSS VBP VBPC VBN VBNC VBST VTP ON TP TN COLPA COLNA COLPB COLNB
X0 xcella_in1 xcella_g1 xcella_d1 VSS sg13_lv_nmos w=1u
+ l=0.3u
C0 xcella_in1 VSS 1.5f
.ends
"""


def test_schematic_and_extracted_tile_are_told_apart(tmp_path):
    schematic = tmp_path / "schematic.spice"
    schematic.write_text("".join((ROOT / "spice" / f"{name}.spice").read_text()
                                 for name in ("desfuse_cell", "desfuse_restore", "desfuse_tile")))
    extracted = tmp_path / "extracted.spice"
    extracted.write_text(FLAT_TILE)
    cells = tmp_path / "cells.spice"
    cells.write_text((ROOT / "spice" / "desfuse_cell.spice").read_text())
    assert not offset.drawn_tile(schematic)
    assert offset.drawn_tile(extracted)
    assert not offset.drawn_tile(cells)
    assert offset.subcircuits(FLAT_TILE) == {"desfuse_tile": {"sg13_lv_nmos"}}


@pytest.mark.parametrize("deck", ["alone_tile_deck", "alone_cell_deck"])
def test_tile_alone_decks_hold_the_tile_only(deck):
    text = getattr(offset, deck)("header.spice", "cells.spice", offset.EXTRACTED_TILE_PROBES)
    instances = [line.split()[-1] for line in text.splitlines() if re.match(r"(?i)x\S*\s", line)
                 and "=" not in line.split()[-1]]
    print(f"{deck}: cells {instances}")
    assert instances == ["desfuse_tile"]
    assert "x1.xcella_in1" in text
    for name in ("vbp", "vbpc", "vbn", "vbnc", "vbst", "vtp"):
        assert re.search(rf"(?m)^i{name} ", text), f"no fixture current for {name}"


def test_default_decks_keep_the_bias_block():
    assert "desfuse_bias" in offset.cell_deck("header.spice", "cells.spice")
    assert "desfuse_tiltdac" in offset.tile_deck("header.spice", "cells.spice", offset.TILE_PROBES)
