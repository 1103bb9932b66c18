"""Render a built GDS to a small PNG with KLayout's layer colours for sky130A."""
import os
import sys
from pathlib import Path

import klayout.lay as lay


def render(gds, png, width):
    properties = Path(os.environ["PDK_ROOT"]) / "sky130A/libs.tech/klayout/tech/sky130A.lyp"
    if not Path(gds).exists():
        raise SystemExit(f"no layout at {gds}: run make layout first")
    if not properties.exists():
        raise SystemExit(f"no layer properties at {properties}")
    view = lay.LayoutView()
    view.load_layout(str(gds), 0)
    view.load_layer_props(str(properties))
    view.max_hier()
    box = view.cellview(0).cell.dbbox().enlarged(2.0, 2.0)
    height = round(width * box.height() / box.width())
    view.resize(width, height)
    view.zoom_box(box)
    view.save_image(str(png), width, height)


if __name__ == "__main__":
    if len(sys.argv) != 4:
        raise SystemExit("usage: picture.py LAYOUT.gds OUT.png WIDTH")
    render(sys.argv[1], sys.argv[2], int(sys.argv[3]))
