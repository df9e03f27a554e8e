#!/usr/bin/env python3
# desfuse_tile layout picture
#
# Run with a Python that has the klayout module ($PYTHON_EXE): plot_tile.py GDS PNG

import os
import sys

import klayout.lay as lay

gds, png = sys.argv[1], sys.argv[2]
layers = os.path.join(os.environ["PDK_ROOT"], "ihp-sg13g2", "libs.tech", "klayout", "tech", "sg13g2.lyp")

# Draw every level with the kit's layer colours
view = lay.LayoutView()
view.load_layout(gds)
view.load_layer_props(layers)
view.add_missing_layers()
view.set_config("grid-visible", "false")
view.set_config("text-visible", "false")
view.max_hier()
view.zoom_fit()
view.save_image(png, 1600, 240)
print(f"plot: {png} from {gds}")
