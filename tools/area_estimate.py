#!/usr/bin/env python3
# Macro area from the drawn tile and the periphery's device areas

import argparse
import re
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
SPICE = ROOT / "spice"

TILES = 32
PERIPHERY = ("desfuse_header", "desfuse_bias", "desfuse_tiltdac")

# Devices of at least this gate or body area are drawn as dense arrays (header switch, decoupling,
# long resistors), so they take their own area plus a margin for guard rings and contacts
LARGE_UM2 = 10.0
LARGE_MARGIN = 1.2

SIZE = re.compile(r"\b([wl])=([0-9.]+)(u|n)?\b", re.IGNORECASE)
DEVICE = re.compile(r"^x\S+\s.*\b(sg13_lv_nmos|sg13_lv_pmos|rppd|rhigh|rsil)\b", re.IGNORECASE)


class AreaError(Exception):
    pass


def device_areas(text, name):
    """Gate or body areas in um2 of the kit devices of one subcircuit."""
    body, inside = [], False
    for line in text.splitlines():
        line = line.split(";")[0].strip()
        if line.lower().startswith(".subckt"):
            inside = line.split()[1] == name
            continue
        if line.lower().startswith(".ends"):
            inside = False
            continue
        if inside and DEVICE.match(line):
            sizes = {}
            for key, value, unit in SIZE.findall(line):
                sizes[key.lower()] = float(value) * (1e-3 if unit.lower() == "n" else 1.0)
            if set(sizes) != {"w", "l"}:
                raise AreaError(f"{name}: no W and L in '{line}'")
            body.append(sizes["w"] * sizes["l"])
    if not body:
        raise AreaError(f"{name}: no kit devices found")
    return body


def block_area(areas, ratio):
    """Estimated area: small devices at the drawn tile's ratio, large ones with a margin."""
    small = sum(a for a in areas if a < LARGE_UM2)
    large = sum(a for a in areas if a >= LARGE_UM2)
    return ratio * small + LARGE_MARGIN * large


def estimate(tile_um2, tile_devices_um2, blocks):
    """Area table rows (name, um2, how) and the total."""
    if tile_um2 <= 0 or tile_devices_um2 <= 0:
        raise AreaError("the tile's area and device area must be positive")
    ratio = tile_um2 / tile_devices_um2
    rows = [("array, 32 drawn tiles", TILES * tile_um2, "drawn")]
    for name, areas in blocks.items():
        rows.append((name, block_area(areas, ratio), "estimated"))
    return rows, ratio, sum(area for _, area, _ in rows)


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--tile-width", type=float, required=True, help="drawn tile width, um")
    parser.add_argument("--tile-height", type=float, required=True, help="drawn tile height, um")
    parser.add_argument("--sequencer", type=float, required=True, help="placed sequencer die area, um2")
    args = parser.parse_args()

    # Sum the device areas of the tile and of each periphery block
    tile_text = "\n".join((SPICE / f"{name}.spice").read_text()
                          for name in ("desfuse_cell", "desfuse_restore"))
    try:
        tile_devices = 2 * (sum(device_areas(tile_text, "desfuse_cell"))
                            + sum(device_areas(tile_text, "desfuse_restore")))
        blocks = {name: device_areas((SPICE / f"{name}.spice").read_text(), name) for name in PERIPHERY}
        rows, ratio, total = estimate(args.tile_width * args.tile_height, tile_devices, blocks)
    except (AreaError, OSError) as error:
        sys.exit(f"area: {error}")

    # Print the table
    rows.append(("desfuse_seq, placed and routed", args.sequencer, "flow"))
    total += args.sequencer
    print(f"area: tile {args.tile_width * args.tile_height:.1f} um2 over {tile_devices:.2f} um2 of devices, "
          f"ratio {ratio:.1f}")
    for name, area, how in rows:
        print(f"{name:34s} {area:12.0f} um2  {how}")
    print(f"{'total':34s} {total:12.0f} um2")


if __name__ == "__main__":
    main()
