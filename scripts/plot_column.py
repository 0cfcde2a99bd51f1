#!/usr/bin/env python3
"""Renders the drawn column's periphery and lowest cells as a PNG, cut into slices side by side."""

import argparse
import os
import tempfile
from pathlib import Path

import klayout.db as db
import klayout.lay as lay

PDK_ROOT = Path(os.environ.get("PDK_ROOT", "/opt/pdk"))
LAYER_PROPERTIES = PDK_ROOT / "sky130A/libs.tech/klayout/tech/sky130A.lyp"

# slices in um, bottom to top: output latch, sense latch and write hold, isolation to the first cells
SLICES = [(-38.4, -24.0), (-24.0, -9.6), (-9.6, 4.8)]
GAP = 1.5


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("gds", type=Path)
    parser.add_argument("png", type=Path)
    parser.add_argument("--width", type=int, default=800)
    arguments = parser.parse_args()

    layout = db.Layout()
    layout.read(str(arguments.gds))
    column = layout.top_cell()
    bounds = column.dbbox()
    sheet = layout.create_cell("sheet")
    for index, (bottom, top) in enumerate(SLICES):
        window = db.DBox(bounds.left, bottom, bounds.right, top)
        piece = layout.clip(column.cell_index(), window)
        dx = index * (bounds.width() + GAP) - bounds.left
        dy = SLICES[0][0] - bottom
        sheet.insert(db.DCellInstArray(piece, db.DTrans(dx, dy)))

    # the view reads from a file, so the sheet goes through a scratch GDS
    options = db.SaveLayoutOptions()
    options.add_cell(sheet.cell_index())
    view = lay.LayoutView()
    with tempfile.TemporaryDirectory() as folder:
        scratch = Path(folder, "sheet.gds")
        layout.write(str(scratch), options)
        view.load_layout(str(scratch), True)
    view.load_layer_props(str(LAYER_PROPERTIES))
    view.max_hier()
    view.set_config("background-color", "#ffffff")
    view.set_config("grid-visible", "false")
    view.set_config("text-visible", "false")
    box = view.active_cellview().cell.dbbox().enlarged(0.3, 0.3)
    view.zoom_box(box)
    height = int(arguments.width * box.height() / box.width())
    arguments.png.parent.mkdir(parents=True, exist_ok=True)
    view.save_image(str(arguments.png), arguments.width, height)


if __name__ == "__main__":
    main()
