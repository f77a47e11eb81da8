"""Writes doc/BLOCK.png, a picture of build/layout/BLOCK.gds drawn with the kit's KLayout layer colours.

Run with the Python that has the klayout module: $PYTHON_EXE layout/snapshot.py bukaro_det
"""

import os
import pathlib
import sys

import klayout.db as db
import klayout.lay as lay

ROOT = pathlib.Path(__file__).resolve().parents[1]


def main():
    if len(sys.argv) != 2:
        sys.exit("usage: snapshot.py BLOCK")
    block = sys.argv[1]
    gds = ROOT / "build" / "layout" / f"{block}.gds"
    if not gds.is_file():
        sys.exit(f"snapshot: {gds} is missing; run make layout first")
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


if __name__ == "__main__":
    main()
