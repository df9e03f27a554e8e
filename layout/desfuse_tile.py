#!/usr/bin/env python3
# desfuse_tile layout

import math
import os
import subprocess
import sys
from pathlib import Path

import gdstk

ROOT = Path(__file__).resolve().parents[1]
PCELL_DIR = ROOT / "build" / "layout" / "pcells"
OUTPUT = ROOT / "build" / "gds" / "desfuse_tile.gds"
KIT = Path(os.environ["PDK_ROOT"]) / "ihp-sg13g2" / "libs.tech" / "klayout"
KLAYOUT_PYTHON = os.environ.get("PYTHON_EXE", "python3")

# GDS layers of SG13G2
ACTIV, GATPOLY, CONT, METAL1 = (1, 0), (5, 0), (6, 0), (8, 0)
VIA1, METAL2, VIA2, METAL3, VIA3, METAL4 = (19, 0), (10, 0), (29, 0), (30, 0), (49, 0), (50, 0)
PSD, NWELL = (14, 0), (31, 0)
METAL3_PIN, METAL3_TEXT = (30, 2), (30, 25)

# Rule-derived pitches, in um
VIA = 0.19
GATE_COLUMN = 0.36      # gate strap centre, left of the device's diffusion
DEVICE_GAP = 0.65       # diffusion to diffusion along a row
GATE_PAD_Y = -0.45      # poly contact centre, below the diffusion
TRACK_PITCH = 0.42
CENTRE_GAP = 0.80       # between the two mirrored halves of a row
SEGMENT_GAP = 3.0       # between the top row's NMOS and PMOS segments
ISOLATION_GAP = 1.0     # either side of a tilt switch

# Tilt switches, whose gate straps switch with TP and TN during a read. The free space beside them
# keeps those straps, and the tracks packed after them, away from the input nodes' straps.
TILT_SWITCHES = ("xtpst", "xtpdp")

PORTS = "VDDA VSS VBP VBPC VBN VBNC VBST VTP ON TP TN COLPA COLNA COLPB COLNB".split()

# Placement table: pairs from the row's ends towards its centre. The first name of a pair sits
# in the left half, its partner at the mirrored place in the right half; cell A is outside cell B.
TOP_NMOS = ["xmt1", "xmt2", "xmt3", "xmt4", "xmt5", "xmt6", "xmt7", "xmt8", "xmt9",
            "xst", "xmls", "xrvc", "xrvg", "xpcgn", "xoninvn"]
TOP_PMOS_COMMON = ["xoninvp", "xpcgp", "xpcup", "xslb"]
TOP_PMOS_PAIRS = [("xtpnand1", "xtnnand1"), ("xtpnand2", "xtnnand2"), ("xtpinvp", "xtninvp"),
                  ("r:xi1p", "r:xi2p"), ("r:xb1p", "r:xb2p"),
                  ("xtpon1", "xtpon2"), ("xtps1", "xtps2"), ("xtpst1", "xtpst2"), ("xtpdp1", "xtpdp2"),
                  ("xrg1", "xrg2"), ("xsb1", "xsb2"), ("xmb1", "xmb2"), ("xmlb1", "xmlb2"),
                  ("xmd1", "xmd2"), ("xmo1", "xmo2"), ("xmc1", "xmc2")]
MIRROR_PAIR = ("xmp1", "xmp2")
BOTTOM_PAIRS = [("r:xdn1", "r:xdn2"), ("r:xen1", "r:xen2"), ("r:xb1n", "r:xb2n"), ("r:xi1n", "r:xi2n"),
                ("xtpnand3", "xtnnand3"), ("xtpnand4", "xtnnand4"), ("xtpinvn", "xtninvn"),
                ("xms1a", "xms2a"), ("xms1b", "xms2b"), ("xms1c2", "xms2c2"), ("xms1d", "xms2d"),
                ("xms1c", "xms2c"), ("xro1", "xro2"), ("xrin1", "xrin2"), ("xm31", "xm32"),
                ("xm11", "xm12"), ("xm41", "xm42"), ("xm21", "xm22"), ("xcc1", "xcc2")]

