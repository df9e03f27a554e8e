#!/usr/bin/env python3
# Offset bench, trim search and mismatch

import argparse
import math
import os
import queue
import re
import shutil
import subprocess
import sys
import threading
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parents[1]
TILE = ROOT / "spice" / "desfuse_tile.spice"
TILE_PROBES = ("x1.xcella.in1", "x1.xcella.in2")
EXTRACTED_TILE_PROBES = ("x1.xcella_in1", "x1.xcella_in2")
CELL_PROBES = ("xcell.in1", "xcell.in2")

ON_DELAY = 10e-9
ON_EDGE = 1e-9
READ_TIME = 50e-9
SAMPLE_AFTER_ON = 45e-9
EQUALIZER_MARGIN = 10e-9
TRAN_STEP = 0.01e-9
TRAN_MAX_STEP = 0.2e-9

TILT_RANGE = 400e-9
TILT_RESOLUTION = 0.2e-9
BISECTION_LIMIT = 14

SEEDS = range(1, 65)
THRESHOLD_RANGE = 3e-6
COARSE_STEP = 20e-9
FINE_STEP = 0.5e-9

MAX_PARALLEL_RUNS = 1
COMMAND_SECONDS = 300
DONE_MARKER = "offset-bench-command-done"

ERROR_PATTERN = re.compile(r"^\s*(error|fatal)\b|error:|timestep too small|transient op|simulation\(s\) aborted|"
                           r"no such vector|unable to open|is not a valid|undefined parameter|too (few|many) parameters|"
                           r"no such command|is not available",
                           re.IGNORECASE | re.MULTILINE)


class SimulationError(RuntimeError):
    pass


def progress(text):
    print(f"offset: {text}", file=sys.stderr, flush=True)


# Search arithmetic

def bisect_sign_change(function, low, high, resolution, limit):
    """The sign change of function in [low, high] to resolution, and the evaluations spent."""
    if not low < high:
        raise ValueError(f"empty bracket [{low:g}, {high:g}]")
    value_low, value_high = checked(function(low), low), checked(function(high), high)
    evaluations = 2
    if value_low == 0:
        return low, evaluations
    if value_high == 0:
        return high, evaluations
    if (value_low > 0) == (value_high > 0):
        raise ValueError(f"no sign change between {low:g} ({value_low:g}) and {high:g} ({value_high:g})")

    # Halve the bracket, limited by count
    for _ in range(limit):
        if high - low <= resolution:
            return 0.5 * (low + high), evaluations
        middle = 0.5 * (low + high)
        value = checked(function(middle), middle)
        evaluations += 1
        if value == 0:
            return middle, evaluations
        if (value > 0) == (value_low > 0):
            low, value_low = middle, value
        else:
            high = middle
    if high - low <= resolution:
        return 0.5 * (low + high), evaluations
    raise ValueError(f"bracket still {high - low:g} wide after {limit} halvings")


def checked(value, point):
    if not isinstance(value, (int, float)) or not math.isfinite(value):
        raise ValueError(f"no finite value at {point:g}: {value!r}")
    return float(value)


def sign_change(x, y):
    x, y = np.asarray(x, dtype=float), np.asarray(y, dtype=float)
    if x.ndim != 1 or x.shape != y.shape or len(x) < 2:
        raise ValueError(f"sweep of {x.shape} and {y.shape} points")
    if not (np.all(np.isfinite(x)) and np.all(np.isfinite(y))):
        raise ValueError("non-finite sweep values")
    steps = np.diff(x)
    if not (np.all(steps > 0) or np.all(steps < 0)):
        raise ValueError("sweep variable not monotonic")
    signs = np.sign(y)
    changes = [k for k in range(len(y) - 1) if signs[k] != signs[k + 1] and signs[k] != 0]
    if not changes:
        raise ValueError(f"no sign change over {x.min():g} to {x.max():g}")
    if len(changes) > 1:
        raise ValueError(f"{len(changes)} sign changes at {', '.join(f'{x[k]:g}' for k in changes)}")
    return changes[0]


