#!/usr/bin/env python3
# Datasheet plots and key metrics

import argparse
import re
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402
import numpy as np  # noqa: E402

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "benches"))
sys.path.insert(0, str(ROOT / "model"))

import metrics  # noqa: E402
import model  # noqa: E402
import unstable  # noqa: E402

MACROS = 200
JOBS = 4
CODES = range(1, 8)
SIZE = (6.0, 3.0)
DPI = 100


class PlotError(Exception):
    pass


def population(run):
    """Thresholds of the population's cells over the grid, nA, one row a cell."""
    logs = sorted(run.glob("unstable_group*.log"))
    if len(logs) != unstable.CELLS // unstable.GROUP:
        raise PlotError(f"{run} holds {len(logs)} population logs, not {unstable.CELLS // unstable.GROUP}")
    rows = []
    for log in logs:
        signs, _ = unstable.parse(log.read_text(errors="replace"), unstable.GROUP)
        rows += [[signs[cell][point] for point in model.POINTS] for cell in range(unstable.GROUP)]
    return np.array(rows)


def plot_thresholds(thresholds, terms, path):
    """Histogram of the thresholds at the typical point, with the window that masks at TMAG 1 and 7."""
    values = thresholds[:, model.TYPICAL]
    lsb = terms["lsb"][model.TYPICAL]
    dead = terms["dead_zone"][0]
    sigma = float(np.hypot(terms["sigma_a"][0] * terms["g"][model.TYPICAL], terms["sigma_b"][0]))
    fig, ax = plt.subplots(figsize=SIZE, dpi=DPI)
    span = 4 * sigma
    bins = np.linspace(-span, span, 33)
    ax.hist(values, bins=bins, color="0.7", edgecolor="0.3", label=f"{len(values)} cells (transistors)")
    x = np.linspace(-span, span, 400)
    width = bins[1] - bins[0]
    mean = -terms["mu"][model.TYPICAL]
    ax.plot(x, len(values) * width * np.exp(-0.5 * ((x - mean) / sigma) ** 2) / (sigma * np.sqrt(2 * np.pi)),
            "k-", lw=1, label=f"model, sigma {sigma:.0f} nA")
    ax.axvspan(-(lsb + dead), lsb + dead, color="tab:red", alpha=0.25,
               label=f"masked at TMAG 1: |I| < I_lsb + I_dz = {lsb + dead:.0f} nA")
    for edge in (-(7 * lsb + dead), 7 * lsb + dead):
        ax.axvline(edge, color="tab:red", ls="--", lw=1)
    ax.plot([], [], color="tab:red", ls="--", lw=1, label="window edge at TMAG 7")
    ax.set_xlabel("threshold current at 1.2 V, 42.5 C (nA)")
    ax.set_ylabel("cells")
    ax.legend(fontsize=7, loc="upper left")
    fig.tight_layout()
    fig.savefig(path)
    plt.close(fig)


def sweep_tmag(image, folder, terms):
    """Masked fraction and kept-bit error at each TMAG code, MACROS instances at every grid point."""
    points = folder / "grid.points"
    points.write_text("".join(f"{v} {t}\n" for v, t in model.POINTS))
    share = MACROS // JOBS

    def job(task):
        code, index = task
        text = model.run_model(image, folder, f"tmag{code}_{index}", [
            f"+terms={terms}", f"+points={points}", f"+macros={share}", f"+seed={1 + index * share}",
            "+noise", f"+tmag={code}"])
        return model.parse_keys(text, share, len(model.POINTS))

    tasks = [(code, index) for code in CODES for index in range(JOBS)]
    with ThreadPoolExecutor(JOBS) as pool:
        parts = dict(zip(tasks, pool.map(job, tasks)))
    figures = {}
    for code in CODES:
        typical, keys = {}, {}
        for index in range(JOBS):
            part_typical, part_keys, _ = parts[(code, index)]
            typical.update({index * share + m: v for m, v in part_typical.items()})
            keys.update({(index * share + m, p): v for (m, p), v in part_keys.items()})
        figures[code] = model.key_figures(typical, keys, MACROS)
    return figures


