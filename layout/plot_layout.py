#!/usr/bin/env python3
import argparse
import os
import pathlib
import sys

import klayout.db as db
import klayout.lay as lay

LAYER_PROPERTIES = "sky130A/libs.tech/klayout/tech/sky130A.lyp"


def plot(gds, png, width):
    layout = db.Layout()
    layout.read(str(gds))
    if layout.top_cell() is None:
        raise ValueError(f"{gds} holds no cell")

    view = lay.LayoutView()
    view.load_layout(str(gds), True)
    properties = pathlib.Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / LAYER_PROPERTIES
    if properties.is_file():
        view.load_layer_props(str(properties))
    view.set_config("background-color", "#ffffff")
    view.set_config("grid-visible", "false")
    view.set_config("text-visible", "true")
    view.max_hier()
    view.zoom_fit()

    box = layout.top_cell().dbbox()
    height = int(width * box.height() / box.width())
    view.save_image(str(png), width, height)


def main(argv=None):
    parser = argparse.ArgumentParser(description="Plot a GDS layout to PNG.")
    parser.add_argument("gds")
    parser.add_argument("png")
    parser.add_argument("--width", type=int, default=900, help="pixels")
    args = parser.parse_args(argv)
    if not pathlib.Path(args.gds).is_file():
        parser.error(f"no such GDS file: {args.gds}")
    plot(args.gds, args.png, args.width)


if __name__ == "__main__":
    sys.exit(main())
