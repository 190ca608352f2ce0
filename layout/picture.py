"""Renders a GDS file to a PNG with the sky130A layer colours, captioned as generated."""

import argparse
import os
from pathlib import Path

import klayout.db as db
import klayout.lay as lay

# layers shown, bottom up; implants and markers would hide the devices
SHOWN = ["64/20", "65/20", "65/44", "66/20", "67/20", "68/20", "69/20", "70/20", "89/44", "71/20", "69/5"]


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("gds")
    parser.add_argument("png")
    parser.add_argument("--width", type=int, default=1400)
    args = parser.parse_args()

    view = lay.LayoutView()
    view.set_config("background-color", "#ffffff")
    view.set_config("grid-visible", "false")
    view.set_config("text-visible", "true")
    view.load_layout(args.gds, True)
    view.load_layer_props(os.path.join(os.environ["PDK_ROOT"], "sky130A/libs.tech/klayout/tech/sky130A.lyp"))
    shown = 0
    for node in view.each_layer():
        visible = f"{node.source_layer}/{node.source_datatype}" in SHOWN
        node.visible = visible
        shown += visible
    if shown == 0:
        raise SystemExit(f"none of the layers to show is in {args.gds}")
    view.max_hier()
    drawn = view.active_cellview().cell.dbbox()
    margin = 0.04 * drawn.width()
    box = db.DBox(drawn.left - margin, drawn.bottom - margin, drawn.right + margin, drawn.top + 2 * margin)
    view.zoom_box(box)

    caption = lay.Annotation()
    caption.style = lay.Annotation.StyleLine
    caption.outline = lay.Annotation.OutlineDiag
    caption.fmt = f"{Path(args.gds).stem}: generated from {args.gds} by layout/picture.py"
    caption.p1 = db.DPoint(drawn.left, drawn.top + 1.2 * margin)
    caption.p2 = caption.p1
    view.insert_annotation(caption)

    height = int(args.width * box.height() / box.width())
    view.save_image(args.png, args.width, height)


if __name__ == "__main__":
    main()
