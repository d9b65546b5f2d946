"""Draws int1_sc and ota1 side by side from their GDS into a PNG.

Usage: plot_int1_layout.py OUTPUT.png [LAYOUT_FOLDER], LAYOUT_FOLDER defaulting to build/layout."""

import os
import sys
import tempfile
from pathlib import Path

import klayout.db as db
import klayout.lay as lay

ROOT = Path(__file__).resolve().parent.parent.parent
LAYERS = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "ihp-sg13g2" / "libs.tech" / "klayout" / "tech" / "sg13g2.lyp"
CELLS = ("int1_sc", "ota1")


def combined(folder):
    layout = db.Layout()
    top = layout.create_cell("int1_view")
    x = 0.0
    for name in CELLS:
        path = folder / f"{name}.gds"
        if not path.exists():
            raise SystemExit(f"missing {path}: run layout/int1.py first")
        part = db.Layout()
        try:
            part.read(str(path))
        except RuntimeError as error:
            raise SystemExit(f"{path} is no readable GDS: {error}")
        source = part.cell(name)
        if source is None or source.bbox().empty():
            raise SystemExit(f"{path} has no drawn cell {name}")
        target = layout.create_cell(name)
        target.copy_tree(source)
        box = target.dbbox()
        top.insert(db.DCellInstArray(target.cell_index(), db.DTrans(db.DVector(x - box.left, -box.bottom))))
        x += box.width() + 20.0
    return layout


def main(output, folder):
    if not LAYERS.exists():
        raise SystemExit(f"missing {LAYERS}")
    layout = combined(folder)
    with tempfile.TemporaryDirectory() as scratch:
        path = Path(scratch) / "int1_view.gds"
        layout.write(str(path))
        view = lay.LayoutView()
        view.set_config("background-color", "#ffffff")
        view.set_config("grid-visible", "false")
        view.set_config("text-visible", "false")
        view.load_layout(str(path), True)
        view.load_layer_props(str(LAYERS))
        view.max_hier()
        view.zoom_fit()
        view.save_image(output, 900, 820)


if __name__ == "__main__":
    if len(sys.argv) not in (2, 3):
        raise SystemExit(__doc__)
    main(sys.argv[1], Path(sys.argv[2]) if len(sys.argv) == 3 else ROOT / "build" / "layout")