def plot_tmag(figures, path):
    codes = list(figures)
    fig, ax = plt.subplots(figsize=SIZE, dpi=DPI)
    ax.plot(codes, [figures[c]["masked_pct"] for c in codes], "o-", color="tab:blue", label="masked fraction")
    ax.set_xlabel("TMAG")
    ax.set_ylabel("masked fraction (%)", color="tab:blue")
    ax.set_ylim(0, 100)
    other = ax.twinx()
    other.plot(codes, [figures[c]["kept_error_pct"] for c in codes], "s-", color="tab:red",
               label="kept-bit error")
    other.set_ylabel("kept-bit error (%)", color="tab:red")
    top = max(1.0, 1.2 * max(figures[c]["kept_error_pct"] for c in codes))
    other.set_ylim(0, top)
    ax.set_title(f"model and sequencer, {MACROS} instances, 9 supply and temperature points", fontsize=8)
    fig.tight_layout()
    fig.savefig(path)
    plt.close(fig)


def read_vcd(path, names):
    """Value changes {name: [(time_ns, value)]} of the named top-level signals of a VCD file."""
    codes, changes, now = {}, {}, 0.0
    scale = None
    text = path.read_text()
    match = re.search(r"\$timescale\s+(\d+)\s*(s|ms|us|ns|ps|fs)\s+\$end", text)
    if not match:
        raise PlotError(f"no timescale in {path}")
    scale = int(match.group(1)) * {"s": 1e9, "ms": 1e6, "us": 1e3, "ns": 1.0, "ps": 1e-3, "fs": 1e-6}[match.group(2)]
    for var in re.finditer(r"\$var\s+\w+\s+\d+\s+(\S+)\s+(\w+)(?:\s+\[[^]]*\])?\s+\$end", text):
        if var.group(2) in names:
            codes[var.group(1)] = var.group(2)
    missing = set(names) - set(codes.values())
    if missing:
        raise PlotError(f"{path} has no {sorted(missing)}")
    body = text[text.index("$enddefinitions"):].split("\n")[1:]
    for line in body:
        line = line.strip()
        if not line or line.startswith("$"):
            continue
        if line[0] == "#":
            now = int(line[1:]) * scale
        elif line[0] in "01xz" and line[1:] in codes:
            changes.setdefault(codes[line[1:]], []).append((now, int(line[0]) if line[0] in "01" else 0))
        elif line[0] == "b":
            value, code = line[1:].split()
            if code in codes:
                changes.setdefault(codes[code], []).append((now, int(value, 2) if set(value) <= {"0", "1"} else 0))
    return changes


def plot_timing(image, folder, terms, path):
    """Logic traces of one instance read at 1.2 V, 42.5 C, TMAG 1."""
    points = folder / "typical.points"
    points.write_text("1.2 42.5\n")
    vcd = folder / "read.vcd"
    text = model.run_model(image, folder, "timing", [f"+terms={terms}", f"+points={points}", "+macros=1", "+seed=1",
                                          "+noise", f"+vcd={vcd}"])
    _, keys, times = model.parse_keys(text, 1, 1)
    rows = ["EN", "PWR_ON", "BIAS_OK", "ROW_ON", "TP", "TN", "ROW_VALID", "KEY_VALID"]
    changes = read_vcd(vcd, rows)
    start = next(t for t, v in changes["EN"] if v == 1)
    end = start + times[0] + 100.0
    fig, ax = plt.subplots(figsize=(6.0, 3.4), dpi=DPI)
    for level, name in enumerate(reversed(rows)):
        steps = [(t - start, v) for t, v in changes[name]]
        xs, ys = [], []
        last = 0
        for t, v in steps:
            high = 1 if v else 0
            xs += [t, t]
            ys += [last, high]
            last = high
        xs.append(end - start)
        ys.append(last)
        ax.plot(xs, [level + 0.7 * y for y in ys], color="k", lw=1)
        if name == "ROW_ON":
            for t, v in steps:
                if v:
                    ax.text(t + 5, level + 0.15, str(int(np.log2(v))), fontsize=5)
    ax.set_yticks([level + 0.35 for level in range(len(rows))])
    ax.set_yticklabels(list(reversed(rows)), fontsize=7)
    ax.set_xlim(-50, end - start)
    ax.set_xlabel("time from EN (ns), model and sequencer at 20 MHz")
    ax.axvline(times[0], color="tab:red", lw=0.8, ls="--")
    ax.set_title(f"KEY_VALID {times[0]:.0f} ns after EN; ROW_ON numbers give the row", fontsize=8)
    fig.tight_layout()
    fig.savefig(path)
    plt.close(fig)


