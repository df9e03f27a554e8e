#!/usr/bin/env python3
# Real-number model of the array, fed by block simulations

import os
import re
import subprocess
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "benches"))
sys.path.insert(0, str(ROOT / "model"))

import metrics  # noqa: E402
import unstable  # noqa: E402

SUPPLIES = unstable.SUPPLIES
TEMPERATURES = unstable.TEMPERATURES
POINTS = [(s, t) for s in SUPPLIES for t in TEMPERATURES]
TYPICAL = POINTS.index((1.2, 42.5))
AGREEMENT = (POINTS.index((1.2, -20.0)), POINTS.index((1.2, 105.0)))
SITES = 64
MACROS = 2000
MACRO_JOBS = 4
LSB_GROUP = 0

DEADZONE_DECK = ROOT / "benches/deadzone.sp"
WAKE_DECK = ROOT / "benches/model_wake.sp"
NOISE_DECK = ROOT / "benches/model_noise.sp"
TESTBENCH = ROOT / "model/desfuse_model_tb.sv"
SOURCES = [TESTBENCH, ROOT / "rtl/desfuse_seq.sv", ROOT / "model/desfuse_model.sv"]

NUMBER = unstable.NUMBER
FIGURE = re.compile(rf"^(\w+) = ({NUMBER})\s*$")
TYPICAL_LINE = re.compile(r"^typical (\d+) ([0-9a-f]{16})$")
KEY_LINE = re.compile(rf"^key (\d+) (\d+) ([0-9a-f]{{16}}) ([0-9a-f]{{16}}) ({NUMBER})$")
FAILED_LINE = re.compile(r"^failed (\d+) (\d+) (\d+)$")

# Read times at the dead zone's edges, appended to the deadzone bench's own control block
READ_TIME = """.control
* find the reads at the dead zone's edges
let khigh = -1
let klow = -1
let k = 0
while k < 41
  if steps[k] = high
    let khigh = k
  end
  if steps[k] = low
    let klow = k
  end
  let k = k + 1
end

* time each from ON to its column at half supply
let ton = 1e-06 + khigh*1e-07 + 0.5n
let tend = ton + 50n
meas tran thigh when v(COLN)=$&half fall=1 from=$&ton to=$&tend
let read_high = (thigh - ton)*1e9
let ton = 1e-06 + klow*1e-07 + 0.5n
let tend = ton + 50n
meas tran tlow when v(COLP)=$&half fall=1 from=$&ton to=$&tend
let read_low = (tlow - ton)*1e9
let read_ns = max(read_high, read_low)
echo "read_ns = $&read_ns"
.endc
"""


class BenchError(Exception):
    pass


def progress(text):
    print(f"model: {text}", file=sys.stderr, flush=True)


# --- decks ---------------------------------------------------------------------------------------

def nominal(header):
    """The header with the kit's mismatch sections swapped for their nominal ones."""
    text, count = re.subn(r"^(\.lib \S+ \w+?)_mismatch\s*$", r"\1", header, flags=re.M)
    if count == 0 and "_mismatch" in header:
        raise BenchError("cannot turn the header's mismatch off")
    return text


def with_header(deck, header, netlist):
    lines = deck.splitlines()
    return "\n".join([lines[0], header, netlist] + lines[1:]) + "\n"


def lsb_deck(header, netlist):
    """The population deck of group LSB_GROUP with TP high, its grid sweep alone."""
    text = unstable.group_deck(header, netlist, LSB_GROUP)
    if text.count("\nrtp TP 0 1k\n") != 1:
        raise BenchError("the population deck has no single TP resistor to tie high")
    text = text.replace("\nrtp TP 0 1k\n", "\nrtp TP VDDA 1k\n")

    # Drop the corner's own operating point, which this deck does not need
    start = text.index("\nop\n")
    end = text.index("\n* thresholds over")
    text = text[:start] + "\n" + text[end:]
    title = "desfuse model tilt step, one group of 10 cells over supply and temperature with TP high"
    return title + text[text.index("\n"):]


def deadzone_deck(header, netlist):
    body = DEADZONE_DECK.read_text()
    if not body.rstrip().endswith(".end"):
        raise BenchError(f"{DEADZONE_DECK} does not end with .end")
    body = body.rstrip()[:-len(".end")] + READ_TIME + "\n.end\n"
    return with_header(body, nominal(header), netlist)


