#!/usr/bin/env python3
# ------------------------------------------------------------------------------
# layout_png.py  picture of the drawn cells for the datasheet
# ------------------------------------------------------------------------------
"""Usage: layout_png.py PNG GDS [GDS ...]

The cells are placed side by side, left to right in the order given, at one
scale, each with its name below it. Needs the klayout module ($PYTHON_EXE has
it).
"""

import sys
from pathlib import Path

WIDTH = 1200
SPACE_UM = 15.0


def main(argv):
    if len(argv) < 2:
        print("error: usage: layout_png.py PNG GDS [GDS ...]")
        return 1
    png, sources = Path(argv[0]), [Path(name) for name in argv[1:]]
    for gds in sources:
        if not gds.is_file():
            print(f"error: {gds}: no such file")
            return 1
    import klayout.db as db
    import klayout.lay as lay

    sheet = db.Layout()
    sheet.dbu = 0.001
    top = sheet.create_cell("drawn")
    text = sheet.layer(83, 44)
    x = 0.0
    for gds in sources:
        part = db.Layout()
        part.read(str(gds))
        cell = sheet.create_cell(part.top_cell().name)
        cell.copy_tree(part.top_cell())
        box = cell.dbbox()
        top.insert(db.DCellInstArray(cell.cell_index(), db.DTrans(x - box.left, -box.bottom)))
        top.shapes(text).insert(db.DText(part.top_cell().name, db.DTrans(x, -6.0)))
        x += box.width() + SPACE_UM
    merged = png.with_suffix(".gds")
    sheet.write(str(merged))

    view = lay.LayoutView()
    view.set_config("background-color", "#ffffff")
    view.set_config("grid-visible", "false")
    view.load_layout(str(merged), True)
    view.max_hier()
    box = view.active_cellview().layout().top_cell().dbbox()
    height = max(1, round(WIDTH * box.height() / box.width()))
    view.resize(WIDTH, height)
    view.zoom_fit()
    view.save_image(str(png), WIDTH, height)
    merged.unlink()
    print(f"layout_png: {png} ({WIDTH} x {height}) from {', '.join(str(gds) for gds in sources)}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