def crossing(x, y):
    """The x at which y changes sign, interpolated linearly; x may run either way."""
    k = sign_change(x, y)
    x, y = np.asarray(x, dtype=float), np.asarray(y, dtype=float)
    if y[k + 1] == 0:
        return float(x[k + 1])
    return float(x[k] + (x[k + 1] - x[k]) * y[k] / (y[k] - y[k + 1]))


# Header and deck

def nominal_header(text):
    return re.sub(r"(?im)^(\.lib\s+\S+\s+\w+?)_mismatch\s*$", r"\1", text)


def mismatch_header(text, seed):
    text, count = re.subn(r"(?im)^(\.lib\s+\S+\s+mos_(?:tt|ss|ff))\s*$", r"\1_mismatch", text)
    if count == 0:
        raise SimulationError("the header loads no mos_tt, mos_ss or mos_ff section")
    text, count = re.subn(r"(?im)^(\.options?\b.*\bseed\s*=\s*)\d+", rf"\g<1>{seed}", text)
    if count == 0:
        text += f".option seed={seed}\n"
    return text


def supply_lines(header_file, netlist):
    return f"""desfuse offset
.include {header_file}
.include {netlist}
.param tilt=0

* supply and reference
vdda vdda 0 {{vdd}}
iref 0 iref 2u
rref iref 0 10meg
cref iref 0 0.5p
xbias vdda 0 iref vbp vbpc vbn vbnc vbst bias_ok desfuse_bias
"""


def subcircuits(text):
    """Each subcircuit of a netlist with the names of the subcircuits that it instantiates."""
    found = {}
    for match in re.finditer(r"(?ims)^\.subckt\s+(\S+)(.*?)^\.ends\b", text):
        lines = re.sub(r"\n\+", " ", match.group(2)).splitlines()
        found[match.group(1).lower()] = {[word for word in line.split() if "=" not in word][-1].lower()
                                          for line in lines if re.match(r"(?i)x\S*\s", line)}
    return found


def drawn_tile(netlist):
    """True when the netlist holds the extracted tile, whose inner nets are flat."""
    tile = subcircuits(Path(netlist).read_text()).get("desfuse_tile")
    return tile is not None and "desfuse_cell" not in tile


def tile_deck(header_file, netlist, probes):
    first = ON_DELAY
    tile = "" if probes == EXTRACTED_TILE_PROBES else f".include {TILE}"
    second = ON_DELAY + 2 * READ_TIME
    return supply_lines(header_file, netlist) + f"""
* tilt DAC at its least code
vtmag0 tmag0 0 {{vdd}}
vtmag1 tmag1 0 0
vtmag2 tmag2 0 0
xtilt vdda 0 vbn tmag0 tmag1 tmag2 vtp desfuse_tiltdac

* Read once with the prior tilt, rest a cycle, then read at zero tilt. The prior read is
* plus when prior is 1 and minus when it is -1, so the search sees the history of either.
.param prior=1
vtpin tpsource 0 pulse(0 {{vdd*(1+prior)/2}} {first - ON_EDGE:g} {ON_EDGE:g} {ON_EDGE:g} {READ_TIME:g} 1)
vtnin tnsource 0 pulse(0 {{vdd*(1-prior)/2}} {first - ON_EDGE:g} {ON_EDGE:g} {ON_EDGE:g} {READ_TIME:g} 1)
rtp tpsource tp 1k
rtn tnsource tn 1k

* tile, columns pulled up to the supply
{tile}
von onsource 0 pulse(0 {{vdd}} {first:g} {ON_EDGE:g} {ON_EDGE:g} {READ_TIME - ON_EDGE:g} {2 * READ_TIME:g})
ron onsource on 1k
x1 vdda 0 vbp vbpc vbn vbnc vbst vtp on tp tn colpa colna colpb colnb desfuse_tile
rcolpa colpa vdda 100k
rcolna colna vdda 100k
rcolpb colpb vdda 100k
rcolnb colnb vdda 100k
itilt 0 {probes[0]} pwl(0 0 {second - ON_EDGE:g} 0 {second:g} {{tilt}})
.end
"""


