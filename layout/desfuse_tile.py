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
METAL2_PIN, METAL2_TEXT = (10, 2), (10, 25)
METAL3_PIN, METAL3_TEXT = (30, 2), (30, 25)

# Rule-derived pitches, in um
VIA = 0.19
GATE_COLUMN = 0.36      # gate strap centre, left of the device's diffusion
DEVICE_GAP = 0.65       # diffusion to diffusion along a row
GATE_PAD_Y = -0.45      # poly contact centre, below the diffusion
TRACK_PITCH = 0.42
CENTRE_GAP = 0.80       # between the two mirrored halves of a row
ISOLATION_GAP = 1.0     # either side of a tilt switch
STRAP_PITCH = 0.41      # between parallel Metal2 or Metal4 straps
WELL_GAP = 1.2          # between PMOS and NMOS diffusion in one row, with the NWell edge halfway
TAP_SIZE = 0.78         # substrate tap among the NMOS of a row
METAL3_SPACE = 0.21
POLY_SPACE = 0.18

# Tilt switches, whose gate straps switch with TP and TN during a read. The free space beside them
# keeps those straps, and the tracks packed after them, away from the input nodes' straps.
TILT_SWITCHES = ("xtpst", "xtpdp")

PORTS = "VDDA VSS VBP VBPC VBN VBNC VBST VTP ON TP TN COLPA COLNA COLPB COLNB".split()

# Placement tables, from the row's ends towards its centre. The first name of a pair sits in the
# left half, its partner at the mirrored place in the right half; cell A is outside cell B, or a
# third entry names the one cell placed there. A single name puts cell A's device in the left half
# and cell B's at the mirrored place, and a leading ~ turns it, gate side towards the centre. A list
# is a run of NMOS in a notch of the top row's NWell, with its own substrate tap.
#
# The common-node devices, the followers and M1 sit in a notch at the centre, so that VC, VG and X1
# run over the top row, and the level-shift loads and switch beside it keep L1 short. The input
# devices of cell A and of cell B are grouped, so the two bits' input straps meet only once.
TOP_PMOS = ["dummy", "xoninvp",
            ("xtpnand1", "xtnnand1"), ("xtpnand2", "xtnnand2"), ("xtpinvp", "xtninvp"),
            "xeqp", "xeqip", "xeqjp", ["~xeqjn", "~xeqin", "xeqn", "xeqc", "~xeqs", "tap", "xeqkn"], "~xeqkp",
            ("r:xi1p", "r:xi2p"), ("r:xb1p", "r:xb2p"), ("xsb1", "xsb2"), ("xmb1", "xmb2"),
            ("xtps1", "xtps2"), ("xtpon1", "xtpon2"), ("xtpdp1", "xtpdp2"), ("xtpst1", "xtpst2"),
            ("xmp1", "xmp2"), "xpcgp", "xpcup", ("xmc1", "xmc2"), ("xmd1", "xmd2"), ("xmo1", "xmo2"),
            ["tap", "xst", ("xm21", "xm22", "A"), "xrvc", ("xm21", "xm22", "B"), "xrvg", "xmls",
             ("xm11", "xm12")],
            ("xmlb1", "xmlb2"), "xslb"]
BOTTOM = ["dummy", ("r:xdn1", "r:xdn2"), ("r:xen1", "r:xen2"), ("r:xb1n", "r:xb2n"), ("r:xi1n", "r:xi2n"),
          ("xtpnand3", "xtnnand3"), ("xtpnand4", "xtnnand4"), ("xtpinvn", "xtninvn"), "xoninvn",
          ("xms1a", "xms2a"), ("xms1b", "xms2b"), ("xms1c2", "xms2c2"), ("xms1d", "xms2d"),
          ("xms1c", "xms2c"), ("xro1", "xro2"), "xpcgn",
          "xmt1", "xmt2", "xmt3", "xmt4", "xmt5", "xmt6", "xmt7", "xmt8", "xmt9",
          ("xrg1", "xrg2", "A"), ("xm31", "xm32", "A"), ("xrin1", "xrin2", "A"), ("xm41", "xm42", "A"),
          ("xcc1", "xcc2", "A"), ("xrg1", "xrg2", "B"), ("xm31", "xm32", "B"), ("xrin1", "xrin2", "B"),
          ("xm41", "xm42", "B"), ("xcc1", "xcc2", "B")]

# Devices that join the two input nodes sit on the centre line, one stack in the bottom row and
# one in the PMOS segment, each as (cell, device) nearest the channel and (cell, device) beyond it.
# Centred, every such device has its IN1 strip and strap at the mirror image of its IN2 ones.
AXIS_BOTTOM = (("A", "xeqtn"), ("B", "xeqtn"))
AXIS_PMOS = (("B", "xeqtp"), ("A", "xeqtp"))

