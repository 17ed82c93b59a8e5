#!/usr/bin/env python3
"""Layout picture for the documents."""

import argparse
import os
import sys

import klayout.lay as lay


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("gds", help="layout to draw")
    parser.add_argument("output", help="PNG file to write")
    parser.add_argument("--width", type=int, default=800, help="picture width in pixels")
    parser.add_argument("--kit", default=os.path.join(os.environ.get("PDK_ROOT", ""), "ihp-sg13g2"),
                        help="folder of the IHP SG13G2 kit, for its layer colours")
    args = parser.parse_args()

    # Load the layout with the kit's layer properties
    properties = os.path.join(args.kit, "libs.tech", "klayout", "tech", "sg13g2.lyp")
    if not os.path.isfile(properties):
        sys.exit(f"no layer properties at {properties}")
    print(f"reading {args.gds}")
    view = lay.LayoutView()
    view.load_layout(args.gds, True)
    view.load_layer_props(properties)
    view.max_hier()
    view.zoom_fit()

    # Keep the aspect ratio of the cell
    box = view.box()
    if box.width() <= 0 or box.height() <= 0:
        sys.exit(f"{args.gds} has nothing to draw")
    height = max(100, int(args.width * box.height() / box.width()))
    view.save_image(args.output, args.width, height)
    print(f"wrote {args.output}, {args.width} x {height}, {os.path.getsize(args.output) // 1024} kB")


if __name__ == "__main__":
    main()
