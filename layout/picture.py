#!/usr/bin/env python3
# ------------------------------------------------------------------------------
# picture.py  Renders the core's GDS to the PNG in doc/
# ------------------------------------------------------------------------------
# Makes doc/ztc_core_layout.png, which is generated and committed with this
# script: python3 layout/picture.py build/layout/ztc_core.gds doc/ztc_core_layout.png

import sys

import klayout.lay as lay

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


def main():
    gds, png = sys.argv[1:3]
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
    view.zoom_fit()
    box = view.box()
    height = int(PIXELS * box.height() / box.width())
    view.save_image(png, PIXELS, height)


if __name__ == "__main__":
    main()