# Nets of the two neurons that are routed as mirror images
MIRRORED_NETS = [("IN1", "IN2"), ("S1", "S2"), ("D1", "D2"), ("G1", "G2"), ("B1", "B2"), ("X1", "X2"),
                 ("K1", "K2"), ("O1", "O2"), ("TS1", "TS2"), ("TD1", "TD2"),
                 ("TPB", "TNB"), ("TPM", "TNM"), ("TPA", "TNA"), ("A1", "A2"), ("E1", "E2")]

# The equalizer's nets, its inverter chain from input to output, and the local nets packed nearest
# their row. Each fF on DLY delays the release by about 2 ns at slow.
EQUALIZER_NETS = ("DLY", "EQS", "EQN", "EQ", "EQB")
EQUALIZER_CHAIN = ("DLY", "EQN", "EQ", "EQB")
FIRST_NETS = ("DLY", "EQS", "EQN")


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


def geometry(device_cell):
    """Diffusion box, source and drain strip centres and gate box of a single-finger PCell."""
    activ = bounds(device_cell, ACTIV)
    activ_box = (min(box[0][0] for box in activ), min(box[0][1] for box in activ),
                 max(box[1][0] for box in activ), max(box[1][1] for box in activ))
    strips = sorted(bounds(device_cell, METAL1), key=lambda box: box[0][0])
    strip_x = (0.5 * (strips[0][0][0] + strips[0][1][0]), 0.5 * (strips[-1][0][0] + strips[-1][1][0]))
    (gate_left, gate_bottom), (gate_right, gate_top) = bounds(device_cell, GATPOLY)[0]
    return activ_box, strip_x, (gate_left, gate_bottom, gate_right, gate_top)


def gate_pad(cell, gate, pad_y, dx=0.0, dy=0.0):
    """Poly from the gate down to a contact at pad_y, for a PCell placed at (dx, dy)."""
    gate_left, gate_bottom, gate_right, _ = gate
    gate_x = 0.5 * (gate_left + gate_right) + dx

    # A long gate reaches its contact through a neck of the pad's width, which keeps the poly
    # over the field, and the gate net's capacitance, small
    neck = min(0.15, 0.5 * (gate_right - gate_left))
    rectangle(cell, GATPOLY, gate_x - neck, pad_y, gate_x + neck, gate_bottom + dy + 0.01)
    rectangle(cell, GATPOLY, gate_x - 0.15, pad_y - 0.15, gate_x + 0.15, pad_y + 0.15)
    square(cell, CONT, gate_x, pad_y, 0.16)


def via_stack(cell, x, y, stacked):
    """Via1 at a terminal, and up to Metal3 where the strap is Metal4."""
    square(cell, VIA1, x, y, VIA)
    if stacked:
        rectangle(cell, METAL2, x - 0.1, y - 0.36, x + 0.1, y + 0.36)
        square(cell, VIA2, x, y, VIA)
        rectangle(cell, METAL3, x - 0.1, y - 0.36, x + 0.1, y + 0.36)
        square(cell, VIA3, x, y, VIA)


def unit(model, w, l, stacked):
    """The device's cell, its terminal points (S, G, D) and its x extent, in its own frame."""
    key = (model, w, l, stacked)
    if key in UNITS:
        return UNITS[key]
    device_cell = pcell("pmos" if model.endswith("pmos") else "nmos", w=w, l=l, ng=1)
    (activ_left, activ_bottom, activ_right, activ_top), strip_x, gate = geometry(device_cell)
    gate_x = 0.5 * (gate[0] + gate[2])

    cell = gdstk.Cell(f"unit_{device_cell.name}_{'stacked' if stacked else 'plain'}")
    cell.add(gdstk.Reference(device_cell))

    # Gate contact below the diffusion, Metal1 out to the gate column. A gate long enough to keep
    # the strap pitch from both strips takes its strap at the contact, without the Metal1 run.
    pad_y = activ_bottom + GATE_PAD_Y
    gate_pad(cell, gate, pad_y)
    if min(gate_x - strip_x[0], strip_x[1] - gate_x) >= STRAP_PITCH:
        gate_column = gate_x
        rectangle(cell, METAL1, gate_x - 0.155, pad_y - 0.15, gate_x + 0.155, pad_y + 0.15)
    else:
        gate_column = activ_left - GATE_COLUMN
        rectangle(cell, METAL1, gate_column - 0.105, pad_y - 0.15, gate_x + 0.13, pad_y + 0.15)
    points = {"G": (gate_column, pad_y)}

    # Via on each source and drain strip, near the channel end
    via_y = activ_bottom + min(0.5 * (activ_top - activ_bottom), 0.2)
    for terminal, x in zip("SD", strip_x):
        rectangle(cell, METAL1, x - 0.105, via_y - 0.22, x + 0.105, via_y + 0.22)
        points[terminal] = (x, via_y)

    # Via1 at every terminal, and up to Metal3 where the strap is Metal4
    for x, y in points.values():
        via_stack(cell, x, y, stacked)
    library.add(cell)
    UNITS[key] = (cell, points, (activ_left - DEVICE_GAP, activ_right), activ_top - activ_bottom)
    return UNITS[key]


