#!/usr/bin/env python3
"""Picture of a GDS with the kit's layer colours."""

import os
import sys

import klayout.lay as lay

LYP = os.path.join(os.environ.get("PDK_ROOT", "/opt/pdk"), "ihp-sg13g2", "libs.tech", "klayout",
                   "tech", "sg13g2.lyp")
WIDTH = 1600


def main(gds, png):
    view = lay.LayoutView()
    view.load_layout(gds)
    view.load_layer_props(LYP)
    view.max_hier()
    box = view.active_cellview().layout().top_cell().dbbox()
    height = max(200, round(WIDTH * box.height() / box.width()))
    view.resize(WIDTH, height)
    view.zoom_box(box.enlarged(2, 2))
    # Hide what only clutters the picture: text and the kit's marker layers
    view.set_config("text-visible", "false")
    view.set_config("background-color", "#ffffff")
    view.save_image(png, WIDTH, height)
    print(f"gmc_core_png: wrote {png} ({WIDTH} x {height})")


if __name__ == "__main__":
    if len(sys.argv) != 3:
        sys.exit("usage: gmc_core_png.py LAYOUT.gds OUT.png")
    main(sys.argv[1], sys.argv[2])
