#!/usr/bin/env python3
# Loop bench, double injection

import math
import os
import re
import shutil
import subprocess
import sys
from concurrent.futures import ThreadPoolExecutor
from dataclasses import dataclass
from pathlib import Path

import numpy as np

CELL = "desfuse_cell"
TILE = "desfuse_tile"
BROKEN_CELL = "desfuse_cell_loop"
KIT_DEVICES = {"sg13_lv_nmos": "nmos", "sg13_lv_pmos": "pmos"}
KIT_PINS = ("d", "g", "s", "b")
WINNER_CURRENT = 300e-9
SWEEP = "dec 40 1 1e12"
MAX_PARALLEL_RUNS = 1
RUN_MINUTES = 5
INJECTED_CURRENT = 1.0

ERROR_PATTERN = re.compile(r"^\s*(error|fatal)\b|error:|timestep too small|transient op|simulation\(s\) aborted|"
                           r"no such vector|unable to open|is not a valid|undefined parameter|too (few|many) parameters",
                           re.IGNORECASE | re.MULTILINE)


class SimulationError(RuntimeError):
    pass


def progress(text):
    print(f"loop: {text}", file=sys.stderr, flush=True)


# Netlist reading

@dataclass
class Device:
    line: int
    name: str
    kind: str
    pins: dict

    def channel(self):
        return {self.pins["d"], self.pins["s"]}


def join_continuations(text):
    """Netlist lines with continuations joined and inline comments (after ';' or '$ ') dropped."""
    lines = []
    for raw in text.splitlines():
        raw = raw.split(";")[0].split("$ ")[0]
        if raw.startswith("+") and lines:
            lines[-1] += " " + raw[1:].strip()
        else:
            lines.append(raw.rstrip())
    return lines


def read_subckt(text, name):
    lines = join_continuations(text)
    for start, line in enumerate(lines):
        words = line.split()
        if len(words) >= 2 and words[0].lower() == ".subckt" and words[1].lower() == name.lower():
            ports = [word for word in words[2:] if "=" not in word and word.lower() != "params:"]
            for end in range(start + 1, len(lines)):
                if lines[end].split()[:1] and lines[end].split()[0].lower() == ".ends":
                    return ports, lines[start + 1:end]
            raise SimulationError(f"subcircuit {name} has no .ends")
    raise SimulationError(f"subcircuit {name} not found in the netlist")


SUFFIXES = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3}


def spice_number(word):
    word = word.lower()
    for suffix, scale in SUFFIXES.items():
        if word.endswith(suffix) and not word.endswith("meg"):
            return float(word[:-1]) * scale
    return float(word)


def wiring_loads(text, ports):
    """Each cell net's wiring capacitance in the drawn tile, the larger of its two cells. The
    tile's instance lines name the nets that the cells' outputs become, and every other cell net
    is called <instance>_<net> in the extracted netlist. A schematic tile has no capacitors."""
    try:
        _, tile = read_subckt(text, TILE)
    except SimulationError:
        return {}, set()
    total = {}
    for line in tile:
        words = line.split()
        if len(words) >= 4 and words[0][0] in "cC":
            value = spice_number(words[3])
            for net in {words[1].lower(), words[2].lower()}:
                total[net] = total.get(net, 0.0) + value
    if not total:
        return {}, set()

    # Cell port nets as the schematic tile names them
    schematic = Path(__file__).resolve().parent.parent / "spice" / f"{TILE}.spice"
    _, instances = read_subckt(schematic.read_text(), TILE)
    loads, counts = {}, {}
    for line in instances:
        words = line.split()
        if not words or words[-1].lower() != CELL:
            continue
        instance, nets = words[0].lower(), words[1:-1]
        for port, net in zip(ports, nets):
            if port not in ("O1", "O2"):
                continue
            loads[port] = max(loads.get(port, 0.0), total.get(net.lower(), 0.0))
        prefix = instance + "_"
        for net, value in total.items():
            if net.startswith(prefix):
                name = net[len(prefix):].upper()
                loads[name] = max(loads.get(name, 0.0), value)
                counts[name] = counts.get(name, 0) + 1
    cells = sum(1 for line in instances if line.split() and line.split()[-1].lower() == CELL)
    complete = {name for name, count in counts.items() if count == cells}
    return loads, complete