def axis_unit(model, w, l, stacked):
    """Two devices of one size centred on x = 0, one beyond the other, with every contact in mirrored
    pairs. Terminals: the inner device's L, R and gate GL, GR, the outer device's OL, OR, OGL, OGR."""
    key = ("axis", model, w, l, stacked)
    if key in UNITS:
        return UNITS[key]
    device_cell = pcell("pmos" if model.endswith("pmos") else "nmos", w=w, l=l, ng=1)
    (activ_left, activ_bottom, activ_right, activ_top), strip_x, gate = geometry(device_cell)
    dx = -0.5 * (gate[0] + gate[2])
    strip = 0.5 * (strip_x[1] - strip_x[0])
    if abs(strip_x[0] + strip_x[1] + 2 * dx) > 0.005:
        sys.exit(f"layout: {device_cell.name} is not symmetric about its gate")

    # Columns from the centre outwards: inner strips, inner gate, outer strips, outer gate
    gate_column = max(activ_right + dx, -(activ_left + dx)) + GATE_COLUMN
    outer_column = gate_column + STRAP_PITCH
    outer_gate_column = outer_column + STRAP_PITCH
    pad_y = activ_bottom + GATE_PAD_Y
    via_y = activ_bottom + min(0.5 * (activ_top - activ_bottom), 0.2)

    # The outer device's gate pad clears the inner device's poly end
    rise = math.ceil((gate[3] + POLY_SPACE - (pad_y - 0.15)) * 100 - 1e-6) / 100

    cell = gdstk.Cell(f"axis_{device_cell.name}_{'stacked' if stacked else 'plain'}")
    points = {}
    for prefix, y, column in (("", 0.0, gate_column), ("O", rise, outer_gate_column)):
        cell.add(gdstk.Reference(device_cell, (dx, y)))
        gate_pad(cell, gate, pad_y + y, dx, y)
        rectangle(cell, METAL1, -column - 0.105, pad_y + y - 0.15, column + 0.105, pad_y + y + 0.15)
        points[prefix + "GL"], points[prefix + "GR"] = (-column, pad_y + y), (column, pad_y + y)
        for side, sign in (("L", -1), ("R", 1)):
            rectangle(cell, METAL1, sign * strip - 0.105, via_y + y - 0.22, sign * strip + 0.105, via_y + y + 0.22)
            points[prefix + side] = (sign * strip, via_y + y)

    # Jog the outer strips out past the inner gate columns
    for side, sign in (("OL", -1), ("OR", 1)):
        x, y = points[side]
        rectangle(cell, METAL1, x, y - 0.105, sign * (outer_column + 0.145), y + 0.105)
        points[side] = (sign * outer_column, y)
    for x, y in points.values():
        via_stack(cell, x, y, stacked)
    library.add(cell)
    reach = outer_gate_column + DEVICE_GAP - GATE_COLUMN
    UNITS[key] = (cell, points, (-reach, reach), rise + activ_top - activ_bottom)
    return UNITS[key]


def axis_entry(stack):
    """The row entry of an axis stack: its two devices and the net of every terminal."""
    inner, outer = (device(side, name) for side, name in stack)
    nets = {}
    for prefix, entry in (("", inner), ("O", outer)):
        if entry["model"] != inner["model"] or (entry["w"], entry["l"]) != (inner["w"], inner["l"]):
            sys.exit(f"layout: {entry['name']} differs from {inner['name']} in its axis stack")
        left, right = entry["nets"]["D"], entry["nets"]["S"]
        if mirror_net(left) != right:
            sys.exit(f"layout: {entry['name']} does not join a mirrored pair of nets")
        if left.rpartition(".")[2] not in (first for first, _ in MIRRORED_NETS):
            left, right = right, left
        nets.update({prefix + "L": left, prefix + "R": right,
                     prefix + "GL": entry["nets"]["G"], prefix + "GR": entry["nets"]["G"]})
    return {"name": f"{inner['name']} {outer['name']}", "model": inner["model"], "w": inner["w"],
            "l": inner["l"], "nets": nets, "axis": True, "devices": [inner["name"], outer["name"]]}


def tap_unit(stacked):
    """A substrate tap with one terminal (T) in its middle, in a unit's frame."""
    key = ("tap", stacked)
    if key in UNITS:
        return UNITS[key]
    tap = pcell("ptap1", w=TAP_SIZE, l=TAP_SIZE)
    cell = gdstk.Cell(f"unit_{tap.name}_{'stacked' if stacked else 'plain'}")
    cell.add(gdstk.Reference(tap))
    points = {"T": (0.5 * TAP_SIZE, 0.5 * TAP_SIZE)}
    via_stack(cell, *points["T"], stacked)
    library.add(cell)
    UNITS[key] = (cell, points, (-DEVICE_GAP, TAP_SIZE), TAP_SIZE)
    return UNITS[key]


