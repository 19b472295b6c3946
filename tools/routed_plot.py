"""Draws the routed logic from the flow's final GDS, in the kit's KLayout colours, to a PNG."""

import argparse
import os
from pathlib import Path

import klayout.lay as lay

# routing layers only; the cells and the M1 rails would hide the wiring
SHOWN = {"M2", "M3", "M4", "M5", "M6", "M7", "V2", "V3", "V4", "V5", "V6", "BOUNDARY"}


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("gds", type=Path)
    parser.add_argument("png", type=Path)
    parser.add_argument("--size", type=int, default=640, help="width and height in pixels")
    args = parser.parse_args()

    properties = Path(os.environ["FLOW_HOME"]) / "platforms" / "asap7" / "KLayout" / "asap7.lyp"
    view = lay.LayoutView()
    view.set_config("background-color", "#000000")
    view.set_config("grid-visible", "false")
    view.set_config("text-visible", "false")
    view.load_layout(str(args.gds), True)
    view.load_layer_props(str(properties))
    view.max_hier()

    # names read "19 / 0 M1 drawing"
    for layer in view.each_layer():
        words = layer.name.split()
        layer.visible = len(words) == 5 and words[3] in SHOWN and words[4] == "drawing"

    view.zoom_fit()
    view.save_image(str(args.png), args.size, args.size)


if __name__ == "__main__":
    main()