# Nets of the two neurons that are routed as mirror images
MIRRORED_NETS = [("IN1", "IN2"), ("S1", "S2"), ("D1", "D2"), ("G1", "G2"), ("B1", "B2"), ("X1", "X2"),
                 ("K1", "K2"), ("O1", "O2"), ("TS1", "TS2"), ("TD1", "TD2"),
                 ("TPB", "TNB"), ("TPM", "TNM"), ("TPA", "TNA"), ("A1", "A2"), ("E1", "E2")]


def log(text):
    print(f"layout: {text}", flush=True)


# Netlists

def read_subcircuit(path):
    ports, devices = None, {}
    for line in Path(path).read_text().splitlines():
        line = line.split(";")[0].strip()
        if line.lower().startswith(".subckt"):
            ports = line.split()[2:]
        elif line.lower().startswith("x") and "=" in line:
            fields = line.split()
            values = dict(field.split("=") for field in fields[6:])
            devices[fields[0]] = {"nets": fields[1:5], "model": fields[5],
                                  "w": float(values["w"].rstrip("u")), "l": float(values["l"].rstrip("u"))}
    return ports, devices


CELL_PORTS, CELL_DEVICES = read_subcircuit(ROOT / "spice" / "desfuse_cell.spice")
RESTORE_PORTS, RESTORE_DEVICES = read_subcircuit(ROOT / "spice" / "desfuse_restore.spice")
INSTANCES = {}
for line in (ROOT / "spice" / "desfuse_tile.spice").read_text().splitlines():
    if line.lower().startswith("x"):
        fields = line.split()
        INSTANCES[fields[0]] = (fields[-1], fields[1:-1])


def device(side, name):
    """Model, size and tile nets (drain, gate, source) of a device of cell or restore A or B."""
    restore = name.startswith("r:")
    name = name[2:] if restore else name
    instance = ("xrst" if restore else "xcell") + side.lower()
    subcircuit, nets = INSTANCES[instance]
    ports, devices = (RESTORE_PORTS, RESTORE_DEVICES) if restore else (CELL_PORTS, CELL_DEVICES)
    mapping = dict(zip(ports, nets))
    entry = devices[name]
    drain, gate, source, _ = (mapping.get(net, f"{instance}.{net}") for net in entry["nets"])
    return {"name": f"{instance}.{name}", "model": entry["model"], "w": entry["w"], "l": entry["l"],
            "nets": {"D": drain, "G": gate, "S": source}}


def dummy(model, rail):
    size = CELL_DEVICES["xmp1"] if model.endswith("pmos") else CELL_DEVICES["xm11"]
    return {"name": "dummy", "model": model, "w": size["w"], "l": size["l"], "nets": {"D": rail, "G": rail, "S": rail}}


# PCells through KLayout, one process each

PCELLS = {}


def pcell(kind, **parameters):
    name = kind + "_" + "_".join(f"{key}{value:g}" for key, value in parameters.items()).replace(".", "p")
    if name in PCELLS:
        return PCELLS[name]
    path = PCELL_DIR / f"{name}.gds"
    if not path.exists():
        arguments = [f"{key}={value * 1e-6:.4e}" if key in ("w", "l") else f"{key}={value}"
                     for key, value in parameters.items()]
        subprocess.run([KLAYOUT_PYTHON, str(ROOT / "layout" / "pcell.py"), kind, str(path), *arguments],
                       check=True, env=dict(os.environ, KLAYOUT_PATH=str(KIT)), stdout=subprocess.DEVNULL)
    cell = gdstk.read_gds(str(path)).top_level()[0]
    cell.name = name
    library.add(cell)
    PCELLS[name] = cell
    return cell


def bounds(cell, layer):
    boxes = [polygon.bounding_box() for polygon in cell.polygons if (polygon.layer, polygon.datatype) == layer]
    return boxes


def rectangle(cell, layer, x0, y0, x1, y1):
    cell.add(gdstk.rectangle((min(x0, x1), min(y0, y1)), (max(x0, x1), max(y0, y1)),
                             layer=layer[0], datatype=layer[1]))