def tap_entry():
    return {"name": "tap", "model": "ptap1", "nets": {"T": "VSS"}, "island": True}


def unit_of(entry, stacked):
    if entry["model"] == "ptap1":
        return tap_unit(stacked)
    maker = axis_unit if entry.get("axis") else unit
    return maker(entry["model"], entry["w"], entry["l"], stacked)


# Rows

def row_sequence(left, right, centre=None):
    """Left-half devices, an axis stack if any, then the mirrored right half, each as (device, mirrored)."""
    return ([(entry, False) for entry in left] + ([(centre, False)] if centre else [])
            + [(entry, True) for entry in reversed(right)])


def place_row(sequence, flip, stacked, start=None):
    """Placements and terminals of a row at y = 0, centred on x = 0 or from start."""
    units = [unit_of(entry, stacked) for entry, _ in sequence]
    pads = [ISOLATION_GAP if entry["name"].split(".")[-1].startswith(TILT_SWITCHES) else 0.0
            for entry, _ in sequence]
    widths = [high - low + 2 * pad for (_, _, (low, high), _), pad in zip(units, pads)]
    mirrored_from = next((k for k, (_, mirrored) in enumerate(sequence) if mirrored), len(sequence))
    if any(entry.get("axis") for entry, _ in sequence):
        mirrored_from = len(sequence)
    islands = [bool(entry.get("island")) for entry, _ in sequence]
    if islands and (islands[0] or islands[-1]):
        sys.exit("layout: an NWell notch must not reach the end of a row")
    changes = [k for k in range(1, len(sequence)) if islands[k] != islands[k - 1]]

    # A device turned against its neighbour brings two diffusions face to face, so they get the
    # device gap between them
    turned = [mirrored != entry.get("turn", False) for entry, mirrored in sequence]
    plain = [not entry.get("axis") and not pad for (entry, _), pad in zip(sequence, pads)]
    extra = [DEVICE_GAP if 0 < k != mirrored_from and k not in changes and plain[k - 1] and plain[k]
             and not turned[k - 1] and turned[k] else 0.0 for k in range(len(sequence))]
    total = (sum(widths) + sum(extra) + (CENTRE_GAP if 0 < mirrored_from < len(sequence) else 0)
             + WELL_GAP * len(changes))
    left = -0.5 * total if start is None else start
    x = left
    references, columns, well_edges, runs = [], [], [], [[left, None]]
    for k, ((entry, mirrored), (cell, points, (low, high), _)) in enumerate(zip(sequence, units)):
        if k == mirrored_from and k > 0:
            x += CENTRE_GAP
        if k in changes:
            well_edges.append(x + 0.5 * WELL_GAP)
            runs[-1][1] = x
            x += WELL_GAP
            runs.append([x, None])
        x += extra[k]

        # x_reflection flips y; a half turn more flips x instead
        if turned[k]:
            origin, rotation, reflect = x + pads[k] + high, math.pi, not flip
        else:
            origin, rotation, reflect = x + pads[k] - low, 0.0, flip
        references.append((cell, origin, rotation, reflect))
        for terminal, (px, py) in points.items():
            columns.append((entry["nets"][terminal], origin + (-px if turned[k] else px), -py if flip else py))
        x += widths[k]
    runs[-1][1] = x
    return {"references": references, "columns": columns, "extent": (left, x),
            "height": max((height for *_, height in units), default=0.0),
            "island_height": max((height for (*_, height), island in zip(units, islands) if island), default=0.0),
            "notches": list(zip(well_edges[0::2], well_edges[1::2])), "wells": runs[0::2]}


def draw_row(row, y):
    for cell, x, rotation, reflect in row["references"]:
        top_cell.add(gdstk.Reference(cell, (x, y), rotation=rotation, x_reflection=reflect))
    return [(net, x, y + dy) for net, x, dy in row["columns"]]


# Channel router

def track_groups(columns, paired):
    """The nets in groups that share a track, each with its Metal3 intervals, its count of
    terminals and its pull toward the bottom row. Mirrored nets share a track where their halves
    do not meet."""
    spans, places, pull = {}, {}, {}
    for net, x, side in columns:
        low, high = spans.get(net, (x, x))
        spans[net] = (min(low, x), max(high, x))
        places.setdefault(net, []).append(x)
        pull[net] = pull.get(net, 0) + (1 if side == "bottom" else -1)
    symmetric = {net for net, xs in places.items() if all(min(abs(x + y) for y in xs) < 0.01 for x in xs)}
    groups, seen = [], set()
    for net in sorted(spans, key=lambda name: spans[name][0]):
        if net in seen:
            continue
        # A pair shares a track only where its halves keep the Metal3 space (the tilt nets cross
        # over, and the input nodes come within 0.6 um of each other at the axis stacks)
        partner = mirror_net(net)
        group = [net]
        if (partner in spans and partner not in seen
                and interval(*spans[net])[1] + METAL3_SPACE <= interval(*spans[partner])[0] + 1e-6):
            group.append(partner)
        seen.update(group)

        # A net alone on its track that is not mirror-symmetric itself gets its mirror image added
        # where the neuron pairs run, so that both halves of a pair see the same neighbour
        intervals = [interval(*spans[net]) for net in group]
        if len(group) == 1 and net not in symmetric:
            low, high = intervals[0]
            image_low, image_high = max(-high, -paired - 0.15), min(-low, paired + 0.15)
            if image_low < image_high:
                intervals = [(min(low, image_low), max(high, image_high))]
        count = sum(len(places[name]) for name in group)
        groups.append((group, intervals, count, sum(pull[name] for name in group)))
    return groups


