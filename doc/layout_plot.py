#!/usr/bin/env python3
import os
import pathlib
import sys

import klayout.db as db
import klayout.lay as lay

LAYER_PROPERTIES = pathlib.Path(os.environ["PDK_ROOT"]) / "ihp-sg13g2/libs.tech/klayout/tech/sg13g2.lyp"
# Drawing layers shown; the kit's text, pin and marker layers would hide the devices.
SHOWN = {(1, 0), (5, 0), (8, 0), (10, 0), (30, 0), (50, 0), (67, 0), (126, 0), (31, 0), (36, 0)}


def main(argv):
    if len(argv) != 3:
        raise SystemExit("usage: layout_plot.py GDS OUTPUT_PNG")
    view = lay.LayoutView()
    view.load_layout(argv[1])
    view.load_layer_props(str(LAYER_PROPERTIES))
    for layer in view.each_layer():
        layer.visible = (layer.source_layer, layer.source_datatype) in SHOWN
    view.max_hier()
    view.set_config("background-color", "#ffffff")
    view.zoom_fit()
    box = view.box()
    width = 720
    view.save_image(argv[2], width, int(width * box.height() / box.width()))


if __name__ == "__main__":
    main(sys.argv)
