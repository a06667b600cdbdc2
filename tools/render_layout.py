#!/usr/bin/env python3
"""Render a GDS cell to a PNG with the kit's layer colours: render_layout.py GDS CELL PNG [WIDTH]."""

import os
import sys

import klayout.db as db
import klayout.lay as lay

# Drawn layers worth seeing at this scale, bottom up; the rest are hidden
SHOWN = ["64/20", "65/20", "65/44", "66/20", "86/20", "67/20", "68/20", "69/20", "70/20", "89/44", "71/20"]


def main():
    gds, cell, png = sys.argv[1:4]
    width = int(sys.argv[4]) if len(sys.argv) > 4 else 1000
    view = lay.LayoutView()
    view.set_config("background-color", "#ffffff")
    view.set_config("grid-visible", "false")
    view.set_config("text-visible", "false")
    view.load_layout(gds, False)
    view.load_layer_props(os.path.join(os.environ.get("PDK_ROOT", "/opt/pdk"), "sky130A/libs.tech/klayout/tech/sky130A.lyp"))
    for layer in view.each_layer():
        source = f"{layer.source_layer}/{layer.source_datatype}"
        layer.visible = source in SHOWN
        if source in ("70/20", "71/20", "89/44"):
            layer.dither_pattern = 5  # sparse hatching keeps the devices below readable
    view.select_cell(view.cellview(0).layout().cell(cell).cell_index(), 0)
    view.max_hier()
    view.zoom_fit()
    box = view.cellview(0).layout().cell(cell).dbbox()
    height = int(width * box.height() / box.width())
    view.save_image_with_options(png, width, height, 0, 1, 0, db.DBox(), False)


if __name__ == "__main__":
    main()