def cell_deck(header_file, netlist):
    return supply_lines(header_file, netlist) + f"""
* tilt switches off
vtpin tp 0 0
vtnin tn 0 0
* Hold the tilt gate at its off level instead of on the DAC: the tilt switches are off,
* so the DAC does not bear on the threshold, and it would cost a quarter of each run.
vtpoff vtp vdda 0

* cell, columns pulled up to the supply
von on 0 {{vdd}}
xcell vdda 0 vbp vbpc vbn vbnc vbst vtp on tp tn o1 o2 desfuse_cell
xrestore vdda 0 o1 o2 on colp coln desfuse_restore
rcolp colp vdda 100k
rcoln coln vdda 100k
itilt 0 {CELL_PROBES[0]} {{tilt}}
.end
"""


# Tile-alone decks

# Stand in for desfuse_bias and desfuse_tiltdac with one ideal current into a diode of each cell unit,
# so the tile is the only block in the bench. The lines sit within 30 mV of the bias block's and the
# converter's least code at tt, slow and fast, except VBPC, which is 58 mV high at fast. The fixture
# needs no start-up circuit because every run starts from an operating point.
BIAS_FIXTURE = """
* supply
vdda vdda 0 {vdd}

* bias fixture in place of desfuse_bias and desfuse_tiltdac
* mirror cascode gate, the bias block's narrow diode at 1.5 uA
ivbpc vbpc 0 1.5u
xfixpc vbpc vbpc vdda vdda sg13_lv_pmos w=0.2u l=1.3u
cvbpc vdda vbpc 1.2p

* mirror gate, 1 uA into a cell mirror unit under a cell cascode
ivbp vbp 0 1u
xfixpu mirror_tap vbp vdda vdda sg13_lv_pmos w=0.2u l=0.2u
xfixpc2 vbp vbpc mirror_tap vdda sg13_lv_pmos w=0.5u l=0.15u
cvbp vdda vbp 0.3p

* sink gate, 0.5 uA into a cell tail unit
ivbn vdda vbn 0.5u
xfixnu vbn vbn 0 0 sg13_lv_nmos w=0.5u l=1u

* sink cascode gate, the bias block's 4 uA into its diode and 40 kohm
ivbnc vdda vbnc 4u
xfixnc vbnc vbnc sink_tap 0 sg13_lv_nmos w=2u l=0.5u
xfixnr1 sink_tap sink_mid 0 rppd w=0.5u l=51u
xfixnr2 sink_mid 0 0 rhigh w=0.5u l=5.2u

* booster gate, 0.5 uA into a cell booster unit
ivbst vbst 0 0.5u
xfixst vbst vbst vdda vdda sg13_lv_pmos w=0.5u l=1u

* tilt source gate, one leg of the converter's least code
ivtp vtp 0 60n
xfixtp vtp vtp vdda vdda sg13_lv_pmos w=0.3u l=2u
"""

TILE_INSTANCE = """x1 vdda 0 vbp vbpc vbn vbnc vbst vtp on tp tn colpa colna colpb colnb desfuse_tile
rcolpa colpa vdda 100k
rcolna colna vdda 100k
rcolpb colpb vdda 100k
rcolnb colnb vdda 100k
"""


def alone_lines(header_file, netlist):
    return f"""desfuse offset, tile alone
.include {header_file}
.include {netlist}
.param tilt=0
{BIAS_FIXTURE}"""


