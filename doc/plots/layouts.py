"""Layout pictures for the datasheet"""
import os
import sys
from pathlib import Path

import klayout.lay as lay

ROOT = Path(__file__).resolve().parents[2]
LAYERS = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "ihp-sg13g2/libs.tech/klayout/tech/sg13g2.lyp"
CELLS = ("ota", "cmfb", "comparator")


def draw(cell, width=640):
    gds = ROOT / "build/layout" / f"{cell}.gds"
    if not gds.is_file():
        raise SystemExit(f"{gds}: missing; run make layout first")

    # render every layer of the top cell at a fixed width
    view = lay.LayoutView()
    view.set_config("background-color", "#ffffff")
    view.set_config("grid-visible", "false")
    view.load_layout(str(gds), True)
    view.load_layer_props(str(LAYERS))
    view.max_hier()
    box = view.active_cellview().cell.dbbox()
    height = round(width * box.height() / box.width())
    view.zoom_box(box.enlarged(0.02 * box.width(), 0.02 * box.width()))
    target = ROOT / "doc/plots" / f"layout_{cell}.png"
    view.save_image(str(target), width, height)
    print(f"wrote {target.relative_to(ROOT)} ({width} x {height})", flush=True)


if __name__ == "__main__":
    for name in sys.argv[1:] or CELLS:
        draw(name)
