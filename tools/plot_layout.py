#!/usr/bin/env python3
# ------------------------------------------------------------------------------
# plot_layout.py  PNG picture of a drawn layout
# ------------------------------------------------------------------------------
"""Draw the wiring layers of a GDS to a PNG with KLayout's layout view.

Needs the klayout Python module ($PYTHON_EXE here, or klayout -zz -r).
"""

import argparse
import sys
from pathlib import Path

import klayout.db as db
import klayout.lay as lay

# layer, datatype, name, frame and fill colour, dither pattern
WIRING = (
    (69, 20, "met2", 0x2e8b57, 5),
    (70, 20, "met3", 0x4169e1, 9),
    (89, 44, "capm", 0x20b2aa, 2),
    (71, 20, "met4", 0xdaa520, 10),
    (72, 20, "met5", 0xcd5c5c, 11),
)
DEVICES = (
    (64, 20, "nwell", 0xa0a0a0, 1),
    (65, 20, "diff", 0x3cb371, 5),
    (66, 20, "poly", 0xdc143c, 9),
    (67, 20, "li1", 0x9370db, 2),
    (68, 20, "met1", 0x4169e1, 10),
) + WIRING
LAYER_SETS = {"wiring": WIRING, "devices": DEVICES}
LABELS = ((67, 5), (68, 5), (69, 5), (70, 5), (71, 5), (72, 5))


def draw(gds, png, width, height, layers):
    view = lay.LayoutView()
    view.set_config("background-color", "#ffffff")
    view.set_config("grid-visible", "false")
    view.set_config("text-color", "#000000")
    view.set_config("default-text-size", "3")
    index = view.load_layout(str(gds), False)
    layout = view.cellview(index).layout()
    for layer, datatype, name, colour, dither in layers:
        properties = lay.LayerPropertiesNode()
        properties.source = f"{layer}/{datatype}@{index + 1}"
        properties.name = name
        properties.frame_color = colour
        properties.fill_color = colour
        properties.dither_pattern = dither
        view.insert_layer(view.end_layers(), properties)
    for layer, datatype in LABELS:
        if layout.find_layer(layer, datatype) is None:
            continue
        properties = lay.LayerPropertiesNode()
        properties.source = f"{layer}/{datatype}@{index + 1}"
        properties.frame_color = 0x000000
        view.insert_layer(view.end_layers(), properties)
    view.max_hier()
    view.zoom_fit()
    view.save_image(str(png), width, height)


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    parser.add_argument("gds", type=Path)
    parser.add_argument("png", type=Path)
    parser.add_argument("--width", type=int, default=800)
    parser.add_argument("--height", type=int, default=800)
    parser.add_argument("--layers", choices=sorted(LAYER_SETS), default="wiring")
    args = parser.parse_args(argv)
    if not args.gds.is_file():
        print(f"plot_layout: {args.gds}: no such layout", file=sys.stderr)
        return 1
    draw(args.gds, args.png, args.width, args.height, LAYER_SETS[args.layers])
    if not args.png.is_file():
        print(f"plot_layout: KLayout wrote no {args.png}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