def alone_tile_deck(header_file, netlist, probes):
    first = ON_DELAY
    second = ON_DELAY + 2 * READ_TIME
    return alone_lines(header_file, netlist) + f"""
* Read once with the prior tilt, rest a cycle, then read at zero tilt. The prior read is
* plus when prior is 1 and minus when it is -1, so the search sees the history of either.
.param prior=1
vtpin tpsource 0 pulse(0 {{vdd*(1+prior)/2}} {first - ON_EDGE:g} {ON_EDGE:g} {ON_EDGE:g} {READ_TIME:g} 1)
vtnin tnsource 0 pulse(0 {{vdd*(1-prior)/2}} {first - ON_EDGE:g} {ON_EDGE:g} {ON_EDGE:g} {READ_TIME:g} 1)
rtp tpsource tp 1k
rtn tnsource tn 1k

* tile, columns pulled up to the supply
von onsource 0 pulse(0 {{vdd}} {first:g} {ON_EDGE:g} {ON_EDGE:g} {READ_TIME - ON_EDGE:g} {2 * READ_TIME:g})
ron onsource on 1k
{TILE_INSTANCE}itilt 0 {probes[0]} pwl(0 0 {second - ON_EDGE:g} 0 {second:g} {{tilt}})
.end
"""


def alone_cell_deck(header_file, netlist, probes):
    return alone_lines(header_file, netlist) + f"""
* tilt switches off
vtpin tp 0 0
vtnin tn 0 0

* tile on, columns pulled up to the supply, threshold of cell A
von on 0 {{vdd}}
{TILE_INSTANCE}itilt 0 {probes[0]} {{tilt}}
.end
"""


# ngspice session

def ngspice_environment(run_dir):
    environment = dict(os.environ)
    environment["PDK"] = "ihp-sg13g2"
    if "SPICE_USERINIT_DIR" not in environment:
        spiceinit = Path(environment["PDK_ROOT"]) / "ihp-sg13g2" / "libs.tech" / "ngspice" / ".spiceinit"
        shutil.copy(spiceinit, run_dir / ".spiceinit")
    return environment


class Session:
    """One ngspice process fed command by command, so that the kit is parsed once."""

    def __init__(self, run_dir, deck_name):
        self.run_dir = run_dir
        self.log = open(run_dir / (Path(deck_name).stem + ".log"), "w")
        self.process = subprocess.Popen(["ngspice", "-p", deck_name], cwd=run_dir, stdin=subprocess.PIPE,
                                        stdout=subprocess.PIPE, stderr=subprocess.STDOUT, text=True, bufsize=1,
                                        env=ngspice_environment(run_dir))
        self.lines = queue.Queue()
        threading.Thread(target=self._read, daemon=True).start()
        self.command("set num_threads=1")
        self.command("option numdgt=12")

    def _read(self):
        for line in self.process.stdout:
            self.lines.put(line)
        self.lines.put(None)

    def command(self, text):
        self.process.stdin.write(f"{text}\necho {DONE_MARKER}\n")
        self.process.stdin.flush()
        output = []
        while True:
            try:
                line = self.lines.get(timeout=COMMAND_SECONDS)
            except queue.Empty:
                raise SimulationError(f"'{text}' ran longer than {COMMAND_SECONDS} s") from None
            if line is None:
                raise SimulationError(f"ngspice stopped during '{text}'; see {self.log.name}")
            self.log.write(line)
            if line.strip() == DONE_MARKER:
                break
            output.append(line)
        text_out = "".join(output)
        match = ERROR_PATTERN.search(text_out)
        if match:
            self.log.flush()
            raise SimulationError(f"ngspice: {match.group(0).strip()} after '{text}'; see {self.log.name}")
        return text_out

    def value(self, expression):
        output = self.command(f"print {expression}")
        match = re.search(rf"(?m)^{re.escape(expression)}\s*=\s*(\S+)\s*$", output)
        if not match:
            raise SimulationError(f"no value for {expression}")
        try:
            return float(match.group(1))
        except ValueError:
            raise SimulationError(f"{expression} printed {match.group(1)!r}") from None

    def close(self):
        try:
            self.process.stdin.write("quit\n")
            self.process.stdin.flush()
            self.process.wait(timeout=30)
        except (OSError, subprocess.TimeoutExpired):
            self.process.kill()
        self.log.close()


