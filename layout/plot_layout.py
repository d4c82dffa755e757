#!/usr/bin/env python3
"""Core layout picture"""

import argparse
import os
import sys

import klayout.lay as lay


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("gds")
    parser.add_argument("png")
    parser.add_argument("--width", type=int, default=1600)
    parser.add_argument("--height", type=int, default=420)
    args = parser.parse_args()
    if not os.path.isfile(args.gds):
        sys.exit(f"plot_layout: no GDS at {args.gds}")

    # draw with the kit's layer colours
    view = lay.LayoutView()
    view.load_layout(args.gds)
    properties = os.path.join(os.environ.get("PDK_ROOT", "/opt/pdk"), "ihp-sg13g2/libs.tech/klayout/tech/sg13g2.lyp")
    if os.path.isfile(properties):
        view.load_layer_props(properties)
    view.set_config("background-color", "#ffffff")
    view.set_config("grid-visible", "false")
    view.max_hier()
    view.zoom_fit()
    view.save_image(args.png, args.width, args.height)
    print(f"plot_layout: wrote {args.png}")


if __name__ == "__main__":
    main()
