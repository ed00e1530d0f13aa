#!/usr/bin/env python3
"""Layout picture of a GDS file."""
import argparse
import os
import sys

import klayout.db as db
import klayout.lay as lay

LAYER_PROPERTIES = os.path.join(os.environ.get("PDK_ROOT", "/opt/pdk"),
                                "sky130A/libs.tech/klayout/tech/sky130A.lyp")


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("gds")
    parser.add_argument("png")
    parser.add_argument("--width", type=int, default=500, help="picture width in pixels")
    args = parser.parse_args()

    if not os.path.isfile(args.gds):
        sys.exit(f"layout_png: no file {args.gds}")
    print(f"layout_png: drawing {args.gds}")
    view = lay.LayoutView()
    view.load_layout(args.gds, True)
    if os.path.isfile(LAYER_PROPERTIES):
        view.load_layer_props(LAYER_PROPERTIES)
    else:
        print(f"layout_png: no layer properties at {LAYER_PROPERTIES}, default colours")
    view.max_hier()
    view.zoom_fit()
    box = view.active_cellview().cell.dbbox()
    if box.empty():
        sys.exit("layout_png: the top cell is empty")
    height = max(100, int(args.width * box.height() / box.width()))
    view.save_image(args.png, args.width, height)
    print(f"layout_png: wrote {args.png} ({args.width} x {height})")


if __name__ == "__main__":
    main()