def read_sweep(path):
    rows = [line.split() for line in Path(path).read_text(errors="replace").splitlines() if line.strip()]
    if len(rows) < 3 or len(rows[0]) != 2:
        raise SimulationError(f"{Path(path).name}: no sweep in it")
    try:
        data = np.array([[float(field) for field in row] for row in rows[1:]])
    except ValueError as error:
        raise SimulationError(f"{Path(path).name}: {error}") from None
    if data.ndim != 2 or data.shape[1] != 2:
        raise SimulationError(f"{Path(path).name}: rows of unequal length")
    return data[:, 0], data[:, 1]


# Balancing tilt in transient

def balancing_tilt(run_dir, header, netlist, prior, alone=False):
    name = "plus" if prior > 0 else "minus"
    header_file = run_dir / "header_nominal.spice"
    header_file.write_text(nominal_header(Path(header).read_text()))
    deck_name = f"offset_tran_{name}.sp"
    probes = EXTRACTED_TILE_PROBES if drawn_tile(netlist) else TILE_PROBES
    deck = alone_tile_deck if alone else tile_deck
    (run_dir / deck_name).write_text(deck(header_file.name, netlist, probes))
    session = Session(run_dir, deck_name)
    session.command(f"alterparam prior={prior}")
    stop = ON_DELAY + 2 * READ_TIME + SAMPLE_AFTER_ON
    equalizer_probe = probes[0][:-len("in1")] + "eq"
    releases = []

    def sampled_difference(tilt):
        session.command(f"alterparam tilt={tilt:.6e}")
        session.command("reset")
        session.command(f"tran {TRAN_STEP:g} {stop:g} 0 {TRAN_MAX_STEP:g}")
        session.command(f"let difference = v({probes[0]}) - v({probes[1]})")
        difference = session.value("difference[length(difference) - 1]")
        progress(f"after {name}: tilt {tilt * 1e9:+.3f} nA, difference {difference * 1e3:+.3f} mV at the sample")

        # The input equalizer must have let go of the inputs well before the sample
        session.command(f"let equalizer = v({equalizer_probe}) / v(vdda)")
        if session.value(f"equalizer[length(equalizer) - 1]") > 0.5:
            raise SimulationError(f"after {name}: the equalizer still holds cell A's inputs together at the sample")
        session.command(f"meas tran equalizer_fall when equalizer=0.5 fall=last")
        release = session.value("equalizer_fall") - (ON_DELAY + 2 * READ_TIME)
        if release > SAMPLE_AFTER_ON - EQUALIZER_MARGIN:
            raise SimulationError(f"after {name}: the equalizer let go {release * 1e9:.1f} ns after ON, less than "
                                  f"{EQUALIZER_MARGIN * 1e9:.0f} ns before the sample")
        releases.append(release)
        return difference

    try:
        tilt, evaluations = bisect_sign_change(sampled_difference, -TILT_RANGE, TILT_RANGE, TILT_RESOLUTION,
                                               BISECTION_LIMIT)
    except ValueError as error:
        raise SimulationError(f"balancing tilt after {name}: {error}") from None
    finally:
        session.close()
    progress(f"balancing tilt after {name} {tilt * 1e9:+.2f} nA after {evaluations} transients, "
             f"equalizer let go {min(releases) * 1e9:.1f} to {max(releases) * 1e9:.1f} ns after ON")
    return tilt


# DC threshold of one mismatch draw

def dc_sweep(session, name, start, stop, step, probes=CELL_PROBES):
    session.command(f"dc itilt {start:.6e} {stop:.6e} {step:.6e}")
    session.command(f"let difference = v({probes[0]}) - v({probes[1]})")
    session.command(f"wrdata {name}.txt difference")
    return read_sweep(session.run_dir / f"{name}.txt")


