# Loop bench arithmetic

import math
import os
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "benches"))

import loop  # noqa: E402

RX = 3e3
RY = 1e3
LOADING = RX / (RX + RY)
FIRST_STAGE_GAIN = 1000.0


def ideal_loop_deck(first_pole_hz, load_pole_hz=None, swapped=False):
    """Inverting transconductance stage with one pole, loaded by RY into RX (and CX for a second pole)."""
    first_cap = 1 / (2 * math.pi * first_pole_hz * 1e6)
    lines = ["ideal loop",
             f"rx loop_input 0 {RX:g}",
             "gfirst 0 first loop_input 0 1m",
             "rfirst first 0 1meg",
             f"cfirst first 0 {first_cap:.6e}",
             "eout drive 0 first 0 -1",
             f"ry drive loop_output {RY:g}"]
    if load_pole_hz:
        lines.append(f"cx loop_input 0 {(RX + RY) / (2 * math.pi * load_pole_hz * RX * RY):.6e}")
    text = "\n".join(lines) + "\n" + loop.injection_lines("ideal")
    if swapped:
        text = text.replace("iinject 0 loop_input", "iinject loop_input 0")
    return text


def exact_margin(low_frequency_gain, poles_hz):
    """Crossover and phase margin of T0 / prod(1 + s/p), by bisection on the exact magnitude."""
    def magnitude(f):
        return low_frequency_gain / math.prod(math.hypot(1, f / p) for p in poles_hz)

    low, high = 1.0, 1e13
    for _ in range(200):
        middle = math.sqrt(low * high)
        low, high = (middle, high) if magnitude(middle) > 1 else (low, middle)
    crossover = math.sqrt(low * high)
    return 180 - sum(math.degrees(math.atan(crossover / p)) for p in poles_hz), crossover


def measured_margin(tmp_path, deck):
    (tmp_path / "ideal.sp").write_text(deck)
    loop.run_ngspice(tmp_path, "ideal.sp")
    return loop.loop_margin(tmp_path, "ideal")


# Known answers

@pytest.mark.parametrize("poles", [(1e6,), (1e5, 1e8), (3e4, 2e7)])
def test_phase_margin_matches_exact_loop(tmp_path, poles):
    deck = ideal_loop_deck(poles[0], poles[1] if len(poles) > 1 else None)
    margin = measured_margin(tmp_path, deck)
    expected, crossover = exact_margin(FIRST_STAGE_GAIN * LOADING, poles)
    print(f"poles {poles}: measured {margin.phase_margin_deg:.2f} deg at {margin.crossover_hz:.4g} Hz, "
          f"exact {expected:.2f} deg at {crossover:.4g} Hz")
    assert margin.phase_margin_deg == pytest.approx(expected, abs=1.0)
    assert margin.crossover_hz == pytest.approx(crossover, rel=0.02)
    assert margin.low_frequency_gain_db == pytest.approx(20 * math.log10(FIRST_STAGE_GAIN * LOADING), abs=0.05)


def test_loading_is_not_ignored(tmp_path):
    measured_margin(tmp_path, ideal_loop_deck(1e5, 1e8))
    frequency, (loop_input, loop_output) = loop.read_complex_table(tmp_path / "ideal_voltage.txt", 2)
    voltage_only = -loop_output[0] / loop_input[0]
    assert abs(voltage_only) == pytest.approx(FIRST_STAGE_GAIN + RY / RX, rel=1e-3)
    assert abs(voltage_only) != pytest.approx(FIRST_STAGE_GAIN * LOADING, rel=0.1)


def test_swapped_injection_sign_is_not_the_same_margin(tmp_path):
    expected, _ = exact_margin(FIRST_STAGE_GAIN * LOADING, (1e5, 1e8))
    try:
        margin = measured_margin(tmp_path, ideal_loop_deck(1e5, 1e8, swapped=True))
    except loop.SimulationError as error:
        print(f"swapped sign refused: {error}")
        return
    print(f"swapped sign gives {margin}")
    assert margin is None or abs(margin.phase_margin_deg - expected) > 1.0


@pytest.mark.parametrize("crossing_phase, expected", [(-135.0, 45.0), (225.0, 45.0), (160.0, -20.0), (-200.0, -20.0)])
def test_margin_is_distance_from_minus_one(crossing_phase, expected):
    frequency = np.logspace(0, 10, 1001)
    gain_db = 100 - 20 * np.log10(frequency)
    phase = np.radians(crossing_phase) * np.log10(frequency) / 5
    margin = loop.phase_margin(frequency, 10 ** (gain_db / 20) * np.exp(1j * phase))
    assert margin.crossover_hz == pytest.approx(1e5, rel=1e-3)
    assert margin.phase_margin_deg == pytest.approx(expected, abs=0.1)


def test_margin_below_unity_is_none():
    frequency = np.logspace(0, 9, 200)
    ratio = 0.5 / (1 + 1j * frequency / 1e6)
    assert loop.phase_margin(frequency, ratio) is None


def test_positive_feedback_is_refused():
    frequency = np.logspace(0, 9, 200)
    with pytest.raises(loop.SimulationError):
        loop.phase_margin(frequency, -100 / (1 + 1j * frequency / 1e6))


def test_sweep_ending_above_unity_is_refused():
    frequency = np.logspace(0, 6, 100)
    with pytest.raises(loop.SimulationError):
        loop.phase_margin(frequency, 1e6 / (1 + 1j * frequency / 1e3))


# Missing or garbled output

def write_table(path, rows, header="frequency v(a) v(a)"):
    path.write_text(header + "\n" + "\n".join(" ".join(str(value) for value in row) for row in rows) + "\n")


def test_missing_table_raises(tmp_path):
    with pytest.raises(loop.SimulationError):
        loop.read_complex_table(tmp_path / "absent.txt", 1)


