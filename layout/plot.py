#!/usr/bin/env python3
# ---------------------------------------------------------------------------
# plot.py  renders a drawn layout to a PNG
# ---------------------------------------------------------------------------

import sys

import klayout.db as db
import klayout.lay as lay

# layer, datatype, fill colour, dither pattern
LAYERS = [
    (64, 20, 0xb8d8b8, 1),   # nwell
    (65, 20, 0x20a020, 0),   # diff
    (65, 44, 0x9a6a20, 0),   # tap
    (66, 20, 0xd02020, 0),   # poly
    (67, 20, 0x8060c0, 2),   # li1
    (68, 20, 0x3070e0, 2),   # met1
    (69, 20, 0xe0a020, 3),   # met2
    (70, 20, 0x20b0b0, 3),   # met3
    (68, 44, 0x202020, 0),   # via
    (69, 44, 0x404040, 0),   # via2
]


def main(gds, png):
    view = lay.LayoutView()
    view.load_layout(gds, 0)
    view.max_hier()
    view.clear_layers()

    for layer, datatype, colour, dither in LAYERS:
        props = lay.LayerPropertiesNode()
        props.source = f"{layer}/{datatype}@1"
        props.fill_color = colour
        props.frame_color = colour
        props.dither_pattern = dither
        props.width = 1
        view.insert_layer(view.end_layers(), props)

    view.set_config("background-color", "#ffffff")
    view.set_config("grid-visible", "false")
    view.set_config("text-visible", "true")
    view.zoom_fit()
    view.save_image(png, 1400, 700)


if __name__ == "__main__":
    main(sys.argv[1], sys.argv[2])
