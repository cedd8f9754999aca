"""Draw the drawn cells of the VCO core side by side into doc/layout.png.

Run with a Python that has KLayout's module: $PYTHON_EXE doc/plot_layout.py build/layout/*/*.gds
"""
import os
import sys
from pathlib import Path

import klayout.db as db
import klayout.lay as lay

ROOT = Path(__file__).resolve().parents[1]
LAYER_PROPERTIES = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "ihp-sg13g2/libs.tech/klayout/tech/sg13g2.lyp"
GAP = 4.0  # um between cells
PIXELS = (1400, 500)


def main(paths):
    if not paths:
        sys.exit("plot_layout: give the drawn GDS files")

    # PLACE THE CELLS IN A ROW
    core = db.Layout()
    core.dbu = 0.001
    top = core.create_cell("core")
    x = 0.0
    for path in sorted(paths):
        source = db.Layout()
        source.read(str(path))
        cell = source.top_cell()
        if cell is None:
            sys.exit(f"plot_layout: {path} has no top cell")
        target = core.create_cell(cell.name)
        target.copy_tree(cell)
        box = target.dbbox()
        top.insert(db.DCellInstArray(target.cell_index(), db.DTrans(x - box.left, -box.bottom)))
        x += box.width() + GAP

    # RENDER
    view = lay.LayoutView()
    index = view.create_layout(False)
    view.cellview(index).layout().assign(core)
    view.cellview(index).cell = view.cellview(index).layout().top_cell()
    if LAYER_PROPERTIES.exists():
        view.load_layer_props(str(LAYER_PROPERTIES))
    else:
        view.add_missing_layers()
    view.set_config("background-color", "#ffffff")
    view.max_hier()
    view.zoom_fit()
    output = ROOT / "doc" / "layout.png"
    view.save_image(str(output), *PIXELS)
    print(f"wrote {output}")


if __name__ == "__main__":
    main(sys.argv[1:])