def dc_threshold(run_dir, header, netlist, seed, alone=False):
    header_file = run_dir / f"header_seed{seed}.spice"
    header_file.write_text(mismatch_header(Path(header).read_text(), seed))
    deck_name = f"offset_seed{seed}.sp"
    if alone:
        probes = EXTRACTED_TILE_PROBES if drawn_tile(netlist) else TILE_PROBES
        (run_dir / deck_name).write_text(alone_cell_deck(header_file.name, netlist, probes))
    else:
        probes = CELL_PROBES
        (run_dir / deck_name).write_text(cell_deck(header_file.name, netlist))
    session = Session(run_dir, deck_name)
    try:
        session.command("set wr_singlescale")
        session.command("set wr_vecnames")

        # Sweep coarsely, then the crossing step finely
        current, difference = dc_sweep(session, f"coarse_seed{seed}", -THRESHOLD_RANGE, THRESHOLD_RANGE, COARSE_STEP,
                                       probes)
        k = sign_change(current, difference)
        low, high = sorted((current[k], current[k + 1]))
        current, difference = dc_sweep(session, f"fine_seed{seed}", low - FINE_STEP, high + FINE_STEP, FINE_STEP,
                                       probes)
        threshold = crossing(current, difference)
    except ValueError as error:
        raise SimulationError(f"seed {seed}: {error}") from None
    finally:
        session.close()
    progress(f"seed {seed}: threshold {threshold * 1e9:+.2f} nA")
    return threshold


def parse_arguments(arguments):
    parser = argparse.ArgumentParser(description="Offset bench of the tile")
    parser.add_argument("--tile-alone", action="store_true",
                        help="the tile is the only cell; a bias fixture in the deck feeds it, and the draws are its cell A")
    return parser.parse_args(arguments)


def main(arguments=None):
    options = parse_arguments(arguments)
    header = os.environ["SIGNOFF_HEADER"]
    netlist = Path(os.environ["SIGNOFF_NETLIST"]).resolve()
    run_dir = Path(os.environ["SIGNOFF_DIR"])
    run_dir.mkdir(parents=True, exist_ok=True)
    progress(f"corner {os.environ.get('SIGNOFF_CORNER', '?')}, "
             f"{'extracted' if drawn_tile(netlist) else 'schematic'} tile"
             f"{', alone on a bias fixture' if options.tile_alone else ''}")

    # Run the search and the draws one at a time, dropping queued runs after a failure
    alone = options.tile_alone
    with ThreadPoolExecutor(max_workers=MAX_PARALLEL_RUNS) as pool:
        tilts = [pool.submit(balancing_tilt, run_dir, header, netlist, prior, alone) for prior in (1, -1)]
        draws = [pool.submit(dc_threshold, run_dir, header, netlist, seed, alone) for seed in SEEDS]
        try:
            thresholds = np.array([draw.result() for draw in draws])
            after_plus, after_minus = (tilt.result() for tilt in tilts)
        except BaseException:
            pool.shutdown(cancel_futures=True)
            raise

    # Report the larger offset of the two histories over sigma
    sigma = float(np.std(thresholds, ddof=1))
    offset = -max(after_plus, after_minus, key=abs)
    progress(f"mean DC threshold {np.mean(thresholds) * 1e9:+.2f} nA over {len(thresholds)} draws")
    print(f"offset_after_plus_na = {-after_plus * 1e9:.3f}")
    print(f"offset_after_minus_na = {-after_minus * 1e9:.3f}")
    print(f"offset_resolution_na = {TILT_RESOLUTION * 1e9:.3f}")
    print(f"offset_na = {offset * 1e9:.3f}")
    print(f"sigma_na = {sigma * 1e9:.3f}")
    print(f"offset_over_sigma = {abs(offset) / sigma:.4f}")


if __name__ == "__main__":
    try:
        main()
    except (SimulationError, KeyError, OSError) as error:
        print(f"offset: failed: {error}", file=sys.stderr)
        sys.exit(1)
