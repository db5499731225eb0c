#!/usr/bin/env python3
# ==============================================================================
# layout_png.py   small PNG of each drawn cell for the datasheet
# ==============================================================================

import argparse
import os
import sys

import klayout.db as db
import klayout.lay as lay

PIXELS_PER_UM = 12
MAX_PIXELS = 900
MIN_PIXELS = 240


def render(gds, png, layers):
    """Writes the cell's layout with its width and height drawn as rulers."""
    view = lay.LayoutView()
    view.load_layout(gds, True)
    view.max_hier()
    if layers:
        view.load_layer_props(layers)
    layout = view.cellview(0).layout()
    top = layout.top_cell()
    box = top.dbbox()
    if box.empty():
        raise SystemExit(f"{gds}: empty layout")

    # rulers along the lower and left edges give the size in um
    margin = 0.08 * max(box.width(), box.height())
    for start, end in ((db.DPoint(box.left, box.bottom - margin), db.DPoint(box.right, box.bottom - margin)),
                       (db.DPoint(box.left - margin, box.bottom), db.DPoint(box.left - margin, box.top))):
        ruler = lay.Annotation()
        ruler.p1, ruler.p2 = start, end
        ruler.fmt = "$D um"
        ruler.style = lay.Annotation.StyleArrowBoth
        view.insert_annotation(ruler)

    # the left margin leaves room for the height's label
    frame = db.DBox(box.left - 6 * margin, box.bottom - 3 * margin, box.right + margin, box.top + margin)
    scale = min(PIXELS_PER_UM, MAX_PIXELS / max(frame.width(), frame.height()))
    width = max(MIN_PIXELS, int(scale * frame.width()))
    height = max(MIN_PIXELS, int(scale * frame.height()))
    view.set_config("background-color", "#ffffff")
    view.set_config("grid-visible", "false")
    view.zoom_box(frame)
    view.save_image(png, width, height)
    return box.width(), box.height()


def main():
    parser = argparse.ArgumentParser(description="write layout PNGs of drawn cells")
    parser.add_argument("gds", nargs="+", help="build/layout/CELL/CELL.gds")
    parser.add_argument("--out", default="doc/figures")
    args = parser.parse_args()

    layers = os.path.join(os.environ.get("PDK_ROOT", "/opt/pdk"), "sky130A/libs.tech/klayout/tech/sky130A.lyp")
    if not os.path.exists(layers):
        print(f"layer properties not found: {layers}", file=sys.stderr)
        return 1
    for gds in args.gds:
        if not os.path.exists(gds):
            print(f"no layout: {gds}", file=sys.stderr)
            return 1
        cell = os.path.splitext(os.path.basename(gds))[0]
        png = os.path.join(args.out, f"layout_{cell}.png")
        width, height = render(gds, png, layers)
        print(f"{cell}: {width:.2f} x {height:.2f} um, {png}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
