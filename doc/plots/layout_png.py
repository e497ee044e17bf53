"""Draws doc/plots/CELL_layout.png from build/layout/CELL.gds with the kit's layer colours.

Usage: $PYTHON_EXE doc/plots/layout_png.py CELL [CELL ...], after `make layout`.
"""

import os
import sys
from pathlib import Path

import klayout.lay as lay

ROOT = Path(__file__).resolve().parent.parent.parent
LAYERS = Path(os.environ["PDK_ROOT"]) / "ihp-sg13g2" / "libs.tech" / "klayout" / "tech" / "sg13g2.lyp"


def draw(cell):
    gds = ROOT / "build" / "layout" / f"{cell}.gds"
    if not gds.is_file():
        raise FileNotFoundError(f"{gds} is missing; run make layout first")
    view = lay.LayoutView()
    view.load_layout(str(gds))
    view.load_layer_props(str(LAYERS))
    view.set_config("background-color", "#ffffff")
    view.max_hier()
    view.zoom_fit()
    out = ROOT / "doc" / "plots" / f"{cell}_layout.png"
    view.save_image(str(out), 800, 600)
    print(f"wrote {out.relative_to(ROOT)}")


if __name__ == "__main__":
    for name in sys.argv[1:]:
        draw(name)
