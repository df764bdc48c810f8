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
    (75, 20, 0xe8c8e8, 1),   # hvi, thick oxide
    (65, 20, 0x20a020, 0),   # diff
    (65, 44, 0x9a6a20, 0),   # tap
    (66, 20, 0xd02020, 0),   # poly
    (86, 20, 0xf08080, 2),   # rpm, poly resistor implant
    (67, 20, 0x8060c0, 2),   # li1
    (68, 20, 0x3070e0, 2),   # met1
    (69, 20, 0xe0a020, 3),   # met2
    (70, 20, 0x20b0b0, 3),   # met3
    (89, 44, 0xa05050, 1),   # capm, MIM top plate
    (71, 20, 0x7070f0, 3),   # met4
    (68, 44, 0x202020, 0),   # via
    (69, 44, 0x404040, 0),   # via2
    (70, 44, 0x606060, 0),   # via3
]

# longer side of the image in pixels
SIZE = 1400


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

    # image in the cell's own proportions
    box = view.cellview(0).layout().top_cell().dbbox()
    if box.empty() or box.width() <= 0 or box.height() <= 0:
        raise SystemExit(f"plot: {gds} has no drawn shape")
    scale = SIZE / max(box.width(), box.height())
    width = max(200, round(box.width() * scale))
    height = max(200, round(box.height() * scale))

    view.set_config("background-color", "#ffffff")
    view.set_config("grid-visible", "false")
    view.set_config("text-visible", "true")
    view.zoom_fit()
    view.save_image(png, width, height)


if __name__ == "__main__":
    main(sys.argv[1], sys.argv[2])