@pytest.mark.parametrize("rows, header", [
    ([], "frequency v(a) v(a)"),
    ([(1, 1, 0), (10, 1, 0), (100, "garbage", 0)], "frequency v(a) v(a)"),
    ([(1, 1, 0), (10, 1, 0), (100, "nan", 0)], "frequency v(a) v(a)"),
    ([(1, 1, 0), (10, 1), (100, 1, 0)], "frequency v(a) v(a)"),
    ([(1, 1, 0), (10, 1, 0), (5, 1, 0)], "frequency v(a) v(a)"),
    ([(1, 1, 0, 0, 0), (10, 1, 0, 0, 0), (100, 1, 0, 0, 0)], "frequency v(a) v(a) v(b) v(b)"),
    ([(1, 1, 0), (10, 1, 0), (100, 1, 0)], "time v(a) v(a)"),
])
def test_garbled_table_raises(tmp_path, rows, header):
    write_table(tmp_path / "table.txt", rows, header)
    with pytest.raises(loop.SimulationError):
        loop.read_complex_table(tmp_path / "table.txt", 1)


def test_runs_on_different_frequencies_raise(tmp_path):
    write_table(tmp_path / "x_voltage.txt", [(f, 1, 0, -10, 0) for f in (1, 10, 100)],
                "frequency v(loop_input) v(loop_input) v(loop_output) v(loop_output)")
    write_table(tmp_path / "x_current.txt", [(f, 0.5, 0) for f in (1, 10, 200)], "frequency i i")
    with pytest.raises(loop.SimulationError):
        loop.loop_margin(tmp_path, "x")


def test_ngspice_error_raises(tmp_path):
    (tmp_path / "bad.sp").write_text("bad deck\nr1 a 0 1k\nxnothing a 0 nosuchcell\n.op\n.end\n")
    with pytest.raises(loop.SimulationError):
        loop.run_ngspice(tmp_path, "bad.sp")


def run_bench(tmp_path, netlist_text):
    (tmp_path / "header.spice").write_text(".param vdd=1.2\n")
    (tmp_path / "cells.spice").write_text(netlist_text)
    environment = dict(os.environ, SIGNOFF_HEADER=str(tmp_path / "header.spice"),
                       SIGNOFF_NETLIST=str(tmp_path / "cells.spice"), SIGNOFF_DIR=str(tmp_path / "run"))
    return subprocess.run([sys.executable, str(ROOT / "benches" / "loop.py")], env=environment,
                          capture_output=True, text=True, timeout=300)


def test_bench_without_cell_exits_non_zero(tmp_path):
    result = run_bench(tmp_path, "* no cells\n")
    print(result.stderr)
    assert result.returncode != 0
    assert " = " not in result.stdout


def test_bench_with_failing_simulation_exits_non_zero(tmp_path):
    result = run_bench(tmp_path, (ROOT / "spice" / "desfuse_cell.spice").read_text())
    print(result.stderr)
    assert result.returncode != 0
    assert " = " not in result.stdout


# Break by connectivity

def renamed_cell():
    """The cell with every device renamed, in reverse order, and the followers' drain and source swapped."""
    ports, body = loop.read_subckt((ROOT / "spice" / "desfuse_cell.spice").read_text(), loop.CELL)
    devices = loop.kit_devices(body)
    nets = loop.find_cell_nets(ports, devices)
    followers = {device.name for neuron in nets.neurons for device in neuron.followers}
    lines = []
    for number, device in enumerate(devices):
        words = body[device.line].split()
        if device.name in followers:
            words[1], words[3] = words[3], words[1]
        words[0] = f"xq{number}"
        lines.append(" ".join(words))
    text = "\n".join([f".subckt {loop.CELL} {' '.join(ports)}", *reversed(lines), ".ends"])
    return loop.read_subckt(text, loop.CELL)


def test_nets_found_by_connectivity():
    ports, body = loop.read_subckt((ROOT / "spice" / "desfuse_cell.spice").read_text(), loop.CELL)
    nets = loop.find_cell_nets(ports, loop.kit_devices(body))
    assert nets.common == "VC"
    assert [neuron.input for neuron in nets.neurons] == ["IN1", "IN2"]
    assert [neuron.booster_output for neuron in nets.neurons] == ["G1", "G2"]


def test_break_survives_renamed_devices():
    ports, body = renamed_cell()
    devices = loop.kit_devices(body)
    nets = loop.find_cell_nets(ports, devices)
    assert nets.common == "VC"
    assert [neuron.input for neuron in nets.neurons] == ["IN1", "IN2"]
    text = loop.broken_subckt(ports, body, devices, loop.common_node_break(nets), "IN1")
    split = [line.split() for line in text.splitlines() if "VC_split" in line.split()[1:]]
    assert sorted(words[2] for words in split[1:]) == ["IN1", "IN2"]
    assert split[0][-3:] == ["VC", "VC_split", "IN1"]

    text = loop.broken_subckt(ports, body, devices, loop.booster_break(nets, 1), "IN1")
    split = [line.split() for line in text.splitlines() if "G2_split" in line.split()[1:]]
    assert split[0][-3:] == ["G2_split", "G2", "IN1"]
    assert [words[1:4] for words in split[1:]] == [["IN2", "G2_split", "D2"]]


def test_cell_without_common_node_is_refused():
    ports, body = loop.read_subckt((ROOT / "spice" / "desfuse_cell.spice").read_text(), loop.CELL)
    body = [line.replace(" VC VSS sg13_lv_nmos w=2u", " VCX VSS sg13_lv_nmos w=2u") if line.startswith("xm22") else line
            for line in body]
    with pytest.raises(loop.SimulationError):
        loop.find_cell_nets(ports, loop.kit_devices(body))
