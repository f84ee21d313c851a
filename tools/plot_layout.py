#!/usr/bin/env python3
"""Draws a cell of a GDS file as a PNG with the kit's layer colours (needs KLayout's Python module)."""

import argparse
import os
import sys
from pathlib import Path

import klayout.db as db
import klayout.lay as lay

# drawing layers shown, bottom to top (GDS layer/datatype); implants and markers are left out
SHOWN = ["64/20", "65/20", "66/20", "67/20", "68/20", "69/20", "70/20", "89/44", "71/20", "64/18"]


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("gds")
    parser.add_argument("cell")
    parser.add_argument("png")
    parser.add_argument("--width", type=int, default=900)
    parser.add_argument("--height", type=int, default=900)
    arguments = parser.parse_args(argv)

    layers = Path(os.environ["PDK_ROOT"]) / "sky130A/libs.tech/klayout/tech/sky130A.lyp"
    if not Path(arguments.gds).is_file() or not layers.is_file():
        print(f"plot_layout: missing {arguments.gds} or {layers}", file=sys.stderr)
        return 1

    view = lay.LayoutView()
    view.set_config("background-color", "#ffffff")
    view.set_config("grid-visible", "false")
    view.set_config("text-visible", "true")
    index = view.load_layout(arguments.gds, True)
    layout = view.cellview(index).layout()
    cell = layout.cell(arguments.cell)
    if cell is None:
        print(f"plot_layout: no cell {arguments.cell} in {arguments.gds}", file=sys.stderr)
        return 1
    view.select_cell(cell.cell_index(), index)
    view.load_layer_props(str(layers))
    shown = set(SHOWN)
    for node in view.each_layer():
        source = node.source.split("@")[0]
        node.visible = source in shown
    view.max_hier()
    view.zoom_fit()
    view.save_image(arguments.png, arguments.width, arguments.height)
    return 0


if __name__ == "__main__":
    sys.exit(main())
