#!/usr/bin/env python3
# ------------------------------------------------------------------------------
# picture.py  Renders drawn blocks' GDS to a PNG in doc/
# ------------------------------------------------------------------------------
# Makes doc/ztc_core_layout.png and doc/blocks_layout.png, which are generated
# and committed with this script:
#   python3 layout/picture.py build/layout/ztc_core.gds doc/ztc_core_layout.png
#   python3 layout/picture.py build/layout/{out_bank,trim_dac,ready_det,en_buf}.gds doc/blocks_layout.png
# Several blocks are set side by side, bottoms in line, in the order given.

import sys
import tempfile
from pathlib import Path

import klayout.db as db
import klayout.lay as lay

GAP_UM = 8.0

PIXELS = 900

# layer, datatype, name, colour, dither pattern
LAYERS = [
    (64, 20, "nwell",  "#b0b0b0",  1),
    (65, 20, "diff",   "#2fa84f",  5),
    (65, 44, "tap",    "#7a5230",  5),
    (66, 20, "poly",   "#d62728",  9),
    (86, 20, "rpm",    "#ff9896",  1),
    (67, 20, "li1",    "#9467bd", 13),
    (68, 20, "met1",   "#1f77b4",  2),
    (69, 20, "met2",   "#e377c2",  3),
    (70, 20, "met3",   "#17becf",  4),
]


def side_by_side(paths, folder):
    """One GDS in FOLDER holding every block of PATHS as a cell, placed in a row."""
    merged = db.Layout()
    top = merged.create_cell("blocks")
    x = 0.0
    for path in paths:
        block = db.Layout()
        block.read(path)
        source = block.top_cell()
        target = merged.create_cell(source.name)
        target.copy_tree(source)
        box = target.dbbox()
        shift = db.DCplxTrans(1.0, 0, False, x - box.left, -box.bottom)
        top.insert(db.DCellInstArray(target.cell_index(), shift))
        x += box.width() + GAP_UM
    out = str(Path(folder) / "blocks.gds")
    merged.write(out)
    return out


def main():
    *sources, png = sys.argv[1:]
    if not sources:
        sys.exit("usage: picture.py GDS [GDS ...] PNG")
    folder = tempfile.TemporaryDirectory()
    gds = sources[0] if len(sources) == 1 else side_by_side(sources, folder.name)
    view = lay.LayoutView()
    view.set_config("background-color", "#ffffff")
    view.set_config("grid-visible", "false")
    view.set_config("text-visible", "false")
    view.load_layout(gds, False)
    view.clear_layers()
    for layer, datatype, name, colour, pattern in LAYERS:
        node = lay.LayerPropertiesNode()
        node.source = f"{layer}/{datatype}@1"
        node.name = name
        node.fill_color = int(colour[1:], 16)
        node.frame_color = int(colour[1:], 16)
        node.dither_pattern = pattern
        view.insert_layer(view.end_layers(), node)
    view.max_hier()
    box = view.active_cellview().cell.dbbox().enlarged(2.0, 2.0)
    height = int(PIXELS * box.height() / box.width())
    view.zoom_box(box)
    view.save_image(png, PIXELS, height)


if __name__ == "__main__":
    main()