def run_deck(folder, name, text):
    deck = folder / f"{name}.sp"
    deck.write_text(text)
    log = folder / f"{name}.log"
    notes = folder / f"{name}.err"
    with open(log, "w") as out, open(notes, "w") as err:
        status = subprocess.run(["ngspice", "-b", deck.name], cwd=folder, stdout=out, stderr=err).returncode
    text = log.read_text(errors="replace")
    if status != 0 or re.search(r"^Error", text + notes.read_text(errors="replace"), re.M):
        raise BenchError(f"ngspice failed on {name}, see {log} and {notes}")
    progress(f"{name} done")
    return text


def echoed(text, names, deck):
    """Figures a deck echoed as 'name = value', each exactly once."""
    found = {}
    for line in text.splitlines():
        match = FIGURE.match(line.strip())
        if match and match.group(1) in names:
            if match.group(1) in found:
                raise BenchError(f"{deck} printed {match.group(1)} twice")
            found[match.group(1)] = float(match.group(2))
    missing = [name for name in names if name not in found]
    if missing:
        raise BenchError(f"{deck} printed no {', '.join(missing)}")
    return found


def grid_lines(text, cells):
    """Thresholds {cell: [nA at each point]} from a deck's grid lines."""
    grid = {}
    for line in text.splitlines():
        line = line.strip()
        if line.startswith("grid"):
            match = unstable.GRID.match(line)
            if not match:
                raise BenchError(f"unreadable grid line: {line}")
            grid[int(match.group(1))] = [float(v) for v in match.group(2).split()]
    missing = [cell for cell in range(cells) if cell not in grid]
    if missing:
        raise BenchError(f"no grid for cells {missing}")
    return grid


# --- terms -----------------------------------------------------------------------------------------

def fit(thresholds, own_points=None, mu=None):
    """Fit T[i, p] = -(A_i g_p + B_i + mu_p) over a population of thresholds (cells x 9 points).

    mu is the systematic imbalance of a cell without mismatch when it is given, else the
    population mean; g is the population's common scale, normalised to 1 at 1.2 V and 42.5 C.
    A and B have no correlation over the population, as draw_cells draws them, and A has zero
    mean; B's mean over the population is the population mean less mu. Each cell's A and B are
    then fitted to its points in own_points alone.
    """
    delta = -np.asarray(thresholds, dtype=float)
    if delta.ndim != 2 or delta.shape[1] != len(POINTS) or delta.shape[0] < 3:
        raise BenchError(f"cannot fit a population of shape {delta.shape}")
    if mu is None:
        mu = delta.mean(axis=0)
    mu = np.asarray(mu, dtype=float)
    if mu.shape != (len(POINTS),):
        raise BenchError(f"mu needs {len(POINTS)} values, not {mu.shape}")
    centred = delta - mu

    # Scale shape from the leading component once each cell's mean is taken out
    level = centred.mean(axis=1)
    _, singular, rows = np.linalg.svd(centred - level[:, None], full_matrices=False)
    shape = rows[0]
    weight = (centred - level[:, None]) @ shape

    # Choose the offset of g that leaves A and B uncorrelated
    offset = np.cov(weight, level)[0, 1] / np.var(weight, ddof=1)
    if abs(shape[TYPICAL] + offset) < 1e-9 * (abs(offset) + np.abs(shape).max()):
        raise BenchError("the population's scale term vanishes at the typical point")
    g = (shape + offset) / (shape[TYPICAL] + offset)

    # Fit each cell to its own points
    own = list(range(len(POINTS))) if own_points is None else list(own_points)
    design = np.column_stack([g[own], np.ones(len(own))])
    coefficients, *_ = np.linalg.lstsq(design, centred[:, own].T, rcond=None)
    a, b = coefficients
    return g, mu, a, b


def systematic(folder, header, netlist):
    """mu at each point: minus the threshold of the population's deck with mismatch off."""
    text = run_deck(folder, "model_nominal", unstable.group_deck(nominal(header), netlist, 0))
    grid = grid_lines(unstable.population([text]), unstable.GROUP)
    matrix = np.array([grid[cell] for cell in range(unstable.GROUP)])
    if np.ptp(matrix, axis=0).max() > 0.5:
        raise BenchError("the cells of the deck without mismatch differ by more than 0.5 nA, "
                         "so its mismatch was not off")
    return -matrix.mean(axis=0)


