"""PNG of the drawn cells, side by side, for the README."""

import os
import subprocess
import sys
from pathlib import Path

import klayout.db as db
import klayout.lay as lay

ROOT = Path(__file__).resolve().parent.parent
CELLS = ["kahu_stage1", "kahu_feedback", "kahu_cf"]
GAP = 10.0
SCALE_BAR = 50.0
LAYER_PROPERTIES = Path(os.environ["PDK_ROOT"]) / "sky130A" / "libs.tech" / "klayout" / "tech" / "sky130A.lyp"


def main(output):
    layout = db.Layout()
    layout.dbu = 0.001
    top = layout.create_cell("kahu_core_cells")
    x = 0.0
    placed = []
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
        placed.append((name, x, box.width(), box.height()))
        x += box.width() + GAP

    view = lay.LayoutView()
    index = view.create_layout(False)
    view.cellview(index).layout().assign(layout)
    view.select_cell(view.cellview(index).layout().cell("kahu_core_cells").cell_index(), index)
    view.load_layer_props(str(LAYER_PROPERTIES))
    view.set_config("background-color", "#ffffff")
    view.set_config("grid-visible", "false")
    view.max_hier()

    # cell names over each cell, a scale bar and the commit under them
    view.set_config("ruler-color", "#000000")
    height = max(cell_height for _, _, _, cell_height in placed)
    # the small cells sit close together, so their names go on rising lines
    for rank, (name, left, width, cell_height) in enumerate(placed):
        label = lay.Annotation()
        label.p1 = label.p2 = db.DPoint(left + width / 2, cell_height + 0.04 * height * max(rank, 1))
        label.style = lay.Annotation.StyleLine
        label.fmt = f"{name} ({width:.0f} x {cell_height:.0f} um)"
        label.main_xalign = lay.Annotation.AlignCenter
        view.insert_annotation(label)
    bar = lay.Annotation()
    bar.p1 = db.DPoint(0, -0.08 * height)
    bar.p2 = db.DPoint(SCALE_BAR, -0.08 * height)
    bar.style = lay.Annotation.StyleRuler
    bar.fmt = f"{SCALE_BAR:.0f} um"
    view.insert_annotation(bar)
    note = lay.Annotation()
    note.p1 = note.p2 = db.DPoint(0, -0.17 * height)
    note.style = lay.Annotation.StyleLine
    note.fmt = f"drawn layout, kahu_core.py at {commit()}"
    note.main_xalign = lay.Annotation.AlignLeft
    view.insert_annotation(note)

    frame = db.DBox(-0.05 * x, -0.22 * height, 1.6 * x, 1.12 * height)
    view.zoom_box(frame)
    pixels = 760
    view.save_image(str(output), int(pixels * frame.width() / frame.height()), pixels)


def commit():
    head = subprocess.run(["git", "rev-parse", "--short", "HEAD"], cwd=ROOT, capture_output=True, text=True,
                          check=True).stdout.strip()
    changed = subprocess.run(["git", "diff", "--quiet", "HEAD", "--", "layout/kahu_core.py"], cwd=ROOT).returncode
    return head + (" with local changes" if changed else "")


if __name__ == "__main__":
    main(sys.argv[1] if len(sys.argv) > 1 else ROOT / "doc" / "layout.png")
