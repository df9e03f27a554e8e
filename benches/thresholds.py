#!/usr/bin/env python3
# Transient thresholds of a tile cell at every read position

import os
import re
import subprocess
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))

from offset import SimulationError, bisect_sign_change, ngspice_environment  # noqa: E402

ROOT = Path(__file__).resolve().parents[1]
TILE = ROOT / "spice" / "desfuse_tile.spice"

# read positions: (name, tilt of the read before, tilt of the read under test)
POSITIONS = (
    ("zero_after_wake", None, "zero"),
    ("plus_after_zero", "zero", "plus"),
    ("minus_after_plus", "plus", "minus"),
    ("minus_after_zero", "zero", "minus"),
    ("plus_after_minus", "minus", "plus"),
)
HISTORY_PAIRS = (("minus_after_plus", "minus_after_zero"), ("plus_after_minus", "plus_after_zero"))

PRIOR_ON = 200e-9
TEST_ON = 300e-9
READ_TIME = 50e-9
SAMPLE_AFTER_ON = 45e-9
SEARCH_RANGE = 40e-9
RESOLUTION = 0.5e-9
BISECTION_LIMIT = 10

ERROR_PATTERN = re.compile(r"^\s*(error|fatal)\b|error:|timestep too small|simulation\(s\) aborted|"
                           r"no such vector|unable to open|undefined parameter", re.IGNORECASE | re.MULTILINE)


def progress(text):
    print(f"thresholds: {text}", file=sys.stderr, flush=True)


def tilt_levels(tilt):
    return {"zero": (0, 0), "plus": (1, 0), "minus": (0, 1)}[tilt]


def common(header_file, netlist):
    return f"""desfuse transient thresholds
.include {header_file}
.include {netlist}
.include {TILE}

* supply, reference, bias and converter at code 1
vdda vdda 0 {{vdd}}
iref 0 iref 2u
rref iref 0 10meg
cref iref 0 0.5p
xbias vdda 0 iref vbp vbpc vbn vbnc vbst bias_ok desfuse_bias
vtmag0 tmag0 0 {{vdd}}
vtmag1 tmag1 0 0
vtmag2 tmag2 0 0
xtilt vdda 0 vbn tmag0 tmag1 tmag2 vtp desfuse_tiltdac

* tile, columns pulled up to the supply
x1 vdda 0 vbp vbpc vbn vbnc vbst vtp on tp tn colpa colna colpb colnb desfuse_tile
rcolpa colpa vdda 100k
rcolna colna vdda 100k
rcolpb colpb vdda 100k
rcolnb colnb vdda 100k
"""


def dc_deck(header_file, netlist, tilt):
    tp, tn = tilt_levels(tilt)
    return common(header_file, netlist) + f"""
* row on and tilt held, cell A nulled by 1 uA per mV of input imbalance
von on 0 {{vdd}}
vtp tp 0 {{{tp}*vdd}}
vtn tn 0 {{{tn}*vdd}}
bnull 0 x1.xcella.in1 i=1e-3*(v(x1.xcella.in2)-v(x1.xcella.in1))
.control
set num_threads=1
op
let threshold_na = 1e6*(v(x1.xcella.in2)-v(x1.xcella.in1))
print threshold_na
.endc
.end
"""


def tran_deck(header_file, netlist, prior, tilt, injection):
    # Read once with the prior tilt, rest a read, then read the tilt under test with a current
    # injected into IN1 from the start.
    tp_a, tn_a = tilt_levels(prior) if prior else (0, 0)
    tp_b, tn_b = tilt_levels(tilt)
    first_on = PRIOR_ON if prior else TEST_ON
    stop = TEST_ON + SAMPLE_AFTER_ON
    on = (f"pwl(0 0 {PRIOR_ON - 1e-9:g} 0 {PRIOR_ON:g} {{vdd}} {PRIOR_ON + READ_TIME:g} {{vdd}} "
          f"{PRIOR_ON + READ_TIME + 1e-9:g} 0 {TEST_ON - 1e-9:g} 0 {TEST_ON:g} {{vdd}} {stop + 1e-9:g} {{vdd}})"
          if prior else f"pwl(0 0 {TEST_ON - 1e-9:g} 0 {TEST_ON:g} {{vdd}} {stop + 1e-9:g} {{vdd}})")
    return common(header_file, netlist) + f"""
von on 0 {on}
vtp tp 0 pwl(0 0 {first_on - 2e-9:g} 0 {first_on - 1e-9:g} {{{tp_a}*vdd}} {TEST_ON - 2e-9:g} {{{tp_a}*vdd}} {TEST_ON - 1e-9:g} {{{tp_b}*vdd}})
vtn tn 0 pwl(0 0 {first_on - 2e-9:g} 0 {first_on - 1e-9:g} {{{tn_a}*vdd}} {TEST_ON - 2e-9:g} {{{tn_a}*vdd}} {TEST_ON - 1e-9:g} {{{tn_b}*vdd}})
iinject 0 x1.xcella.in1 {injection:.6e}
.save v(colpa) v(colna) v(vdda)
.control
set num_threads=1
tran 0.02n {stop:g} 0 0.2n
meas tran colp find v(colpa) at={stop:g}
meas tran coln find v(colna) at={stop:g}
meas tran supply find v(vdda) at={stop:g}
let high_p = colp gt 0.5*supply
let high_n = coln gt 0.5*supply
print high_p high_n
.endc
.end
"""


