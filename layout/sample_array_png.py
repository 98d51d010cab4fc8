#!/usr/bin/env python3
# ==============================================================================
# sample_array_png.py  Picture of the sampler array layout
# ==============================================================================

# doc/sample_array.png is made by this script from build/gds/sample_array.gds
# (make array-png) and is committed with it; redraw it after a layout change.

import os
import sys

import klayout.db as db
import klayout.lay as lay

WIDTH_PX  = 1800
HEIGHT_PX = 240
LAYERS    = os.path.join(os.environ.get("PDK_ROOT", "/opt/pdk"),
                         "sky130A", "libs.tech", "klayout", "tech", "sky130A.lyp")


def main(gds, png):
    view = lay.LayoutView()
    view.set_config("background-color", "#ffffff")
    view.set_config("grid-visible", "false")
    view.set_config("text-visible", "false")
    view.load_layout(gds, 0)
    if os.path.isfile(LAYERS):
        view.load_layer_props(LAYERS)
    view.max_hier()
    view.zoom_box(view.cellview(0).cell.dbbox().enlarged(1.0, 1.0))
    view.save_image(png, WIDTH_PX, HEIGHT_PX)


if __name__ == "__main__":
    if len(sys.argv) != 3:
        sys.exit("usage: sample_array_png.py LAYOUT.gds PICTURE.png")
    main(sys.argv[1], sys.argv[2])