def pack(items):
    """First-fit packing of (group, intervals) items in the order given; track 0 comes first."""
    used = []
    for group, intervals in items:
        index = next(k for k in range(len(used) + 3) if fits(used, k, intervals, group))
        while index >= len(used):
            used.append([])
        used[index].extend((low, high, net) for net, (low, high) in zip(group, intervals))
    return used


def priority(group, count):
    """Packing order, nearest the terminals first: the equalizer's local nets, the spaced nets,
    the others by count of terminals, and last the rails and bias lines."""
    names = {base(net) for net in group}
    rank = 0 if names & set(FIRST_NETS) else 1 if names & set(SPACED_NETS) else 3 if names <= set(QUIET) else 2
    return (rank, -count)


def assign_tracks(columns, paired):
    """Metal3 tracks in the channel. Nets with more terminals in the bottom row are packed by left
    edge up from the bottom of the channel, the others down from its top."""
    stacks = ([], [])
    for group, intervals, _, weight in track_groups(columns, paired):
        stacks[0 if weight >= 0 else 1].append((priority(group, abs(weight)), group, intervals))

    # Pack each side, the nets with the most terminals on that side nearest to it
    bottom, top = (pack((group, intervals) for _, group, intervals in sorted(stack, key=lambda item: item[0]))
                   for stack in stacks)

    # Join the sides with as few free tracks between them as the spacing rules allow
    for gap in range(4):
        used = bottom + [[] for _ in range(gap)] + top[::-1]
        if all(fits(used[:k] + [[]] + used[k + 1:], k, [(low, high)], [net])
               for k, track in enumerate(used) for low, high, net in track):
            break
    tracks = {net: (index, low, high) for index, track in enumerate(used) for low, high, net in track}
    return tracks, len(used)


def assign_levels(columns, paired):
    """Metal3 levels over a row for the nets that have all their terminals in it, level 0 nearest
    the terminals."""
    items = sorted(track_groups(columns, paired), key=lambda item: priority(item[0], item[2]))
    used = pack((group, intervals) for group, intervals, *_ in items)
    return {net: (index, low, high) for index, level in enumerate(used) for low, high, net in level}, len(used)


def interval(low, high):
    """The Metal3 extent of a track over terminals from low to high."""
    return low - 0.15, max(high + 0.15, low + 0.6)


def fits(used, index, intervals, group):
    """Whether the intervals fit on a track, as far from the other tracks' nets as they must be."""
    if index < len(used) and any(high + METAL3_SPACE > a and low < b + METAL3_SPACE for low, high in intervals
                                 for a, b, _ in used[index]):
        return False
    for k in range(max(index - 2, 0), min(index + 3, len(used))):
        for a, b, other in used[k] if k != index else ():
            for net, (low, high) in zip(group, intervals):
                if high + 1.0 > a and low < b + 1.0 and abs(k - index) < clearance(net, other):
                    return False
    return True


BIAS_LINES = ("VBP", "VBPC", "VBN", "VBNC", "VBST", "VTP")
QUIET = ("VSS", "VDDA") + BIAS_LINES
TILT_NETS = ("TP", "TN", "TPB", "TNB", "TPA", "TNA", "TPM", "TNM", "TD1", "TD2")
OUTPUTS = ("O1", "O2", "OA1", "OA2", "OB1", "OB2")
SPACED_NETS = ("VC", "VG", "T", "PC")     # the common-node loop's nodes and the cascode gate


def base(net):
    return net.rpartition(".")[2]


def is_input(net):
    return base(net) in ("IN1", "IN2")


def is_pair(net):
    """Whether the net is one of a mirrored pair of a neuron, or of the tile's output ports."""
    return (bool(net.rpartition(".")[0]) and any(base(net) in pair for pair in MIRRORED_NETS)) or net in TILE_PAIRS


def owner(net):
    """The bit (a or b) whose net this is, or None for the shared nets."""
    prefix = net.rpartition(".")[0]
    if prefix:
        return prefix[-1]
    return {"OA1": "a", "OA2": "a", "COLPA": "a", "COLNA": "a",
            "OB1": "b", "OB2": "b", "COLPB": "b", "COLNB": "b"}.get(net)


