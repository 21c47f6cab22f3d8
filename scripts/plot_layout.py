#!/usr/bin/env python3
"""Draws a GDS top cell as a small PNG with KLayout's layout view."""
import argparse
import os
import sys

import klayout.db as db
import klayout.lay as lay

# SKY130 drawing layers shown, with fill colours
LAYERS = (
    ((64, 20), 0x8080ff, "nwell"),
    ((65, 20), 0x40c040, "diff"),
    ((66, 20), 0xff4040, "poly"),
    ((66, 44), 0x202020, "licon"),
    ((67, 20), 0xa060ff, "li1"),
    ((68, 20), 0x4080ff, "met1"),
    ((69, 20), 0xff80c0, "met2"),
    ((70, 20), 0x40d0d0, "met3"),
    ((71, 20), 0xd0a040, "met4"),
    ((75, 20), 0xc0c0c0, "capm"),
    ((69, 16), 0xff80c0, "met2 pin"),
)


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("gds")
    parser.add_argument("--output", required=True)
    parser.add_argument("--width", type=int, default=800)
    parser.add_argument("--height", type=int, default=600)
    arguments = parser.parse_args(argv)

    if not os.path.isfile(arguments.gds):
        print(f"plot_layout: no GDS at {arguments.gds}", file=sys.stderr)
        return 1
    layout = db.Layout()
    layout.read(arguments.gds)
    tops = layout.top_cells()
    if len(tops) != 1:
        print(f"plot_layout: {arguments.gds} has {len(tops)} top cells", file=sys.stderr)
        return 1

    view = lay.LayoutView()
    view.set_config("background-color", "#ffffff")
    view.set_config("grid-visible", "false")
    index = view.load_layout(arguments.gds, True)
    view.select_cell(tops[0].cell_index(), index)
    view.clear_layers()
    for (layer, datatype), colour, name in LAYERS:
        properties = lay.LayerProperties()
        properties.source = f"{layer}/{datatype}@{index + 1}"
        properties.name = name
        properties.fill_color = colour
        properties.frame_color = colour
        properties.dither_pattern = 5
        view.insert_layer(view.end_layers(), properties)
    view.max_hier()
    view.zoom_fit()
    os.makedirs(os.path.dirname(os.path.abspath(arguments.output)), exist_ok=True)
    view.save_image(arguments.output, arguments.width, arguments.height)
    print(f"plot_layout: wrote {arguments.output}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