def terms_text(g, mu, lsb, dead_zone, sigma_a, sigma_b, noise, wake_ns, read_ns):
    lines = [
        "g " + " ".join(f"{v:.6f}" for v in g),
        "mu " + " ".join(f"{v:.4f}" for v in mu),
        "lsb " + " ".join(f"{v:.4f}" for v in lsb),
        f"dead_zone {dead_zone:.4f}",
        f"sigma_a {sigma_a:.4f}",
        f"sigma_b {sigma_b:.4f}",
        f"noise {noise:.4f}",
        f"wake_ns {wake_ns:.4f}",
        f"read_ns {read_ns:.4f}",
    ]
    return "\n".join(lines) + "\n"


def read_terms(path):
    terms = {}
    for line in Path(path).read_text().splitlines():
        words = line.split()
        if not words:
            continue
        try:
            terms[words[0]] = [float(v) for v in words[1:]]
        except ValueError:
            raise BenchError(f"unreadable terms line: {line}") from None
    for name in ("g", "mu", "lsb"):
        if len(terms.get(name, [])) != len(POINTS):
            raise BenchError(f"term {name} needs {len(POINTS)} values in {path}")
    return terms


def outcome(delta, lsb, dead_zone):
    """Three-read outcome of a cell: 1, 0, or 2 for masked."""
    if delta > lsb + dead_zone:
        return 1
    if delta < -(lsb + dead_zone):
        return 0
    return 2


def transistor_outcomes(thresholds, lsb, dead_zone):
    """Outcomes {cell: [at each agreement point]} from the cells' own thresholds."""
    return {cell: [outcome(-values[p], lsb[p], dead_zone) for p in AGREEMENT]
            for cell, values in thresholds.items()}


def cells_text(a, b):
    """A 64-site instance: the population's cells first, then the first ones again."""
    return "".join(f"{site} {a[site % len(a)]:.6f} {b[site % len(b)]:.6f}\n" for site in range(SITES))


# --- model and sequencer in Icarus -----------------------------------------------------------------

def compile_model(folder):
    image = folder / "desfuse_model_tb.vvp"
    done = subprocess.run(["iverilog", "-g2012", "-o", str(image), *map(str, SOURCES)],
                          stdout=subprocess.PIPE, stderr=subprocess.STDOUT, text=True)
    (folder / "desfuse_model_tb.compile.log").write_text(done.stdout)
    if done.returncode != 0:
        raise BenchError(f"the model testbench did not compile, see {folder}/desfuse_model_tb.compile.log")
    return image


def points_file(folder, name, indices):
    path = folder / name
    path.write_text("".join(f"{POINTS[p][0]} {POINTS[p][1]}\n" for p in indices))
    return path


def run_model(image, folder, name, arguments):
    out = folder / f"{name}.out"
    log = folder / f"{name}.log"
    with open(log, "w") as stream:
        status = subprocess.run(["vvp", "-n", str(image), f"+out={out}", *arguments],
                                stdout=stream, stderr=subprocess.STDOUT).returncode
    text = log.read_text(errors="replace")
    if status != 0 or re.search(r"error|fatal", text, re.I) or not out.exists():
        raise BenchError(f"the model run {name} failed, see {log}")
    return out.read_text()


def parse_keys(text, macros, points):
    """Typical signs and keys of each macro at each point; any other line is an error."""
    typical, keys, times = {}, {}, []
    for line in text.splitlines():
        line = line.strip()
        if not line:
            continue
        if match := TYPICAL_LINE.match(line):
            typical[int(match.group(1))] = int(match.group(2), 16)
        elif match := KEY_LINE.match(line):
            macro, point = int(match.group(1)), int(match.group(2))
            keys[(macro, point)] = (int(match.group(3), 16), int(match.group(4), 16))
            times.append(float(match.group(5)))
        elif match := FAILED_LINE.match(line):
            raise BenchError(f"macro {match.group(1)} at point {match.group(2)} gave no key "
                             f"(KEY_ERR {match.group(3)})")
        else:
            raise BenchError(f"unreadable model line: {line}")
    for macro in range(macros):
        if macro not in typical:
            raise BenchError(f"no typical signs for macro {macro}")
        for point in range(points):
            if (macro, point) not in keys:
                raise BenchError(f"no key for macro {macro} at point {point}")
    return typical, keys, times


