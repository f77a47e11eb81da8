"""Writes doc/BLOCK.png, a picture of build/layout/BLOCK.gds drawn with the kit's KLayout layer colours.

Run with the Python that has the klayout module: $PYTHON_EXE layout/snapshot.py bukaro_det
With several blocks it places them side by side and writes doc/bukaro_core.png.
"""

import os
import pathlib
import sys

import klayout.db as db
import klayout.lay as lay

ROOT = pathlib.Path(__file__).resolve().parents[1]


def main():
    if len(sys.argv) < 2:
        sys.exit("usage: snapshot.py BLOCK [BLOCK ...]")
    blocks = sys.argv[1:]
    for block in blocks:
        gds = ROOT / "build" / "layout" / f"{block}.gds"
        if not gds.is_file():
            sys.exit(f"snapshot: {gds} is missing; run make layout first")
    if len(blocks) > 1:
        gds = side_by_side(blocks)
        block = "bukaro_core"
    colours = pathlib.Path(os.environ["PDK_ROOT"]) / "sky130A" / "libs.tech" / "klayout" / "tech" / "sky130A.lyp"

    view = lay.LayoutView()
    view.set_config("background-color", "#ffffff")
    view.set_config("grid-visible", "false")
    view.load_layout(str(gds), True)
    view.load_layer_props(str(colours))
    view.max_hier()

    # room for the port labels that stand at the edges
    box = view.active_cellview().cell.dbbox().enlarged(5, 2)
    view.zoom_box(box)
    width = 640
    height = round(width * box.height() / box.width())
    output = ROOT / "doc" / f"{block}.png"
    view.save_image(str(output), width, height)
    drawn = view.active_cellview().cell.dbbox()
    print(f"wrote {output.relative_to(ROOT)} ({drawn.width():.1f} x {drawn.height():.1f} um)")


def side_by_side(blocks, gap_um=20.0):
    """One layout with the blocks in a row, bottoms aligned, written under build/layout."""
    core = db.Layout()
    core.dbu = 0.001
    top = core.create_cell("bukaro_core")
    x = 0.0
    for block in blocks:
        part = db.Layout()
        part.read(str(ROOT / "build" / "layout" / f"{block}.gds"))
        source = part.top_cell()
        box = source.dbbox()
        target = core.create_cell(block)
        target.copy_tree(source)
        top.insert(db.DCellInstArray(target.cell_index(), db.DTrans(x - box.left, -box.bottom)))
        x += box.width() + gap_um
    path = ROOT / "build" / "layout" / "bukaro_core.gds"
    core.write(str(path))
    return path


if __name__ == "__main__":
    main()