def simulate(run_dir, name, text):
    deck = run_dir / f"{name}.sp"
    deck.write_text(text)
    result = subprocess.run(["ngspice", "-b", deck.name], cwd=run_dir, capture_output=True, text=True,
                            env=ngspice_environment(run_dir))
    output = result.stdout + result.stderr
    (run_dir / f"{name}.log").write_text(output)
    match = ERROR_PATTERN.search(output)
    if result.returncode != 0 or match:
        reason = match.group(0).strip() if match else f"exit {result.returncode}"
        raise SimulationError(f"ngspice: {reason} in {deck.name}")
    return output


def printed(output, name):
    match = re.search(rf"(?m)^{name}\s*=\s*(\S+)\s*$", output)
    if not match:
        raise SimulationError(f"no value for {name}")
    return float(match.group(1))


def main():
    header = os.environ["SIGNOFF_HEADER"]
    netlist = Path(os.environ["SIGNOFF_NETLIST"]).resolve()
    run_dir = Path(os.environ["SIGNOFF_DIR"])
    run_dir.mkdir(parents=True, exist_ok=True)
    header_file = run_dir / "header.spice"
    header_file.write_text(Path(header).read_text())
    progress(f"corner {os.environ.get('SIGNOFF_CORNER', '?')}, seed {os.environ.get('SIGNOFF_SEED', '?')}")

    # DC thresholds at each tilt
    dc = {}
    for tilt in ("zero", "plus", "minus"):
        output = simulate(run_dir, f"dc_{tilt}", dc_deck(header_file.name, netlist, tilt))
        dc[tilt] = printed(output, "threshold_na") * 1e-9
        progress(f"DC threshold at {tilt} tilt {dc[tilt] * 1e9:+.2f} nA")

    # Bisect both edges of the undecided band at each position
    edges = {}
    for name, prior, tilt in POSITIONS:
        def outcome(injection):
            output = simulate(run_dir, f"tran_{name}", tran_deck(header_file.name, netlist, prior, tilt, injection))
            colp, coln = printed(output, "high_p"), printed(output, "high_n")
            return {(1, 0): 1, (0, 1): 0}.get((colp, coln))

        def decides_one(offset):
            return 1.0 if outcome(dc[tilt] + offset) == 1 else -1.0

        def leaves_zero(offset):
            return 1.0 if outcome(dc[tilt] + offset) != 0 else -1.0

        try:
            high, _ = bisect_sign_change(decides_one, -SEARCH_RANGE, SEARCH_RANGE, RESOLUTION, BISECTION_LIMIT)
            low, _ = bisect_sign_change(leaves_zero, -SEARCH_RANGE, SEARCH_RANGE, RESOLUTION, BISECTION_LIMIT)
        except ValueError as error:
            raise SimulationError(f"{name}: {error}") from None
        edges[name] = (low, high)
        progress(f"{name}: decides 0 below {low * 1e9:+.2f} nA and 1 above {high * 1e9:+.2f} nA of its DC threshold")

    # Report the dead zone, the shifts and the history in nA and in tilt steps
    lsb = 0.5 * ((dc["minus"] - dc["zero"]) + (dc["zero"] - dc["plus"]))
    dead_zone = max(max(high, -low) for low, high in edges.values())
    centres = {name: 0.5 * (low + high) for name, (low, high) in edges.items()}
    history = max(abs(centres[a] - centres[b]) for a, b in HISTORY_PAIRS)
    for name, (low, high) in edges.items():
        print(f"{name}_low_na = {low * 1e9:.2f}")
        print(f"{name}_high_na = {high * 1e9:.2f}")
    print(f"resolution_na = {RESOLUTION * 1e9:.2f}")
    print(f"i_lsb_na = {lsb * 1e9:.2f}")
    print(f"i_dz_na = {dead_zone * 1e9:.2f}")
    print(f"history_na = {history * 1e9:.2f}")
    print(f"dz_over_lsb = {dead_zone / lsb:.3f}")
    print(f"history_over_lsb = {history / lsb:.3f}")


if __name__ == "__main__":
    try:
        main()
    except (SimulationError, KeyError, OSError) as error:
        print(f"thresholds: failed: {error}", file=sys.stderr)
        sys.exit(1)
