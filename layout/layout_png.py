#!/usr/bin/env python3
# ==============================================================================
# layout_png.py  Picture of a drawn layout
# ==============================================================================

# The pictures in doc (sample_array.png, delay_line.png) are made by this script
# from the GDS in build/gds (make array-png, make delay-line-png) and are
# committed with it; redraw one after its layout changes.

import os
import sys

import klayout.db as db
import klayout.lay as lay

WIDTH_PX  = 1800
HEIGHT_PX = 240
LAYERS    = os.path.join(os.environ.get("PDK_ROOT", "/opt/pdk"),
                         "sky130A", "libs.tech", "klayout", "tech", "sky130A.lyp")


def main(gds, png, width, height):
    view = lay.LayoutView()
    view.set_config("background-color", "#ffffff")
    view.set_config("grid-visible", "false")
    view.set_config("text-visible", "false")
    view.load_layout(gds, 0)
    if os.path.isfile(LAYERS):
        view.load_layer_props(LAYERS)
    view.max_hier()
    view.zoom_box(view.cellview(0).cell.dbbox().enlarged(1.0, 1.0))
    view.save_image(png, width, height)


if __name__ == "__main__":
    if len(sys.argv) not in (3, 5):
        sys.exit("usage: layout_png.py LAYOUT.gds PICTURE.png [WIDTH_PX HEIGHT_PX]")
    size = (int(sys.argv[3]), int(sys.argv[4])) if len(sys.argv) == 5 else (WIDTH_PX, HEIGHT_PX)
    main(sys.argv[1], sys.argv[2], *size)
