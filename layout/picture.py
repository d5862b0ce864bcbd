#!/usr/bin/env python3
# ------------------------------------------------------------------------------
# picture.py  Renders drawn blocks' GDS to a PNG in doc/
# ------------------------------------------------------------------------------
# Makes doc/ztc_core_layout.png and doc/blocks_layout.png, which are generated
# and committed with this script:
#   python3 layout/picture.py build/layout/ztc_core.gds doc/ztc_core_layout.png
#   python3 layout/picture.py build/layout/{out_bank,trim_dac,ready_det,en_buf}.gds doc/blocks_layout.png
#   python3 layout/picture.py --pins build/layout/ztcbias.gds doc/macro_layout.png
# Several blocks are set side by side, bottoms in line, in the order given.
# With --pins the top cell's own labels are drawn, with met4 and met5.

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

UPPER = [
    (71, 20, "met4",   "#8c564b",  3),
    (72, 20, "met5",   "#bcbd22",  1),
]

# the top cell's labels are moved here, so that no block's label is drawn,
# and those on the top edge are raised in two staggered rows
PIN_LAYER = (255, 0)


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


def with_pins(path, folder):
    """A copy of PATH in FOLDER whose top cell's labels sit on PIN_LAYER."""
    layout = db.Layout()
    layout.read(path)
    top = layout.top_cell()
    target = layout.layer(*PIN_LAYER)
    edge = top.bbox().top - int(1.0 / layout.dbu)
    texts = []
    for index in layout.layer_indexes():
        if index == target:
            continue
        for shape in list(top.shapes(index).each()):
            if shape.is_text():
                texts.append(shape.text)
                shape.delete()
    upper = sorted((text for text in texts if text.y > edge), key=lambda text: text.x)
    for count, text in enumerate(upper):
        text.y += int((1.5 + 3.0 * (count % 2)) / layout.dbu)
    for text in texts:
        top.shapes(target).insert(text)
    out = str(Path(folder) / "pins.gds")
    layout.write(out)
    return out


def main():
    arguments = sys.argv[1:]
    pins = "--pins" in arguments
    *sources, png = [argument for argument in arguments if argument != "--pins"]
    if not sources or (pins and len(sources) != 1):
        sys.exit("usage: picture.py [--pins] GDS [GDS ...] PNG")
    folder = tempfile.TemporaryDirectory()
    gds = sources[0] if len(sources) == 1 else side_by_side(sources, folder.name)
    if pins:
        gds = with_pins(gds, folder.name)
    view = lay.LayoutView()
    view.set_config("background-color", "#ffffff")
    view.set_config("grid-visible", "false")
    view.set_config("text-visible", "true" if pins else "false")
    view.load_layout(gds, False)
    view.clear_layers()
    layers = LAYERS + UPPER if pins else LAYERS
    for layer, datatype, name, colour, pattern in layers:
        node = lay.LayerPropertiesNode()
        node.source = f"{layer}/{datatype}@1"
        node.name = name
        node.fill_color = int(colour[1:], 16)
        node.frame_color = int(colour[1:], 16)
        node.dither_pattern = pattern
        view.insert_layer(view.end_layers(), node)
    if pins:
        node = lay.LayerPropertiesNode()
        node.source = f"{PIN_LAYER[0]}/{PIN_LAYER[1]}@1"
        node.name = "pins"
        node.frame_color = 0x000000
        node.fill_color = 0x000000
        view.insert_layer(view.end_layers(), node)
    view.max_hier()
    box = view.active_cellview().cell.dbbox().enlarged(8.0 if pins else 2.0, 7.0 if pins else 2.0)
    height = int(PIXELS * box.height() / box.width())
    view.zoom_box(box)
    view.save_image(png, PIXELS, height)


if __name__ == "__main__":
    main()