def clearance(net, other):
    """Least track distance between two nets: 1 lets them be neighbours."""
    return max(one_way(net, other), one_way(other, net))


def one_way(net, other):
    # A tilt net kicks the input in a tilted read, a tilt drain holds the level of the last read,
    # the equalizer's nets step in every read and the other bit's nets swing with its decision,
    # so each would make the threshold depend on the history
    if is_input(net) and (base(other) in TILT_NETS + EQUALIZER_NETS or owner(other) not in (None, owner(net))):
        return 3

    # A pair's nets beside the other bit's pair carry that bit's decision into this bit's balance
    if is_pair(net) and is_pair(other) and owner(net) != owner(other):
        return 2

    # A switching neighbour kicks a bias line in every tile of the row at once
    if net in BIAS_LINES and other not in QUIET:
        return 2

    # The comparator slews its output with at most 1.5 uA, so its track keeps its wiring low
    if base(net) in OUTPUTS and other not in QUIET and mirror_net(net) != other:
        return 2

    # The common-node loop's nodes and the cascode gate keep a free track on either side
    if base(net) in SPACED_NETS:
        return 2

    # ON and ONB swing against each other, which doubles the charge between them
    if net == "ON" and base(other) == "ONB":
        return 2

    # The equalizers of the two cells switch together, and their long nets would double their load
    if base(net) in ("EQ", "EQB") and base(other) in ("EQ", "EQB") and owner(net) != owner(other):
        return 2

    # An equalizer stage's output beside its own input would slow the stage by its gain
    chain = [EQUALIZER_CHAIN.index(base(name)) if base(name) in EQUALIZER_CHAIN else None for name in (net, other)]
    if owner(net) == owner(other) and None not in chain and abs(chain[0] - chain[1]) == 1:
        return 2

    # The delay node sees nothing but free space beside it
    if base(net) == "DLY" and owner(net) == owner(other):
        return 2
    return 1


def mirror_net(net):
    """The net at the mirrored place: a neuron's partner, the other output port of the bit, the
    other tilt port, or the other cell's copy of a net of the cell's shared devices."""
    prefix, _, name = net.rpartition(".")
    for first, second in MIRRORED_NETS:
        if prefix and name in (first, second):
            return f"{prefix}.{second if name == first else first}"
    if prefix in ("xcella", "xcellb"):
        return f"{'xcellb' if prefix == 'xcella' else 'xcella'}.{name}"
    return TILE_PAIRS.get(net, {"TP": "TN", "TN": "TP"}.get(net))


TILE_PAIRS = {"OA1": "OA2", "OB1": "OB2", "COLNA": "COLPA", "COLNB": "COLPB"}
TILE_PAIRS.update({value: key for key, value in TILE_PAIRS.items()})


# Taps

def tap_strip(kind, x0, x1, y):
    """A 1 um tap strip from x0 to x1 with its bottom at y."""
    length = round(x1 - x0, 1)
    tap = pcell(kind, w=1.0, l=length)
    # Turn the PCell so its length runs along the row
    top_cell.add(gdstk.Reference(tap, (x0 + length, y), rotation=0.5 * math.pi))


def check_placement(rows):
    """Stop unless every device of the tile is placed exactly once, among devices of its own type."""
    placed = []
    for sequence, model in rows:
        for entry, _ in sequence:
            if entry["name"] == "tap":
                continue
            expected = "sg13_lv_nmos" if entry.get("island") else model
            if entry["model"] != expected:
                sys.exit(f"layout: {entry['name']} is {entry['model']}, placed among {expected}")
            if entry["name"] != "dummy":
                placed += entry.get("devices", [entry["name"]])
    expected = [f"{instance}.{name}" for instance, (subcircuit, _) in INSTANCES.items()
                for name in (RESTORE_DEVICES if subcircuit == "desfuse_restore" else CELL_DEVICES)]
    missing = sorted(set(expected) - set(placed))
    twice = sorted({name for name in placed if placed.count(name) > 1})
    unknown = sorted(set(placed) - set(expected))
    for problem, names in (("not placed", missing), ("placed twice", twice), ("not in the netlist", unknown)):
        if names:
            sys.exit(f"layout: {problem}: {' '.join(names)}")
    return len(placed)


