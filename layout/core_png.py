#!/usr/bin/env python3
# ============================================================================
# core_png.py        Picture of the drawn core, cells abutted
# ============================================================================
import sys

import klayout.db as db
import klayout.lay as lay

CELLS = ("drv_last", "pa_nn", "ldo")


def main(gds_folder, png):
    core = db.Layout()
    top = core.create_cell("igulo_core")
    x = 0
    for name in CELLS:
        part = db.Layout()
        part.read(f"{gds_folder}/{name}.gds")
        source = part.cell(name)
        target = core.create_cell(name)
        target.copy_tree(source)
        box = target.bbox()
        top.insert(db.CellInstArray(target.cell_index(), db.Trans(x - box.left, -box.bottom)))
        x += box.width()

    merged = f"{gds_folder}/igulo_core.gds"
    core.write(merged)
    view = lay.LayoutView()
    view.set_config("background-color", "#ffffff")
    view.load_layout(merged, True)
    view.max_hier()
    view.zoom_fit()
    view.save_image(png, 1200, 420)


if __name__ == "__main__":
    main(sys.argv[1], sys.argv[2])