def model_outcomes(text, cells):
    """Outcomes {cell: [at each agreement point]} of one loaded instance."""
    _, keys, times = parse_keys(text, 1, len(AGREEMENT))
    outcomes = {}
    for cell in range(cells):
        outcomes[cell] = []
        for point in range(len(AGREEMENT)):
            key, mask = keys[(0, point)]
            outcomes[cell].append(2 if mask >> cell & 1 else key >> cell & 1)
    return outcomes, times


def agreement(model, transistor):
    """Cells whose outcome agrees at every agreement point, in percent."""
    if set(model) != set(transistor):
        raise BenchError("the model and the transistor outcomes cover different cells")
    agreeing = sum(model[cell] == transistor[cell] for cell in transistor)
    return 100.0 * agreeing / len(transistor)


def key_figures(typical, keys, macros):
    """Kept error, inter-instance distance and masked fraction over the drawn macros."""
    kept_anywhere = wrong_anywhere = 0
    typical_keys = np.zeros((macros, SITES), dtype=np.int64)
    typical_masks = np.zeros((macros, SITES), dtype=np.int64)
    for macro in range(macros):
        kept = wrong = 0
        for point in range(len(POINTS)):
            key, mask = keys[(macro, point)]
            kept |= ~mask
            wrong |= ~mask & (key ^ typical[macro])
        full = (1 << SITES) - 1
        kept_anywhere += bin(kept & full).count("1")
        wrong_anywhere += bin(wrong & full).count("1")
        key, mask = keys[(macro, TYPICAL)]
        typical_keys[macro] = [key >> site & 1 for site in range(SITES)]
        typical_masks[macro] = [mask >> site & 1 for site in range(SITES)]
    if kept_anywhere == 0:
        raise BenchError("no macro kept a bit")
    try:
        inter_hd = metrics.inter_hd(typical_keys, typical_masks)
        masked = metrics.masked_fraction(typical_masks)
    except ValueError as error:
        raise BenchError(f"key metrics: {error}") from None
    return {"kept_error_pct": 100.0 * wrong_anywhere / kept_anywhere, "inter_hd_pct": inter_hd,
            "masked_pct": masked}


def first_seed(header):
    """First draw of the macros, from the sample's mismatch seed, so that samples draw apart."""
    match = re.search(r"^\.option seed=(\d+)", header, re.M)
    return 1 + (int(match.group(1)) if match else 0) * MACROS


def draw_macros(image, folder, terms, first):
    """Keys of MACROS drawn instances at every point, with noise, in MACRO_JOBS runs."""
    points = points_file(folder, "grid.points", range(len(POINTS)))
    share = MACROS // MACRO_JOBS

    def job(index):
        return run_model(image, folder, f"macros{index}", [
            f"+terms={terms}", f"+points={points}", f"+macros={share}",
            f"+seed={first + index * share}", "+noise"])

    with ThreadPoolExecutor(MACRO_JOBS) as pool:
        texts = list(pool.map(job, range(MACRO_JOBS)))
    typical, keys, times = {}, {}, []
    for index, text in enumerate(texts):
        part_typical, part_keys, part_times = parse_keys(text, share, len(POINTS))
        for macro, value in part_typical.items():
            typical[index * share + macro] = value
        for (macro, point), value in part_keys.items():
            keys[(index * share + macro, point)] = value
        times += part_times
    return typical, keys, times


# --- bench -------------------------------------------------------------------------------------------

