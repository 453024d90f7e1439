#!/usr/bin/env python3
# ==============================================================================
# layout_png.py    Draws doc/layout.png from the built core GDS
# ==============================================================================
"""Writes doc/layout.png from build/gds/bravtr.gds (make layout first), with
the three pieces named. Generated file; rerun after a layout change."""
import sys
from pathlib import Path

import klayout.db as db
import klayout.lay as lay

ROOT = Path(__file__).resolve().parent.parent
GDS = ROOT / "build" / "gds" / "bravtr.gds"
PNG = ROOT / "doc" / "layout.png"

# piece, caption
PIECES = [("vtp_piece", "VTP loop, R1 and R2, VTP copies"),
          ("ptat_piece", "PTAT pair, PTAT loop, summing mirror"),
          ("out_piece", "R3 ladder, tap tree, trim buffers, filter")]


def main():
    if not GDS.is_file():
        sys.exit(f"layout_png.py: {GDS} not found, run make layout")
    view = lay.LayoutView()
    view.set_config("background-color", "#ffffff")
    view.set_config("grid-visible", "false")
    view.set_config("text-visible", "false")
    index = view.load_layout(str(GDS), True)
    view.max_hier()
    layout = view.cellview(index).layout()
    top = layout.top_cell()
    for child in top.each_inst():
        name = child.cell.name
        captions = [text for piece, text in PIECES if piece == name]
        if not captions:
            continue
        box = child.bbox().to_dtype(layout.dbu)
        ruler = lay.Annotation()
        ruler.p1 = db.DPoint(box.left, box.top + 8)
        ruler.p2 = db.DPoint(box.right, box.top + 8)
        ruler.fmt = f"{name}: {captions[0]}"
        ruler.style = lay.Annotation.StyleLine
        view.insert_annotation(ruler)
    frame = top.dbbox().enlarged(60, 12)
    view.zoom_box(frame)
    view.save_image(str(PNG), 1200, 330)
    print(f"layout_png.py: wrote {PNG.relative_to(ROOT)}")


if __name__ == "__main__":
    main()