def square(cell, layer, x, y, size):
    rectangle(cell, layer, x - size / 2, y - size / 2, x + size / 2, y + size / 2)


# A device with its gate contact and terminal vias, drawn with the channel below it

UNITS = {}


def unit(model, w, l, stacked):
    """The device's cell, its terminal points (S, G, D) and its x extent, in its own frame."""
    key = (model, w, l, stacked)
    if key in UNITS:
        return UNITS[key]
    device_cell = pcell("pmos" if model.endswith("pmos") else "nmos", w=w, l=l, ng=1)
    activ = bounds(device_cell, ACTIV)
    activ_left, activ_bottom = min(box[0][0] for box in activ), min(box[0][1] for box in activ)
    activ_right, activ_top = max(box[1][0] for box in activ), max(box[1][1] for box in activ)
    strips = sorted(bounds(device_cell, METAL1), key=lambda box: box[0][0])
    (gate_left, gate_bottom), (gate_right, _) = bounds(device_cell, GATPOLY)[0]
    gate_x = 0.5 * (gate_left + gate_right)

    cell = gdstk.Cell(f"unit_{device_cell.name}_{'stacked' if stacked else 'plain'}")
    cell.add(gdstk.Reference(device_cell))

    # Gate contact below the diffusion, Metal1 out to the gate column
    half = max(0.15, 0.5 * (gate_right - gate_left))
    pad_y = activ_bottom + GATE_PAD_Y
    rectangle(cell, GATPOLY, gate_left, pad_y, gate_right, gate_bottom + 0.01)
    rectangle(cell, GATPOLY, gate_x - half, pad_y - 0.15, gate_x + half, pad_y + 0.15)
    square(cell, CONT, gate_x, pad_y, 0.16)
    gate_column = activ_left - GATE_COLUMN
    rectangle(cell, METAL1, gate_column - 0.105, pad_y - 0.15, gate_x + 0.13, pad_y + 0.15)
    points = {"G": (gate_column, pad_y)}

    # Via on each source and drain strip, near the channel end
    via_y = activ_bottom + min(0.5 * (activ_top - activ_bottom), 0.2)
    for terminal, ((strip_left, _), (strip_right, _)) in zip("SD", (strips[0], strips[-1])):
        x = 0.5 * (strip_left + strip_right)
        rectangle(cell, METAL1, x - 0.105, via_y - 0.22, x + 0.105, via_y + 0.22)
        points[terminal] = (x, via_y)

    # Via1 at every terminal, and up to Metal3 where the strap is Metal4
    for x, y in points.values():
        square(cell, VIA1, x, y, VIA)
        if stacked:
            rectangle(cell, METAL2, x - 0.1, y - 0.36, x + 0.1, y + 0.36)
            square(cell, VIA2, x, y, VIA)
            rectangle(cell, METAL3, x - 0.1, y - 0.36, x + 0.1, y + 0.36)
            square(cell, VIA3, x, y, VIA)
    library.add(cell)
    UNITS[key] = (cell, points, (gate_column - (DEVICE_GAP - GATE_COLUMN), activ_right), activ_top - activ_bottom)
    return UNITS[key]


# Rows

def row_sequence(left, right):
    """Left-half devices then the mirrored right half, each as (device, mirrored)."""
    return [(entry, False) for entry in left] + [(entry, True) for entry in reversed(right)]


