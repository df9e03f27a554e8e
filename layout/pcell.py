#!/usr/bin/env python3
# One SG13G2 PCell to GDS
#
# Run with a Python that has the klayout module ($PYTHON_EXE) and KLAYOUT_PATH set to the kit's
# klayout folder: pcell.py KIND OUTPUT.gds NAME=VALUE ...

import os
import sys

import klayout.db as db

kit = os.environ["KLAYOUT_PATH"]
sys.path.append(os.path.join(kit, "python"))
sys.path.append(os.path.join(kit, "python", "pycell4klayout-api", "source", "python"))
import sg13g2_pycell_lib  # noqa: E402,F401  registers SG13_dev

kind, output = sys.argv[1], sys.argv[2]
parameters = {}
for pair in sys.argv[3:]:
    key, value = pair.split("=", 1)
    parameters[key] = int(value) if key == "ng" else float(value)

# Generate and flatten into a cell named after the output
layout = db.Layout()
layout.technology_name = "sg13g2"
cell = layout.create_cell(kind, "SG13_dev", parameters)
if cell is None:
    sys.exit(f"pcell: no {kind} in SG13_dev")
top = layout.create_cell(os.path.splitext(os.path.basename(output))[0])
top.insert(db.CellInstArray(cell.cell_index(), db.Trans()))
top.flatten(True)
layout.write(output)
print(f"pcell: {kind} {parameters} -> {output}")
