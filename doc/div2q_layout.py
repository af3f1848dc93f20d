#!/usr/bin/env python3
"""Makes doc/div2q_layout.png, the drawn divider, from build/layout/div2q.gds (`make divider` draws it from
layout/div2q.tcl) with KLayout's Python module and the kit's layer colours.  Run it with $PYTHON_EXE, the
Python that has the klayout module:  $PYTHON_EXE doc/div2q_layout.py.  The picture names its generator."""
import os
import sys
from pathlib import Path

import klayout.db as db
import klayout.lay as lay

ROOT = Path(__file__).resolve().parent.parent
GDS = ROOT / "build" / "layout" / "div2q.gds"
PNG = ROOT / "doc" / "div2q_layout.png"
LYP = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "sky130A" / "libs.tech" / "klayout" / "tech" / "sky130A.lyp"
CAPTION = ["div2q on sky130A, drawn by layout/div2q.tcl",
           "(Magic, the kit's device generators)",
           "plot: doc/div2q_layout.py from build/layout/div2q.gds"]


def main():
    if not GDS.is_file():
        sys.exit(f"error: {GDS} is missing: run `make divider` (or the magic line in the Makefile) first")
    view = lay.LayoutView()
    view.load_layout(str(GDS), True)
    if LYP.is_file():
        view.load_layer_props(str(LYP))
    layout = view.cellview(0).layout()
    top = layout.top_cell()
    # the caption as polygons on a layer of its own, under the block, one line at a time
    box = top.dbbox()
    mag = box.width() / 45.0
    li = layout.layer(db.LayerInfo(1000, 0, "caption"))
    y = box.bottom - 1.5
    for line in CAPTION:
        text = db.TextGenerator.default_generator().text(line, layout.dbu, mag)
        tb = text.bbox()
        shift = db.Trans(int(round(box.left / layout.dbu)) - tb.left, int(round(y / layout.dbu)) - tb.top)
        top.shapes(li).insert(text.transformed(shift))
        y -= tb.height() * layout.dbu * 1.6
    props = lay.LayerPropertiesNode()
    props.source = "1000/0@1"
    props.fill_color = 0x000000
    props.frame_color = 0x000000
    props.dither_pattern = 0
    view.insert_layer(view.end_layers(), props)
    view.max_hier()
    view.set_config("background-color", "#ffffff")
    view.set_config("grid-visible", "false")
    view.zoom_fit()
    view.save_image(str(PNG), 640, 1100)
    print(f"wrote {PNG}")


if __name__ == "__main__":
    main()