def place_row(sequence, flip, stacked, start=None):
    """Placements and terminals of a row at y = 0, centred on x = 0 or from start."""
    units = [unit(entry["model"], entry["w"], entry["l"], stacked) for entry, _ in sequence]
    pads = [ISOLATION_GAP if entry["name"].split(".")[-1].startswith(TILT_SWITCHES) else 0.0
            for entry, _ in sequence]
    widths = [high - low + 2 * pad for (_, _, (low, high), _), pad in zip(units, pads)]
    mirrored_from = next((k for k, (_, mirrored) in enumerate(sequence) if mirrored), len(sequence))
    total = sum(widths) + (CENTRE_GAP if 0 < mirrored_from < len(sequence) else 0)
    left = -0.5 * total if start is None else start
    x = left
    references, columns = [], []
    for k, ((entry, mirrored), (cell, points, (low, high), _)) in enumerate(zip(sequence, units)):
        if k == mirrored_from and k > 0:
            x += CENTRE_GAP
        # x_reflection flips y; a half turn more flips x instead
        if mirrored:
            origin, rotation, reflect = x + pads[k] + high, math.pi, not flip
        else:
            origin, rotation, reflect = x + pads[k] - low, 0.0, flip
        references.append((cell, origin, rotation, reflect))
        for terminal, (px, py) in points.items():
            columns.append((entry["nets"][terminal], origin + (-px if mirrored else px), -py if flip else py))
        x += widths[k]
    return {"references": references, "columns": columns, "extent": (left, x),
            "height": max(height for *_, height in units)}


def draw_row(row, y):
    for cell, x, rotation, reflect in row["references"]:
        top_cell.add(gdstk.Reference(cell, (x, y), rotation=rotation, x_reflection=reflect))
    return [(net, x, y + dy) for net, x, dy in row["columns"]]


# Channel router

def assign_tracks(columns):
    """Metal3 tracks for the nets, by left edge; mirrored net pairs share one track."""
    spans, places = {}, {}
    for net, x in columns:
        low, high = spans.get(net, (x, x))
        spans[net] = (min(low, x), max(high, x))
        places.setdefault(net, []).append(x)
    symmetric = {net for net, xs in places.items() if all(min(abs(x + y) for y in xs) < 0.01 for x in xs)}
    groups, seen = [], set()
    for net in sorted(spans, key=lambda name: spans[name][0]):
        if net in seen:
            continue
        # A pair shares a track only where its halves do not overlap (the tilt nets cross over)
        partner = mirror_net(net)
        group = [net]
        if partner in spans and partner not in seen and spans[net][1] + 1.0 < spans[partner][0]:
            group.append(partner)
        seen.update(group)
        groups.append(group)
    # A net that is neither one of a pair nor mirror-symmetric itself gets a track as long right
    # of the centre line as left of it, so that both halves of a pair beside it see the same
    # neighbour
    tracks, used = {}, []
    for group in groups:
        intervals = [(spans[net][0] - 0.15, max(spans[net][1] + 0.15, spans[net][0] + 0.6)) for net in group]
        if len(group) == 1 and group[0] not in symmetric:
            reach = max(abs(value) for value in intervals[0])
            intervals = [(-reach, reach)]
        index = next(k for k in range(len(used) + 3) if fits(used, k, intervals, group))
        while index >= len(used):
            used.append([])
        used[index].extend((low, high, net) for net, (low, high) in zip(group, intervals))
        for net, (low, high) in zip(group, intervals):
            tracks[net] = (index, low, high)
    return tracks, len(used)


def fits(used, index, intervals, group):
    """Whether the intervals fit on a track, two tracks clear of what an input node must not see."""
    if index < len(used) and any(high + 0.21 > a and low < b + 0.21 for low, high in intervals
                                 for a, b, _ in used[index]):
        return False
    for k in range(max(index - 2, 0), min(index + 3, len(used))):
        for a, b, other in used[k] if k != index else ():
            for net, (low, high) in zip(group, intervals):
                if high + 1.0 > a and low < b + 1.0 and (disturbs(net, other) or disturbs(other, net)):
                    return False
    return True


def is_input(net):
    return net.rpartition(".")[2] in ("IN1", "IN2")


def owner(net):
    """The bit (a or b) whose net this is, or None for the shared nets."""
    prefix = net.rpartition(".")[0]
    if prefix:
        return prefix[-1]
    return {"OA1": "a", "OA2": "a", "COLPA": "a", "COLNA": "a",
            "OB1": "b", "OB2": "b", "COLPB": "b", "COLNB": "b"}.get(net)


