#!/usr/bin/env python3
import argparse
import os
import sys

import klayout.db as db
import klayout.lay as lay

PROGRAM = "layout_png.py"
LAYER_PROPERTIES = "ihp-sg13g2/libs.tech/klayout/tech/sg13g2.lyp"


def draw(gds, png, width=800, cell=None):
    if not os.path.isfile(gds):
        raise FileNotFoundError(f"{gds}: no such layout")
    properties = os.path.join(os.environ.get("PDK_ROOT", ""), LAYER_PROPERTIES)
    if not os.path.isfile(properties):
        raise FileNotFoundError(f"{properties}: no layer properties, is PDK_ROOT set?")

    view = lay.LayoutView()
    view.set_config("background-color", "#ffffff")
    view.set_config("grid-visible", "false")
    index = view.load_layout(gds, True)
    cellview = view.cellview(index)
    if cell is not None:
        if cellview.layout().cell(cell) is None:
            raise ValueError(f"{gds}: no cell {cell}")
        cellview.set_cell_name(cell)
    top = cellview.cell
    if top is None or top.bbox().empty():
        raise ValueError(f"{gds}: empty layout")
    view.load_layer_props(properties)
    view.max_hier()
    view.zoom_fit()

    box = top.dbbox()
    height = max(1, round(width * box.height() / box.width()))
    view.save_image_with_options(png, width, height, 0, 2, 0, box.enlarged(box.width() * 0.02), False)
    return width, height


def main(argv):
    parser = argparse.ArgumentParser(prog=PROGRAM)
    parser.add_argument("gds")
    parser.add_argument("png")
    parser.add_argument("--width", type=int, default=800)
    parser.add_argument("--cell")
    options = parser.parse_args(argv)
    try:
        width, height = draw(options.gds, options.png, options.width, options.cell)
    except (OSError, ValueError, RuntimeError) as error:
        print(f"{PROGRAM}: {error}", file=sys.stderr)
        return 1
    print(f"wrote {options.png} ({width} x {height} px)")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
