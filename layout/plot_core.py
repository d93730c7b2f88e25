"""Draws doc/plots/core.png: the three drawn core cells side by side, from build/gds (make layout first).

Usage: $PYTHON_EXE layout/plot_core.py [OUT.png]
"""

import os
import sys
from pathlib import Path

import klayout.db as db
import klayout.lay as lay

ROOT = Path(__file__).resolve().parents[1]
CELLS = ["gridos_ring", "gridos_ndbb", "gridos_pdbb"]
GAP_UM = 8.0
LYP = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "sky130A/libs.tech/klayout/tech/sky130A.lyp"


def main():
    out = Path(sys.argv[1]) if len(sys.argv) > 1 else ROOT / "doc/plots/core.png"
    sheet = db.Layout()
    sheet.dbu = 0.001
    top = sheet.create_cell("gridos_core")
    x = 0
    for name in CELLS:
        gds = ROOT / "build/gds" / f"{name}.gds"
        if not gds.exists():
            sys.exit(f"plot_core: no {gds}; run make layout first")
        part = db.Layout()
        part.read(str(gds))
        cell = sheet.create_cell(name)
        cell.copy_tree(part.cell(name))
        box = cell.bbox()
        top.insert(db.CellInstArray(cell.cell_index(), db.Trans(x - box.left, -box.bottom)))
        # cell name above each drawing, on metal3's label layer
        top.shapes(sheet.layer(70, 5)).insert(db.Text(name, db.Trans(x, box.height() + 1500), 2500, 0))
        x += box.width() + int(GAP_UM * 1000)
    view = lay.LayoutView()
    view.set_config("background-color", "#ffffff")
    view.set_config("grid-visible", "false")
    view.set_config("text-font", "0")
    view.set_config("default-text-size", "0.9")
    view.set_config("text-color", "#000000")
    view.set_config("apply-text-trans", "true")
    index = view.create_layout(True)
    view.cellview(index).layout().assign(sheet)
    view.cellview(index).cell_name = "gridos_core"
    view.load_layer_props(str(LYP))
    view.max_hier()
    view.zoom_fit()
    out.parent.mkdir(parents=True, exist_ok=True)
    box = top.bbox()
    width = 1400
    height = max(300, min(1400, round(width * box.height() / box.width()) + 80))   # the sheet's aspect
    view.save_image(str(out), width, height)
    print(f"wrote {out}")


if __name__ == "__main__":
    main()