def disturbs(net, other):
    """Whether other must stay away from the input node net. A tilt drain holds the level of the
    last read, and the other bit's nets swing with its decision, so either would make the
    threshold depend on the history."""
    if not is_input(net):
        return False
    if other.rpartition(".")[2] in ("TD1", "TD2"):
        return True
    return owner(other) not in (None, owner(net))


def mirror_net(net):
    prefix, _, name = net.rpartition(".")
    for first, second in MIRRORED_NETS:
        if prefix and name in (first, second):
            return f"{prefix}.{second if name == first else first}"
    pairs = {"OA1": "OA2", "OB1": "OB2", "COLNA": "COLPA", "COLNB": "COLPB"}
    pairs.update({value: key for key, value in pairs.items()})
    return pairs.get(net)


# Taps

def tap_strip(kind, x0, x1, y, rail, ends, stacked):
    """A 1 um tap strip from x0 to x1 with its bottom at y, and the rail's strap points."""
    length = round(x1 - x0, 1)
    tap = pcell(kind, w=1.0, l=length)
    # Turn the PCell so its length runs along the row
    top_cell.add(gdstk.Reference(tap, (x0 + length, y), rotation=0.5 * math.pi))
    points = []
    for x in ends:
        square(top_cell, VIA1, x, y + 0.5, VIA)
        if stacked:
            rectangle(top_cell, METAL2, x - 0.1, y + 0.14, x + 0.1, y + 0.86)
            square(top_cell, VIA2, x, y + 0.5, VIA)
            rectangle(top_cell, METAL3, x - 0.1, y + 0.14, x + 0.1, y + 0.86)
            square(top_cell, VIA3, x, y + 0.5, VIA)
        points.append((rail, x, y + 0.5))
    return points


