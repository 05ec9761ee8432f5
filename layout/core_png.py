#!/usr/bin/env python3
# ============================================================================
# core_png.py        Picture of the assembled core
# ============================================================================
import sys

import klayout.lay as lay


def main(gds, png):
    view = lay.LayoutView()
    view.set_config("background-color", "#ffffff")
    view.load_layout(gds, True)
    view.max_hier()
    view.zoom_fit()
    view.save_image(png, 1200, 420)


if __name__ == "__main__":
    main(sys.argv[1], sys.argv[2])
