#!/usr/bin/env python3
"""Picture of a drawn cell from its GDS, with the klayout module (run by $PYTHON_EXE)."""

import sys

import klayout.db as db
import klayout.lay as lay

# layer, colour, fill pattern (0 solid, 1 hollow, 5 hatched)
SHOWN = [
    ((64, 20), 0xc8c8ff, 1), ((65, 20), 0x2ca02c, 0), ((65, 44), 0x8fbc8f, 0), ((66, 20), 0xd62728, 0),
    ((67, 20), 0xb39ddb, 5), ((68, 20), 0x1f77b4, 5), ((69, 20), 0xff7f0e, 5), ((70, 20), 0x17becf, 5),
    ((89, 44), 0x8c564b, 5), ((71, 20), 0x7f7f7f, 1),
]


def main(gds, png, width=900):
    view = lay.LayoutView()
    view.load_layout(gds, 0)
    view.clear_layers()
    for (number, kind), colour, pattern in SHOWN:
        node = lay.LayerPropertiesNode()
        node.source = f"{number}/{kind}@1"
        node.fill_color = node.frame_color = colour
        node.dither_pattern = pattern
        view.insert_layer(view.end_layers(), node)
    view.set_config("background-color", "#ffffff")
    view.set_config("grid-visible", "false")
    view.set_config("text-visible", "false")
    view.max_hier()
    view.zoom_fit()
    box = view.box()
    view.save_image(png, width, round(width * box.height() / box.width()))


if __name__ == "__main__":
    main(*sys.argv[1:3])