def key_metrics(run):
    """Metrics of the model bench's own drawn instances, from its macros*.out files."""
    outs = sorted(run.glob("macros*.out"), key=lambda path: int(re.sub(r"\D", "", path.stem)))
    if len(outs) != model.MACRO_JOBS:
        raise PlotError(f"{run} holds {len(outs)} macros files, not {model.MACRO_JOBS}")
    share = model.MACROS // model.MACRO_JOBS
    keys = np.zeros((model.MACROS, len(model.POINTS), model.SITES), dtype=np.int64)
    masks = np.zeros_like(keys)
    for index, path in enumerate(outs):
        _, part, _ = model.parse_keys(path.read_text(), share, len(model.POINTS))
        for (macro, point), (key, mask) in part.items():
            keys[index * share + macro, point] = [key >> bit & 1 for bit in range(model.SITES)]
            masks[index * share + macro, point] = [mask >> bit & 1 for bit in range(model.SITES)]
    typical_keys, typical_masks = keys[:, model.TYPICAL], masks[:, model.TYPICAL]
    others = [p for p in range(len(model.POINTS)) if p != model.TYPICAL]

    # Compare each instance's keys at the other points with its key at 1.2 V, 42.5 C
    intra = [metrics.intra_hd(typical_keys[m:m + 1], typical_masks[m:m + 1], keys[m, others], masks[m, others])
             for m in range(model.MACROS)]
    aliasing = metrics.bit_aliasing(typical_keys, typical_masks)
    figures = {
        "inter_hd_pct": metrics.inter_hd(typical_keys, typical_masks),
        "intra_hd_pct": float(np.mean(intra)),
        "uniformity_pct": metrics.uniformity(typical_keys, typical_masks),
        "bit_aliasing_min_pct": float(np.nanmin(aliasing)),
        "bit_aliasing_max_pct": float(np.nanmax(aliasing)),
        "masked_pct": metrics.masked_fraction(typical_masks),
    }
    return figures, metrics.nist_sp800_22(typical_keys, typical_masks)


def main():
    parser = argparse.ArgumentParser(description="Datasheet plots and key metrics from one sample's "
                                                 "folder of the model bench")
    parser.add_argument("run", type=Path, help="one sample's folder of the model bench")
    parser.add_argument("out", type=Path, help="folder for the PNG files")
    args = parser.parse_args()
    try:
        terms_file = args.run / "desfuse_model.terms"
        if not terms_file.exists():
            raise PlotError(f"{terms_file} is missing")
        terms = model.read_terms(terms_file)
        args.out.mkdir(parents=True, exist_ok=True)
        work = args.run / "plots"
        work.mkdir(exist_ok=True)
        plot_thresholds(population(args.run), terms, args.out / "datasheet_thresholds.png")
        image = model.compile_model(work)
        figures = sweep_tmag(image, work, terms_file.resolve())
        plot_tmag(figures, args.out / "datasheet_tmag.png")
        plot_timing(image, work, terms_file.resolve(), args.out / "datasheet_timing.png")
        print("datasheet_plots: metrics of the bench's instances", flush=True)
        figures_at_typical, nist = key_metrics(args.run)
    except (PlotError, ValueError, model.BenchError, unstable.BenchError) as error:
        sys.exit(f"datasheet_plots: {error}")
    for code, values in figures.items():
        print(f"tmag {code}: masked_pct {values['masked_pct']:.2f} kept_error_pct {values['kept_error_pct']:.3f}")
    for name, value in figures_at_typical.items():
        print(f"{name} = {value:.4g}")
    for row in nist:
        verdict = "not eligible" if not row["eligible"] else ("pass" if row["passed"] else "fail")
        print(f"nist {row['test']}: {verdict}, p = {row['p_value']:.4f}, {row['bits']} bits")
    print(f"datasheet_plots: plots in {args.out} from {args.run}")


if __name__ == "__main__":
    main()