def kit_devices(body):
    devices = []
    for number, line in enumerate(body):
        words = line.split()
        if not words or words[0][0].lower() not in "xm":
            continue
        nets = [word for word in words[1:] if "=" not in word]
        model = nets[-1].lower() if nets else ""
        if model in KIT_DEVICES:
            if len(nets) != len(KIT_PINS) + 1:
                raise SimulationError(f"{words[0]}: {len(nets) - 1} nets for a four-pin kit device")
            devices.append(Device(number, words[0], KIT_DEVICES[model], dict(zip(KIT_PINS, nets[:-1]))))
    return devices


@dataclass
class Neuron:
    input: str
    booster_output: str
    cascodes: list
    followers: list
    follower_drain: str


@dataclass
class CellNets:
    common: str
    neurons: list


def find_cell_nets(ports, devices):
    ground = ports[1]
    nmos = [device for device in devices if device.kind == "nmos"]

    # Pair each cascode with its booster
    cascodes_by_net = {}
    for cascode in nmos:
        for booster in nmos:
            if (booster is not cascode and booster.pins["g"] in cascode.channel()
                    and cascode.pins["g"] in booster.channel() and ground in booster.channel()
                    and cascode.pins["g"] != ground and booster.pins["g"] != ground):
                others = cascode.channel() - {booster.pins["g"]}
                if len(others) != 1:
                    continue
                key = (others.pop(), cascode.pins["g"])
                cascodes_by_net.setdefault(key, [])
                if cascode not in cascodes_by_net[key]:
                    cascodes_by_net[key].append(cascode)
    if len(cascodes_by_net) != 2:
        raise SimulationError(f"found {len(cascodes_by_net)} regulated cascodes in {CELL}, expected 2")

    # Find each neuron's followers
    neurons = []
    for (input_net, booster_output), cascodes in cascodes_by_net.items():
        followers = [device for device in nmos if device.pins["g"] == input_net and ground not in device.channel()
                     and device not in cascodes]
        neurons.append(Neuron(input_net, booster_output, cascodes, followers, ""))
    shared = set.intersection(*({net for device in neuron.followers for net in device.channel()} for neuron in neurons))
    if len(shared) != 1:
        raise SimulationError(f"the followers of the two neurons share {len(shared)} nets, expected one common node")
    common = shared.pop()
    for neuron in neurons:
        drains = {net for device in neuron.followers for net in device.channel()} - {common}
        if len(drains) != 1:
            raise SimulationError(f"neuron at {neuron.input}: followers reach {len(drains)} nets besides the common node")
        neuron.follower_drain = drains.pop()

    # Order the neurons by output
    outputs = ports[-2:]
    ordered = []
    for output in outputs:
        drivers = {device.pins["g"] for device in devices if device.kind == "pmos" and output in device.channel()}
        matches = [neuron for neuron in neurons if neuron.follower_drain in drivers]
        if len(matches) != 1:
            raise SimulationError(f"output {output} is driven by {len(matches)} neurons' comparators, expected 1")
        ordered.append(matches[0])
    return CellNets(common, ordered)


# Loop breaks

@dataclass
class Break:
    net: str
    moved: list
    moved_is_input: bool


def common_node_break(nets):
    moved = [(device, pin) for neuron in nets.neurons for device in neuron.followers
             for pin in ("d", "s") if device.pins[pin] == nets.common]
    return Break(nets.common, moved, moved_is_input=False)


def booster_break(nets, index):
    neuron = nets.neurons[index]
    moved = [(device, "g") for device in neuron.cascodes]
    return Break(neuron.booster_output, moved, moved_is_input=True)


