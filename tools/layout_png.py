"""Writes doc/cp-layout.png, the plot of the drawn charge pump, from build/layout/cp.gds.

Run with KLayout's Python (`$PYTHON_EXE tools/layout_png.py`) after `make layout`.
"""
import os
import sys

import klayout.lay as lay

PDK_ROOT = os.environ.get("PDK_ROOT", "/opt/pdk")
LAYERS = os.path.join(PDK_ROOT, "sky130A/libs.tech/klayout/tech/sky130A.lyp")


def main(gds="build/layout/cp.gds", png="doc/cp-layout.png", width=1600):
    if not os.path.exists(gds):
        sys.exit("no layout at %s: run make layout" % gds)
    view = lay.LayoutView()
    view.set_config("background-color", "#ffffff")
    view.set_config("grid-visible", "false")
    view.set_config("text-visible", "true")
    view.load_layout(gds, True)
    view.load_layer_props(LAYERS)
    view.max_hier()
    box = view.cellview(0).layout().top_cell().dbbox().enlarged(1.0, 1.0)
    height = int(width * box.height() / box.width())
    view.zoom_box(box)
    view.save_image(png, width, height)
    print("wrote %s (%d x %d)" % (png, width, height))


if __name__ == "__main__":
    main(*sys.argv[1:])
