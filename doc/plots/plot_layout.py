#!/usr/bin/env python3
import argparse
import pathlib
import sys

import klayout.db as db
import klayout.lay as lay

# LAYERS DRAWN
# Fill and frame colours for the layers that show the floorplan, lowest first.
LAYERS = [
    ((64, 20), "nwell", 0xd0d0ff, 0),
    ((65, 20), "diff", 0x30c030, 1),
    ((66, 20), "poly", 0xe03030, 2),
    ((67, 20), "li1", 0xa070d0, 3),
    ((68, 20), "met1", 0x3070ff, 4),
    ((69, 20), "met2", 0xe000e0, 5),
    ((70, 20), "met3", 0x00c0c0, 6),
    ((89, 44), "capm", 0xffa000, 7),
    ((71, 20), "met4", 0x808000, 8),
]


def render(gds, png, width, height):
    view = lay.LayoutView()
    view.set_config("background-color", "#ffffff")
    view.set_config("grid-visible", "false")
    view.set_config("text-visible", "false")
    index = view.load_layout(str(gds), True)
    layout = view.cellview(index).layout()
    for (layer, datatype), name, colour, pattern in LAYERS:
        props = lay.LayerPropertiesNode()
        props.source = f"{layer}/{datatype}@{index + 1}"
        props.name = name
        props.fill_color = colour
        props.frame_color = colour
        props.dither_pattern = 5 if pattern < 7 else 1
        props.transparent = True
        view.insert_layer(view.end_layers(), props)
    view.max_hier()
    view.zoom_fit()
    view.save_image(str(png), width, height)
    return layout.top_cell().dbbox()


def main(argv=None):
    parser = argparse.ArgumentParser(description="Draw the core layout as a PNG.")
    parser.add_argument("gds", type=pathlib.Path)
    parser.add_argument("png", type=pathlib.Path)
    parser.add_argument("--width", type=int, default=800)
    parser.add_argument("--height", type=int, default=720)
    options = parser.parse_args(argv)
    if not options.gds.is_file():
        print(f"plot_layout: missing {options.gds}", file=sys.stderr)
        return 1
    box = render(options.gds, options.png, options.width, options.height)
    print(f"{options.png}: {box.width():.1f} x {box.height():.1f} um")
    return 0


if __name__ == "__main__":
    sys.exit(main())