def broken_subckt(ports, body, devices, cut, probe):
    """The cell with one net split; its new ports are the loop input side, the loop output side and the probe."""
    split = f"{cut.net}_split"
    lines = list(body)
    for device, pin in cut.moved:
        words = lines[device.line].split()
        nets = [index for index, word in enumerate(words[1:], start=1) if "=" not in word]
        words[nets[KIT_PINS.index(pin)]] = split
        lines[device.line] = " ".join(words)
    loop_input, loop_output = (split, cut.net) if cut.moved_is_input else (cut.net, split)
    header = f".subckt {BROKEN_CELL} {' '.join(ports)} {loop_input} {loop_output} {probe}"
    return "\n".join([header, *lines, f".ends {BROKEN_CELL}", ""])


# Deck

def injection_lines(prefix):
    return f"""* double injection at the break
vinject loop_input loop_output dc 0 ac 1
iinject 0 loop_input dc 0 ac 0

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
option numdgt=12
ac {SWEEP}
wrdata {prefix}_voltage.txt v(loop_input) v(loop_output)
alter vinject acmag=0
alter iinject acmag={INJECTED_CURRENT:g}
ac {SWEEP}
wrdata {prefix}_current.txt vinject#branch
.endc
.end
"""


def loop_deck(header, netlist, broken_file, winner, prefix):
    tilt = f"{WINNER_CURRENT:g}" if winner else "0"
    return f"""desfuse loop by double injection
.include {header}
.include {netlist}
.include {broken_file}

* supply and reference
vdda vdda 0 {{vdd}}
iref 0 iref 2u
rref iref 0 10meg
cref iref 0 0.5p
xbias vdda 0 iref vbp vbpc vbn vbnc vbst bias_ok desfuse_bias

* cell on, no tilt devices, restore stage on columns pulled up to the supply
von on 0 {{vdd}}
xcell vdda 0 vbp vbpc vbn vbnc vbst vdda on 0 0 o1 o2 loop_input loop_output in1 {BROKEN_CELL}
xrestore vdda 0 o1 o2 on colp coln desfuse_restore
rcolp colp vdda 100k
rcoln coln vdda 100k
iwinner 0 in1 {tilt}

""" + injection_lines(prefix)


# Return ratio

def read_complex_table(path, vectors):
    path = Path(path)
    if not path.is_file():
        raise SimulationError(f"{path.name} missing")
    rows = [line.split() for line in path.read_text(errors="replace").splitlines() if line.strip()]
    if len(rows) < 3:
        raise SimulationError(f"{path.name}: {max(len(rows) - 1, 0)} data rows")
    columns = 1 + 2 * vectors
    if len(rows[0]) != columns or rows[0][0].lower() != "frequency":
        raise SimulationError(f"{path.name}: header {' '.join(rows[0])} does not hold {vectors} complex vectors")
    try:
        data = np.array([[float(field) for field in row] for row in rows[1:]])
    except ValueError as error:
        raise SimulationError(f"{path.name}: {error}") from None
    if data.ndim != 2 or data.shape[1] != columns:
        raise SimulationError(f"{path.name}: rows of unequal length")
    if not np.all(np.isfinite(data)):
        raise SimulationError(f"{path.name}: non-finite values")
    frequency = data[:, 0]
    if np.any(frequency <= 0) or np.any(np.diff(frequency) <= 0):
        raise SimulationError(f"{path.name}: frequencies not rising")
    return frequency, [data[:, 1 + 2 * k] + 1j * data[:, 2 + 2 * k] for k in range(vectors)]


def return_ratio(loop_input_voltage, loop_output_voltage, source_current, injected=INJECTED_CURRENT):
    """Middlebrook's general result T = (Tv Ti - 1) / (Tv + Ti + 2), from the voltage run and the current run."""
    voltage_ratio = -loop_output_voltage / loop_input_voltage
    output_current = source_current
    input_current = injected - source_current
    current_ratio = output_current / input_current
    return (voltage_ratio * current_ratio - 1) / (voltage_ratio + current_ratio + 2)


