#!/usr/bin/env python3
"""Layout picture of a GDS file."""
import argparse
import os
import sys
import tempfile

import klayout.db as db
import klayout.lay as lay

LAYER_PROPERTIES = os.path.join(os.environ.get("PDK_ROOT", "/opt/pdk"),
                                "sky130A/libs.tech/klayout/tech/sky130A.lyp")


def turned(gds, folder):
    """Write the layout turned a quarter to the left, so a tall column lies across the picture."""
    layout = db.Layout()
    layout.read(gds)
    top = layout.top_cell()
    holder = layout.create_cell(top.name + "_turned")
    holder.insert(db.CellInstArray(top.cell_index(), db.Trans(db.Trans.R90, 0, 0)))
    path = os.path.join(folder, "turned.gds")
    options = db.SaveLayoutOptions()
    options.add_cell(holder.cell_index())
    layout.write(path, options)
    return path


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("gds")
    parser.add_argument("png")
    parser.add_argument("--width", type=int, default=1200, help="picture width in pixels")
    parser.add_argument("--span", type=float, nargs=2, metavar=("FROM", "TO"),
                        help="show only this range of the column's height (um)")
    parser.add_argument("--upright", action="store_true",
                        help="draw the layout as it lies, not turned (for the core, wider than tall)")
    args = parser.parse_args()

    if not os.path.isfile(args.gds):
        sys.exit(f"layout_png: no file {args.gds}")
    print(f"layout_png: drawing {args.gds}")
    with tempfile.TemporaryDirectory() as folder:
        view = lay.LayoutView()
        view.load_layout(args.gds if args.upright else turned(args.gds, folder), True)
        if os.path.isfile(LAYER_PROPERTIES):
            view.load_layer_props(LAYER_PROPERTIES)
        else:
            print(f"layout_png: no layer properties at {LAYER_PROPERTIES}, default colours")
        view.max_hier()
        # Hide the port labels: at this scale they cover the devices
        view.set_config("text-visible", "false")
        box = view.active_cellview().cell.dbbox()
        if box.empty():
            sys.exit("layout_png: the top cell is empty")
        # the column's height runs along -x once turned
        if args.span and not args.upright:
            low, high = sorted(args.span)
            box = db.DBox(-high, box.bottom, -low, box.top)
        view.zoom_box(box.enlarged(0.2, 0.2))
        height = max(60, int(args.width * (box.height() + 0.4) / (box.width() + 0.4)))
        view.save_image(args.png, args.width, height)
    print(f"layout_png: wrote {args.png} ({args.width} x {height})")


if __name__ == "__main__":
    main()
