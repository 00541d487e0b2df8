#!/usr/bin/env python3
"""Picture of the drawn core for the documentation, from the GDS that layout/core.py writes.

    $PYTHON_EXE scripts/plot_layout.py build/gds/core.gds doc/core_layout.png
"""
import os
import sys

import klayout.lay as lay


def main(gds="build/gds/core.gds", png="doc/core_layout.png", width=1200):
    if not os.path.isfile(gds):
        sys.exit(f"plot_layout: {gds}: no such file (run make layout first)")
    view = lay.LayoutView()
    view.load_layout(gds, True)
    properties = os.path.join(os.environ.get("PDK_ROOT", "/opt/pdk"), "sky130A/libs.tech/klayout/tech/sky130A.lyp")
    if not os.path.isfile(properties):
        sys.exit(f"plot_layout: {properties}: no layer properties")
    view.load_layer_props(properties)
    view.set_config("grid-visible", "false")
    view.set_config("background-color", "#ffffff")
    view.max_hier()
    box = view.active_cellview().layout().top_cell().dbbox()
    height = int(width * box.height() / box.width()) + 1
    view.resize(width, height)
    view.zoom_box(box.enlarged(1, 1))
    view.save_image(png, width, height)
    print(f"wrote {png} ({width} x {height})")


if __name__ == "__main__":
    main(*sys.argv[1:])