@dataclass
class Margin:
    phase_margin_deg: float
    crossover_hz: float
    low_frequency_gain_db: float
    peak_phase_deg: float


def phase_margin(frequency, ratio):
    """Worst margin over the unity crossings, or None when the ratio stays below unity."""
    magnitude = np.abs(ratio)
    if np.any(magnitude == 0):
        raise SimulationError("return ratio is exactly zero somewhere")
    phase = np.degrees(np.unwrap(np.angle(ratio)))
    phase -= 360 * round(phase[0] / 360)
    if abs(phase[0]) > 90:
        raise SimulationError(f"return ratio phase {phase[0]:.1f} deg at {frequency[0]:g} Hz: not a negative-feedback loop")
    if magnitude[-1] >= 1:
        raise SimulationError(f"return ratio still {magnitude[-1]:.3g} at {frequency[-1]:g} Hz")
    gain_db = 20 * np.log10(magnitude)

    # Interpolate each crossing in log frequency
    margins = []
    for k in np.nonzero((gain_db[:-1] >= 0) != (gain_db[1:] >= 0))[0]:
        fraction = gain_db[k] / (gain_db[k] - gain_db[k + 1])
        log_f = math.log10(frequency[k]) + fraction * (math.log10(frequency[k + 1]) - math.log10(frequency[k]))
        crossing_phase = phase[k] + fraction * (phase[k + 1] - phase[k])
        margins.append((180 + crossing_phase, 10 ** log_f, k))
    if not margins:
        return None

    # Take the margin as the distance from -1, since a phase that has risen past +180 deg (a right-half-plane
    # pole of the return ratio at this break) has already encircled -1 once
    worst, crossover, index = min(((margin + 180) % 360 - 180, f, k) for margin, f, k in margins)
    return Margin(worst, crossover, gain_db[0], float(np.max(phase[:index + 1])))


# Runs

def ngspice_environment(run_dir):
    environment = dict(os.environ)
    environment["PDK"] = "ihp-sg13g2"
    if "SPICE_USERINIT_DIR" not in environment:
        spiceinit = Path(environment["PDK_ROOT"]) / "ihp-sg13g2" / "libs.tech" / "ngspice" / ".spiceinit"
        shutil.copy(spiceinit, run_dir / ".spiceinit")
    return environment


def run_ngspice(run_dir, deck_name):
    log_path = run_dir / (Path(deck_name).stem + ".log")
    with open(log_path, "w") as log:
        try:
            result = subprocess.run(["ngspice", "-b", deck_name], cwd=run_dir, stdout=log, stderr=subprocess.STDOUT,
                                    env=ngspice_environment(run_dir), timeout=60 * RUN_MINUTES)
        except subprocess.TimeoutExpired:
            raise SimulationError(f"{deck_name} ran longer than {RUN_MINUTES} minutes") from None
    text = log_path.read_text(errors="replace")
    match = ERROR_PATTERN.search(text)
    if result.returncode != 0 or match:
        reason = match.group(0).strip() if match else f"exit code {result.returncode}"
        raise SimulationError(f"ngspice failed on {deck_name} ({reason}); see {log_path}")


def loop_margin(run_dir, prefix):
    frequency, (loop_input, loop_output) = read_complex_table(run_dir / f"{prefix}_voltage.txt", 2)
    current_frequency, (source_current,) = read_complex_table(run_dir / f"{prefix}_current.txt", 1)
    if len(frequency) != len(current_frequency) or not np.allclose(frequency, current_frequency, rtol=1e-9):
        raise SimulationError(f"{prefix}: the two injection runs have different frequencies")
    return phase_margin(frequency, return_ratio(loop_input, loop_output, source_current))


def measure(run_dir, name, deck):
    deck_name = f"loop_{name}.sp"
    (run_dir / deck_name).write_text(deck)
    progress(f"{name} running")
    run_ngspice(run_dir, deck_name)
    margin = loop_margin(run_dir, name)
    if margin is None:
        progress(f"{name}: return ratio below unity at every frequency")
    else:
        progress(f"{name}: {margin.phase_margin_deg:.1f} deg at {margin.crossover_hz / 1e6:.1f} MHz, "
                 f"low-frequency gain {margin.low_frequency_gain_db:.1f} dB, phase peak {margin.peak_phase_deg:.0f} deg")
    return margin


