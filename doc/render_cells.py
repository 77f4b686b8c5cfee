"""Render each cell of the library table from its GDS to a small PNG.

Run with the KLayout Python: $PYTHON_EXE doc/render_cells.py GDS_DIR OUT_DIR [CELL ...]
"""

import os
import sys

import klayout.lay as lay

WIDTH = 480


def library_cells(table):
    cells = []
    with open(table) as handle:
        for line in handle:
            line = line.strip()
            if not line or line.startswith("#"):
                continue
            cells.append(line.split()[0])
    if not cells:
        raise SystemExit(f"render: {table} lists no cells")
    return cells


def render(gds, png, layers):
    view = lay.LayoutView()
    view.set_config("background-color", "#ffffff")
    view.set_config("grid-visible", "false")
    view.set_config("text-visible", "true")
    index = view.load_layout(gds, True)
    view.load_layer_props(layers)
    view.max_hier()
    view.zoom_fit()
    layout = view.cellview(index).layout()
    box = layout.top_cell().dbbox()
    if box.empty():
        raise SystemExit(f"render: {gds} is empty")
    # long, flat cells get twice the width, so that their fingers stay apart
    width = WIDTH if box.width() <= 4 * box.height() else 2 * WIDTH
    height = max(100, min(WIDTH, round(width * box.height() / box.width())))
    view.save_image(png, width, height)


def main(argv):
    if len(argv) < 3:
        raise SystemExit("usage: render_cells.py GDS_DIR OUT_DIR [CELL ...]")
    gds_dir, out_dir = argv[1], argv[2]
    root = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
    pdk = os.environ.get("PDK_ROOT")
    if not pdk:
        raise SystemExit("render: PDK_ROOT is not set")
    layers = os.path.join(pdk, "sky130A", "libs.tech", "klayout", "tech", "sky130A.lyp")
    if not os.path.isfile(layers):
        raise SystemExit(f"render: no layer properties {layers}")
    cells = argv[3:] or library_cells(os.path.join(root, "cells", "library"))
    os.makedirs(out_dir, exist_ok=True)
    for cell in cells:
        gds = os.path.join(gds_dir, cell + ".gds")
        if not os.path.isfile(gds):
            raise SystemExit(f"render: no layout {gds}; run make layouts first")
        render(gds, os.path.join(out_dir, cell + ".png"), layers)
        print(f"render: {cell}.png")


if __name__ == "__main__":
    main(sys.argv)
