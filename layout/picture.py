"""Picture of the drawn core: flotac_tia, flotac_sf and flotac_disc side by side, in the kit's
layer colours, written as a small PNG (doc/core_layout.png is made by `make doc/core_layout.png`).

Run with a Python that has klayout:  python layout/picture.py OUT.png A.gds [B.gds ...]
"""
import os
import sys

import klayout.db as db
import klayout.lay as lay

GAP_UM = 10.0
WIDTH_PX = 900
HEIGHT_PX = 420


def main(argv):
    if len(argv) < 2:
        raise SystemExit("usage: picture.py OUT.png CELL.gds [CELL.gds ...]")
    out, sources = argv[0], argv[1:]
    layer_file = os.path.join(os.environ["PDK_ROOT"], "sky130A", "libs.tech", "klayout", "tech", "sky130A.lyp")
    if not os.path.isfile(layer_file):
        raise SystemExit(f"no layer properties at {layer_file}")

    # one layout with a top cell that places every drawn cell in a row, bottoms aligned
    layout = db.Layout()
    top = layout.create_cell("flotac_core_picture")
    x = 0.0
    for path in sources:
        if not os.path.isfile(path):
            raise SystemExit(f"no layout at {path}")
        part = db.Layout()
        part.read(path)
        tops = part.top_cells()
        if len(tops) != 1:
            raise SystemExit(f"{path}: expected one top cell, found {len(tops)}")
        cell = layout.create_cell(tops[0].name)
        cell.copy_tree(tops[0])
        box = cell.dbbox()
        top.insert(db.DCellInstArray(cell.cell_index(), db.DTrans(x - box.left, -box.bottom)))
        x += box.width() + GAP_UM

    view = lay.LayoutView()
    view.set_config("background-color", "#ffffff")
    view.set_config("grid-visible", "false")
    view.set_config("text-visible", "false")
    view.show_layout(layout, False)
    view.active_cellview().cell = top
    view.load_layer_props(layer_file)
    view.max_hier()
    view.zoom_fit()
    view.save_image(out, WIDTH_PX, HEIGHT_PX)
    if not os.path.isfile(out):
        raise SystemExit(f"klayout wrote no picture at {out}")


if __name__ == "__main__":
    main(sys.argv[1:])