def main():
    header = os.environ["SIGNOFF_HEADER"]
    netlist = Path(os.environ["SIGNOFF_NETLIST"]).resolve()
    run_dir = Path(os.environ["SIGNOFF_DIR"])
    run_dir.mkdir(parents=True, exist_ok=True)
    progress(f"corner {os.environ.get('SIGNOFF_CORNER', '?')}")

    # Find the loops
    text = Path(netlist).read_text(errors="replace")
    ports, body = read_subckt(text, CELL)
    if len(ports) != 13:
        raise SimulationError(f"{CELL} has {len(ports)} ports, expected 13")

    # Add the drawn tile's wiring of each cell net as a capacitor to ground
    loads, complete = wiring_loads(text, ports)
    devices = kit_devices(body)
    nets = find_cell_nets(ports, devices)
    if loads:
        loop_nets = [nets.common] + [net for neuron in nets.neurons
                                     for net in (neuron.input, neuron.booster_output, neuron.follower_drain)]
        missing = [net for net in loop_nets if net.upper() not in complete]
        if missing:
            raise SimulationError(f"the extracted {TILE} names no wiring of {', '.join(missing)}; "
                                  "each cell net needs its label in the layout")
        largest = sorted(loads.items(), key=lambda item: -item[1])[:6]
        progress("wiring from the extracted tile, largest " +
                 ", ".join(f"{net} {value * 1e15:.1f} fF" for net, value in largest))
        body = body + [f"cwire_{net.lower()} {net} {ports[1]} {value:.4g}" for net, value in sorted(loads.items())]
    else:
        progress("no extracted tile in the netlist, so the schematic cell alone is judged")
    probe = nets.neurons[0].input
    progress(f"common node {nets.common}, inputs {nets.neurons[0].input} {nets.neurons[1].input}, "
             f"booster outputs {nets.neurons[0].booster_output} {nets.neurons[1].booster_output}")

    # Write one deck per loop and state
    cases = [("common_balance", common_node_break(nets), False, True),
             ("common_winner", common_node_break(nets), True, True),
             ("booster_winner", booster_break(nets, 0), True, True),
             ("booster_loser", booster_break(nets, 1), True, False)]
    decks = {}
    for name, cut, winner, required in cases:
        broken_file = run_dir / f"cell_{name}.spice"
        broken_file.write_text(broken_subckt(ports, body, devices, cut, probe))
        decks[name] = (loop_deck(header, netlist, broken_file.name, winner, name), required)

    # Run one at a time
    with ThreadPoolExecutor(max_workers=MAX_PARALLEL_RUNS) as pool:
        futures = {name: pool.submit(measure, run_dir, name, deck) for name, (deck, _) in decks.items()}
        margins = {name: future.result() for name, future in futures.items()}

    # Check and report the margins
    for name, (_, required) in decks.items():
        if margins[name] is None and required:
            raise SimulationError(f"{name}: no unity crossover, so the break missed the loop")
    found = {name: margin for name, margin in margins.items() if margin is not None}
    print(f"wiring_ff = {sum(loads.values()) * 1e15:.1f}")
    for name, margin in found.items():
        print(f"pm_{name}_deg = {margin.phase_margin_deg:.2f}")
        print(f"crossover_{name}_mhz = {margin.crossover_hz / 1e6:.2f}")
        print(f"gain_{name}_db = {margin.low_frequency_gain_db:.2f}")
    print(f"pm_deg = {min(margin.phase_margin_deg for margin in found.values()):.2f}")

if __name__ == "__main__":
    try:
        main()
    except (SimulationError, KeyError, OSError) as error:
        print(f"loop: failed: {error}", file=sys.stderr)
        sys.exit(1)
