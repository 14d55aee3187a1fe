#!/usr/bin/env python3
# ==============================================================================
# layout_png.py: picture of a drawn cell for the documents
# ==============================================================================
"""Usage: layout_png.py CELL.gds OUT.png

Runs under KLayout's Python module ($PYTHON_EXE). Layer colours come from the
PDK's own layer properties; text labels are hidden so the picture stays legible."""
import os
import sys
from pathlib import Path

import klayout.lay as lay

WIDTH = 1200
HEIGHT = 900


def main(argv):
    if len(argv) != 3:
        print(__doc__, file=sys.stderr)
        return 2
    gds, png = Path(argv[1]), Path(argv[2])
    if not gds.is_file():
        print(f"layout_png: there is no file {gds}", file=sys.stderr)
        return 1
    properties = Path(os.environ.get("PDK_ROOT", "")) / "sky130A/libs.tech/klayout/tech/sky130A.lyp"
    if not properties.is_file():
        print(f"layout_png: there is no layer properties file {properties}", file=sys.stderr)
        return 1

    view = lay.LayoutView()
    view.load_layout(str(gds), True)
    view.load_layer_props(str(properties))
    view.max_hier()
    view.set_config("text-visible", "false")
    view.set_config("background-color", "#ffffff")
    view.zoom_fit()
    view.save_image(str(png), WIDTH, HEIGHT)
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