def main():
    global library, top_cell
    PCELL_DIR.mkdir(parents=True, exist_ok=True)
    OUTPUT.parent.mkdir(parents=True, exist_ok=True)
    library = gdstk.Library("desfuse", unit=1e-6, precision=1e-9)
    top_cell = library.new_cell("desfuse_tile")

    # Row sequences from the placement tables, cell A outside cell B
    def halves(table, model, rail):
        left, right = [], []
        for entry in table:
            if entry == "dummy":
                left.append(dummy(model, rail))
                right.append(dummy(model, rail))
            elif isinstance(entry, str) and entry != "tap":
                turn = entry.startswith("~")
                left.append(dict(device("A", entry.lstrip("~")), turn=turn))
                right.append(dict(device("B", entry.lstrip("~")), turn=turn))
            elif isinstance(entry, list):
                island_left, island_right = halves(entry, model, rail)
                left += [dict(item, island=True) for item in island_left]
                right += [dict(item, island=True) for item in island_right]
            elif entry == "tap":
                left.append(tap_entry())
                right.append(tap_entry())
            else:
                first, second, *sides = entry
                for side in sides or "AB":
                    left.append(device(side, first))
                    right.append(device(side, second))
        return left, right

    bottom = row_sequence(*halves(BOTTOM, "sg13_lv_nmos", "VSS"), axis_entry(AXIS_BOTTOM))
    top_pmos = row_sequence(*halves(TOP_PMOS, "sg13_lv_pmos", "VDDA"), axis_entry(AXIS_PMOS))
    count = check_placement([(bottom, "sg13_lv_nmos"), (top_pmos, "sg13_lv_pmos")])

    # Place the rows along x; the bottom row is flipped so that its gates face the channel
    bottom_row = place_row(bottom, True, True)
    pmos_row = place_row(top_pmos, False, False)
    log(f"{count} devices placed, {len(bottom)} places in the bottom row and "
        f"{len(top_pmos)} in the top row")

    # Tap strips: the NWell's along the top row and the substrate's under the bottom row
    pmos_low, pmos_high = pmos_row["extent"][0] - 0.6, pmos_row["extent"][1] + 0.6
    bottom_low, bottom_high = bottom_row["extent"][0] - 1.5, bottom_row["extent"][1] + 1.5

    # Rail terminals: the PMOS segment's VDDA goes up to the NWell tap strip and the bottom row's
    # VSS down to the substrate tap strip, out of the channel. The bottom VSS terminals nearest
    # the ends of the top row's VSS terminals also go up, to join the two.
    def on_rail(net, row):
        return (row is pmos_row and net == "VDDA") or (row is bottom_row and net == "VSS")

    top_vss = [x for net, x, _ in pmos_row["columns"] if net == "VSS"]
    bottom_vss = [x for net, x, _ in bottom_row["columns"] if net == "VSS"]
    links = {min(bottom_vss, key=lambda x: abs(x - end)) for end in (min(top_vss), max(top_vss))} if top_vss else set()

    # Size the channel, then draw the rows above and below it
    columns = [(net, x, "bottom" if row is bottom_row else "top")
               for row in (bottom_row, pmos_row) for net, x, _ in row["columns"]
               if not on_rail(net, row) or (row is bottom_row and x in links)]
    paired = max(abs(x) for net, x, _ in columns if is_pair(net))

    # A net with every terminal in one row runs over that row, the others in the channel
    sides = {}
    for net, _, side in columns:
        sides.setdefault(net, set()).add(side)
    local = {net: side.pop() for net, side in sides.items() if len(side) == 1 and net not in ("VDDA", "VSS")}
    tracks, count = assign_tracks([column for column in columns if column[0] not in local], paired)
    levels = {side: assign_levels([column for column in columns if local.get(column[0]) == side], paired)
              for side in ("top", "bottom")}
    channel_low = 1.25
    y_top = channel_low + TRACK_PITCH * (count - 1) + 1.0
    bottom_points, top_points, rail_points = [], [], []
    for row, y, points in ((bottom_row, 0.0, bottom_points), (pmos_row, y_top, top_points)):
        for net, x, y_point in draw_row(row, y):
            if on_rail(net, row):
                rail_points.append((net, x, y_point))
            if not on_rail(net, row) or (row is bottom_row and x in links):
                points.append((net, x, y_point))
    log(f"{len(tracks)} nets on {count} tracks, {len(local)} over the rows on "
        f"{levels['top'][1]} levels above and {levels['bottom'][1]} below")

    # Level heights: from the top row's source and drain vias up, clear of the channel's last
    # track, and below the bottom row's Metal3 pads
    level_start = {"top": y_top + 0.2, "bottom": min(y for _, _, y in bottom_points) - 0.36 - METAL3_SPACE - 0.1}

    def level_y(net):
        side = local[net]
        return level_start[side] + (1 if side == "top" else -1) * TRACK_PITCH * levels[side][0][net][0]

    # List the tracks from the bottom of the channel up, and the levels, for the designers
    listing = ROOT / "build" / "layout" / "tracks.txt"
    with listing.open("w") as out:
        for net, (index, low, high) in sorted(tracks.items(), key=lambda item: (item[1][0], item[1][1])):
            out.write(f"{index:3d} {low:9.2f} {high:9.2f} {net}\n")
        for side in ("top", "bottom"):
            for net, (index, low, high) in sorted(levels[side][0].items(), key=lambda item: (item[1][0], item[1][1])):
                out.write(f"{side[0]}{index:2d} {low:9.2f} {high:9.2f} {net}\n")

    # Taps and the NWell
    tap_y = y_top + pmos_row["height"] + 0.6
    tap_strip("ntap1", pmos_low, pmos_high, tap_y)
    bottom_tap_y = -bottom_row["height"] - 1.6
    tap_strip("ptap1", bottom_low, bottom_high, bottom_tap_y)
    # One pSD over each run of PMOS, as the devices' own are closer than pSD.b
    for low, high in pmos_row["wells"]:
        rectangle(top_cell, PSD, low, y_top - 0.31, high, y_top + pmos_row["height"] + 0.31)

    # One NWell over the segment and its tap strip, with a notch from below for each run of NMOS
    well = gdstk.rectangle((pmos_low - 0.4, y_top - 0.35), (pmos_high + 0.4, tap_y + 1.4))
    notches = [gdstk.rectangle((low, y_top - 1.0), (high, y_top + pmos_row["island_height"] + 0.6))
               for low, high in pmos_row["notches"]]
    for polygon in gdstk.boolean(well, notches, "not") if notches else [well]:
        polygon.layer, polygon.datatype = NWELL
        top_cell.add(polygon)

    # Rail straps in Metal2, to the middle of the tap strips
    for net, x, y in rail_points:
        strip_y = tap_y + 0.5 if net == "VDDA" else bottom_tap_y + 0.5
        rectangle(top_cell, METAL2, x - 0.1, y - 0.145 if net == "VDDA" else y + 0.145, x + 0.1, strip_y)
        if net == "VSS" and x not in links:
            rectangle(top_cell, METAL4, x - 0.1, y - 0.36, x + 0.1, y + 0.36)
        square(top_cell, VIA1, x, strip_y, VIA)
        rectangle(top_cell, METAL2, x - 0.1, strip_y - 0.145, x + 0.1, strip_y + 0.145)
    for port in ("VDDA", "VSS"):
        x, y = min((x, y) for net, x, y in rail_points if net == port)
        strip_y = tap_y + 0.5 if port == "VDDA" else bottom_tap_y + 0.5
        rectangle(top_cell, METAL2_PIN, x - 0.1, strip_y - 0.145, x + 0.1, strip_y + 0.145)
        top_cell.add(gdstk.Label(port, (x, strip_y), layer=METAL2_TEXT[0], texttype=METAL2_TEXT[1]))

    # Straps from the top row in Metal2, down to a track in the channel or up to a level
    def track_y(net):
        return channel_low + TRACK_PITCH * tracks[net][0]

    for net, x, y in top_points:
        if net in local:
            low, high = min(y, level_y(net)) - 0.145, max(y, level_y(net)) + 0.145
            rectangle(top_cell, METAL2, x - 0.1, low, x + 0.1, max(high, low + 0.72))
            square(top_cell, VIA2, x, level_y(net), VIA)
        else:
            rectangle(top_cell, METAL2, x - 0.1, y + 0.145, x + 0.1, track_y(net) - 0.145)
            square(top_cell, VIA2, x, track_y(net), VIA)

    # Straps from the bottom row in Metal4, up to a track or down to a level; runs in Metal3
    for net, x, y in bottom_points:
        if net in local:
            low, high = min(y, level_y(net)) - 0.145, max(y, level_y(net)) + 0.145
            rectangle(top_cell, METAL4, x - 0.1, min(low, high - 0.72), x + 0.1, high)
            square(top_cell, VIA3, x, level_y(net), VIA)
        else:
            rectangle(top_cell, METAL4, x - 0.1, y - 0.145, x + 0.1, track_y(net) + 0.145)
            square(top_cell, VIA3, x, track_y(net), VIA)
    runs = [(net, track_y(net), low, high) for net, (_, low, high) in tracks.items()]
    runs += [(net, level_y(net), low, high) for side in levels.values() for net, (_, low, high) in side[0].items()]
    for net, y, low, high in runs:
        rectangle(top_cell, METAL3, low, y - 0.1, high, y + 0.1)
        if net in PORTS and net not in ("VDDA", "VSS"):
            rectangle(top_cell, METAL3_PIN, low, y - 0.1, low + 0.4, y + 0.1)
            top_cell.add(gdstk.Label(net, (low + 0.2, y), layer=METAL3_TEXT[0], texttype=METAL3_TEXT[1]))

    # Write the tile
    missing = [port for port in PORTS if port not in tracks and port not in local and port not in ("VDDA", "VSS")]
    if missing:
        sys.exit(f"layout: ports without a track: {' '.join(missing)}")
    library.write_gds(str(OUTPUT))
    (x0, y0), (x1, y1) = top_cell.bounding_box()
    log(f"{OUTPUT.relative_to(ROOT)}: {x1 - x0:.2f} um by {y1 - y0:.2f} um")


if __name__ == "__main__":
    main()
