#!/usr/bin/env python3
# Wiring capacitance per net

import argparse
import sys
from collections import defaultdict
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
NETLIST = ROOT / "build" / "extracted" / "desfuse_tile.spice"

# Nets of a cell, in the order of the report
CELL_NETS = ["IN1", "IN2", "VC", "VG", "T", "O1", "O2", "PC", "L1", "ONB", "DLY", "EQS", "EQN", "EQ", "EQB",
             "S1", "S2", "D1", "D2", "G1", "G2", "B1", "B2", "X1", "X2", "K1", "K2",
             "TS1", "TS2", "TD1", "TD2", "TPB", "TNB", "TPA", "TNA", "TPM", "TNM"]
RESTORE_NETS = ["A1", "A2", "B1", "B2", "E1", "E2"]

# Tile nets that belong to one cell
CELL_PORTS = {"O1": ("oa1", "ob1"), "O2": ("oa2", "ob2")}


def read(path):
    """Total wiring capacitance of each net, and each net's couplings, in fF."""
    total, coupling = defaultdict(float), defaultdict(lambda: defaultdict(float))
    for line in Path(path).read_text().splitlines():
        fields = line.split()
        if not fields or not fields[0].upper().startswith("C"):
            continue
        first, second, value = fields[1].lower(), fields[2].lower(), float(fields[3]) * 1e15
        total[first] += value
        total[second] += value
        coupling[first][second] += value
        coupling[second][first] += value
    return total, coupling


def cell_net(cell, name):
    if name in CELL_PORTS:
        return CELL_PORTS[name]["ab".index(cell)]
    return f"xcell{cell}_{name.lower()}"


def main():
    parser = argparse.ArgumentParser(description="wiring capacitance of each net of the extracted tile")
    parser.add_argument("netlist", nargs="?", default=str(NETLIST))
    parser.add_argument("--net", action="append", default=[],
                        help="list the couplings of this extracted net (for example xcella_vc)")
    parser.add_argument("--top", type=int, default=12, help="couplings listed for each --net")
    arguments = parser.parse_args()

    if not Path(arguments.netlist).exists():
        sys.exit(f"wiring: {arguments.netlist} not found; run signoff extract signoff/desfuse_tile.toml desfuse_tile")
    total, coupling = read(arguments.netlist)
    print(f"wiring: {arguments.netlist}, {sum(total.values()) / 2:.1f} fF in all")

    # Cell nets, cell A beside cell B
    print(f"{'net':8} {'cell A':>8} {'cell B':>8}  (fF)")
    for name in CELL_NETS:
        print(f"{name:8} {total.get(cell_net('a', name), 0.0):8.2f} {total.get(cell_net('b', name), 0.0):8.2f}")
    for name in RESTORE_NETS:
        print(f"r.{name:6} {total.get(f'xrsta_{name.lower()}', 0.0):8.2f} {total.get(f'xrstb_{name.lower()}', 0.0):8.2f}")

    # Tile nets shared by both cells
    print()
    for name in sorted(net for net in total if not net.startswith(("xcell", "xrst", "oa", "ob"))):
        print(f"{name:8} {total[name]:8.2f}")

    # Largest couplings of the nets asked for
    for net in arguments.net:
        net = net.lower()
        print(f"\n{net}: {total.get(net, 0.0):.2f} fF")
        for other, value in sorted(coupling[net].items(), key=lambda item: -item[1])[:arguments.top]:
            print(f"  {other:16} {value:7.3f}")


if __name__ == "__main__":
    main()