def main():
    global library, top_cell
    PCELL_DIR.mkdir(parents=True, exist_ok=True)
    OUTPUT.parent.mkdir(parents=True, exist_ok=True)
    library = gdstk.Library("desfuse", unit=1e-6, precision=1e-9)
    top_cell = library.new_cell("desfuse_tile")

    # Row sequences from the placement table, cell A outside cell B
    def halves(table):
        left, right = [], []
        for first, second in table:
            for side in "AB":
                left.append(device(side, first))
                right.append(device(side, second))
        return left, right

    bottom_left, bottom_right = halves(BOTTOM_PAIRS)
    bottom = row_sequence([dummy("sg13_lv_nmos", "VSS")] + bottom_left, [dummy("sg13_lv_nmos", "VSS")] + bottom_right)
    pmos_left, pmos_right = halves(TOP_PMOS_PAIRS)
    pmos_left = ([dummy("sg13_lv_pmos", "VDDA")] + [device("A", name) for name in TOP_PMOS_COMMON] + pmos_left
                 + [device("A", MIRROR_PAIR[0]), device("B", MIRROR_PAIR[0])])
    pmos_right = ([dummy("sg13_lv_pmos", "VDDA")] + [device("B", name) for name in TOP_PMOS_COMMON] + pmos_right
                  + [device("A", MIRROR_PAIR[1]), device("B", MIRROR_PAIR[1])])
    top_pmos = row_sequence(pmos_left, pmos_right)

    # Place the rows along x; the bottom row is flipped so that its gates face the channel
    bottom_row = place_row(bottom, True, True)
    pmos_row = place_row(top_pmos, False, False)
    nmos_a = [(device("A", name), False) for name in TOP_NMOS]
    nmos_b = [(device("B", name), True) for name in reversed(TOP_NMOS)]
    width_a = sum(high - low for _, _, (low, high), _ in
                  (unit(e["model"], e["w"], e["l"], False) for e, _ in nmos_a))
    nmos_left = place_row(nmos_a, False, False, start=pmos_row["extent"][0] - SEGMENT_GAP - width_a)
    nmos_right = place_row(nmos_b, False, False, start=pmos_row["extent"][1] + SEGMENT_GAP)
    log(f"{len(bottom)} devices in the bottom row, {len(top_pmos) + 2 * len(TOP_NMOS)} in the top row")

    # Tap strap columns: NWell taps in the gaps beside the PMOS segment, substrate taps at the ends
    pmos_low, pmos_high = pmos_row["extent"][0] - 1.8, pmos_row["extent"][1] + 1.8
    nwell_straps = (pmos_low + 0.6, pmos_high - 0.6)
    top_nmos_low, top_nmos_high = nmos_left["extent"][0] - 1.5, nmos_right["extent"][1] + 1.5
    bottom_low, bottom_high = bottom_row["extent"][0] - 1.5, bottom_row["extent"][1] + 1.5
    tap_columns = [("VDDA", x) for x in nwell_straps] + [("VSS", top_nmos_low + 0.6), ("VSS", top_nmos_high - 0.6),
                                                         ("VSS", bottom_low + 0.6), ("VSS", bottom_high - 0.6)]

    # Size the channel, then draw the rows above and below it
    columns = [(net, x) for row in (bottom_row, pmos_row, nmos_left, nmos_right) for net, x, _ in row["columns"]]
    tracks, count = assign_tracks(columns + tap_columns)
    channel_low = 1.25
    y_top = channel_low + TRACK_PITCH * (count - 1) + 1.0
    bottom_points = draw_row(bottom_row, 0.0)
    top_points = draw_row(pmos_row, y_top) + draw_row(nmos_left, y_top) + draw_row(nmos_right, y_top)
    log(f"{len(tracks)} nets on {count} tracks")

    # Taps and the NWell
    tap_y = y_top + max(pmos_row["height"], nmos_left["height"]) + 0.6
    top_points += tap_strip("ntap1", pmos_low, pmos_high, tap_y, "VDDA", nwell_straps, False)
    top_points += tap_strip("ptap1", top_nmos_low, nmos_left["extent"][1], tap_y, "VSS", (top_nmos_low + 0.6,), False)
    top_points += tap_strip("ptap1", nmos_right["extent"][0], top_nmos_high, tap_y, "VSS", (top_nmos_high - 0.6,), False)
    bottom_tap_y = -bottom_row["height"] - 1.6
    bottom_points += tap_strip("ptap1", bottom_low, bottom_high, bottom_tap_y, "VSS",
                               (bottom_low + 0.6, bottom_high - 0.6), True)
    # One pSD over the PMOS segment, as the devices' own are closer than pSD.b
    rectangle(top_cell, PSD, pmos_row["extent"][0], y_top - 0.31, pmos_row["extent"][1], y_top + pmos_row["height"] + 0.31)
    rectangle(top_cell, NWELL, pmos_low - 0.4, y_top - 0.35, pmos_high + 0.4, tap_y + 1.4)

    # Straps down from the top row in Metal2, up from the bottom row in Metal4, tracks in Metal3
    def track_y(net):
        return channel_low + TRACK_PITCH * tracks[net][0]

    for net, x, y in top_points:
        rectangle(top_cell, METAL2, x - 0.1, y + 0.145, x + 0.1, track_y(net) - 0.145)
        square(top_cell, VIA2, x, track_y(net), VIA)
    for net, x, y in bottom_points:
        rectangle(top_cell, METAL4, x - 0.1, y - 0.145, x + 0.1, track_y(net) + 0.145)
        square(top_cell, VIA3, x, track_y(net), VIA)
    for net, (index, low, high) in tracks.items():
        y = track_y(net)
        rectangle(top_cell, METAL3, low, y - 0.1, high, y + 0.1)
        if net in PORTS:
            rectangle(top_cell, METAL3_PIN, low, y - 0.1, low + 0.4, y + 0.1)
            top_cell.add(gdstk.Label(net, (low + 0.2, y), layer=METAL3_TEXT[0], texttype=METAL3_TEXT[1]))

    # Write the tile
    missing = [port for port in PORTS if port not in tracks]
    if missing:
        sys.exit(f"layout: ports without a track: {' '.join(missing)}")
    library.write_gds(str(OUTPUT))
    (x0, y0), (x1, y1) = top_cell.bounding_box()
    log(f"{OUTPUT.relative_to(ROOT)}: {x1 - x0:.2f} um by {y1 - y0:.2f} um")


if __name__ == "__main__":
    main()