def main():
    folder = Path(os.environ.get("SIGNOFF_DIR", ""))
    header_file = os.environ.get("SIGNOFF_HEADER")
    netlist_file = os.environ.get("SIGNOFF_NETLIST")
    if not (folder.is_dir() and header_file and netlist_file):
        sys.exit("model: SIGNOFF_DIR, SIGNOFF_HEADER and SIGNOFF_NETLIST must be set")
    header = Path(header_file).read_text()
    netlist = Path(netlist_file).read_text()

    try:
        # Simulate the population as the unstable bench does
        progress(f"population of {unstable.CELLS // unstable.GROUP} groups of {unstable.GROUP} cells")
        texts = [unstable.run_group(folder, header, netlist, group)
                 for group in range(unstable.CELLS // unstable.GROUP)]
        thresholds = grid_lines(unstable.population(texts), unstable.CELLS)

        # Step of one tilt code on the first group
        progress("tilt step on group 0")
        tilted = grid_lines(run_deck(folder, "model_lsb", lsb_deck(header, netlist)), unstable.GROUP)
        steps = np.array([[thresholds[cell][p] - tilted[cell][p] for p in range(len(POINTS))]
                          for cell in range(unstable.GROUP)])
        if (steps <= 0).any():
            raise BenchError("a tilt step is not positive, so TP did not steer toward neuron 1")
        spread = steps.std(axis=0) / steps.mean(axis=0)
        if spread.max() > 0.3:
            raise BenchError(f"tilt steps spread by {spread.max():.2f} of their mean, so the tilted "
                             "deck did not draw the population's mismatch")
        lsb = steps.mean(axis=0)

        # Dead zone and read time of an isolated cell, wake time and noise
        progress("dead zone and read time")
        dead = echoed(run_deck(folder, "model_deadzone", deadzone_deck(header, netlist)),
                      ("dead_zone_na", "read_ns"), "deadzone")
        if dead["dead_zone_na"] > 40:
            raise BenchError("a read at 40 nA stayed undecided in the deadzone bench")
        progress("wake time")
        wake = echoed(run_deck(folder, "model_wake", with_header(WAKE_DECK.read_text(), nominal(header), netlist)),
                      ("wake_ns", "bias_ok_high"), "model_wake")
        if wake["bias_ok_high"] != 1:
            raise BenchError("BIAS_OK is low at the end of the wake deck")
        progress("noise")
        noise = echoed(run_deck(folder, "model_noise", with_header(NOISE_DECK.read_text(), nominal(header), netlist)),
                       ("noise_na",), "model_noise")["noise_na"]

        # Systematic imbalance: the population's deck with the kit's mismatch sections swapped for
        # their nominal ones, so that mu is not the sampling error of 50 cells' mean
        progress("systematic imbalance without mismatch")
        mu = systematic(folder, header, netlist)

        # Fit the population, each cell away from its agreement points
        own = [p for p in range(len(POINTS)) if p not in AGREEMENT]
        matrix = np.array([thresholds[cell] for cell in range(unstable.CELLS)])
        g, mu, a, b = fit(matrix, own, mu)
        residual = -(np.outer(a, g) + b[:, None] + mu) - matrix
        terms = folder / "desfuse_model.terms"
        terms.write_text(terms_text(g, mu, lsb, dead["dead_zone_na"], a.std(ddof=1), b.std(ddof=1),
                                    noise, wake["wake_ns"], dead["read_ns"]))
        progress(f"terms in {terms}")

        # Read the population's cells through the model and the sequencer
        image = compile_model(folder)
        cells = folder / "population.cells"
        cells.write_text(cells_text(a, b))
        agree_points = points_file(folder, "agreement.points", AGREEMENT)
        progress("agreement reads")
        text = run_model(image, folder, "agreement", [f"+terms={terms}", f"+points={agree_points}",
                                                      f"+cells={cells}"])
        model, agree_times = model_outcomes(text, unstable.CELLS)
        transistor = transistor_outcomes(thresholds, lsb, dead["dead_zone_na"])

        # Draw the macros
        first = first_seed(header)
        progress(f"{MACROS} drawn macros at {len(POINTS)} points from seed {first}")
        typical, keys, times = draw_macros(image, folder, terms, first)
        results = key_figures(typical, keys, MACROS)
        results["agree_pct"] = agreement(model, transistor)
    except BenchError as error:
        sys.exit(f"model: {error}")

    results["t_key_ns"] = max(times + agree_times)
    results["lsb_na"] = lsb[TYPICAL]
    results["dead_zone_na"] = dead["dead_zone_na"]
    results["noise_na"] = noise
    results["sigma_a_na"] = a.std(ddof=1)
    results["sigma_b_na"] = b.std(ddof=1)
    results["fit_rms_na"] = float(np.sqrt(np.mean(residual[:, own] ** 2)))
    results["agreement_rms_na"] = float(np.sqrt(np.mean(residual[:, list(AGREEMENT)] ** 2)))
    for name, value in results.items():
        print(f"{name} = {value:.4g}")


if __name__ == "__main__":
    main()
