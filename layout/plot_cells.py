"""PNG of the drawn cells, side by side, for the README."""

import os
import sys
from pathlib import Path

import klayout.db as db
import klayout.lay as lay

ROOT = Path(__file__).resolve().parent.parent
CELLS = ["kahu_stage1", "kahu_feedback", "kahu_cf"]
GAP = 10.0
LAYER_PROPERTIES = Path(os.environ["PDK_ROOT"]) / "sky130A" / "libs.tech" / "klayout" / "tech" / "sky130A.lyp"


def main(output):
    layout = db.Layout()
    layout.dbu = 0.001
    top = layout.create_cell("kahu_core_cells")
    x = 0.0
    for name in CELLS:
        path = ROOT / "build" / "gds" / f"{name}.gds"
        if not path.exists():
            raise SystemExit(f"plot_cells: {path} is missing, run make layout first")
        source = db.Layout()
        source.read(str(path))
        cell = layout.create_cell(name)
        cell.copy_tree(source.top_cell())
        box = cell.dbbox()
        top.insert(db.DCellInstArray(cell.cell_index(), db.DTrans(x - box.left, -box.bottom)))
        x += box.width() + GAP

    view = lay.LayoutView()
    index = view.create_layout(False)
    view.cellview(index).layout().assign(layout)
    view.select_cell(view.cellview(index).layout().cell("kahu_core_cells").cell_index(), index)
    view.load_layer_props(str(LAYER_PROPERTIES))
    view.set_config("background-color", "#ffffff")
    view.set_config("grid-visible", "false")
    view.max_hier()
    view.zoom_fit()
    view.save_image(str(output), 700, 600)


if __name__ == "__main__":
    main(sys.argv[1] if len(sys.argv) > 1 else ROOT / "doc" / "layout.png")
