#!/usr/bin/env python3
# ------------------------------------------------------------------------------
# layout_png.py  picture of a drawn cell for the datasheet
# ------------------------------------------------------------------------------
"""Usage: layout_png.py GDS PNG [WIDTH]

Needs the klayout module ($PYTHON_EXE has it).
"""

import sys
from pathlib import Path


def main(argv):
    if len(argv) not in (2, 3):
        print("error: usage: layout_png.py GDS PNG [WIDTH]")
        return 1
    gds, png = Path(argv[0]), Path(argv[1])
    width = int(argv[2]) if len(argv) == 3 else 900
    if not gds.is_file():
        print(f"error: {gds}: no such file")
        return 1
    import klayout.lay as lay

    view = lay.LayoutView()
    view.set_config("background-color", "#ffffff")
    view.set_config("grid-visible", "false")
    view.load_layout(str(gds), True)
    view.max_hier()
    box = view.active_cellview().layout().top_cell().dbbox()
    height = max(1, round(width * box.height() / box.width()))
    view.resize(width, height)
    view.zoom_fit()
    view.save_image(str(png), width, height)
    print(f"layout_png: {png} ({width} x {height}) from {gds}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
