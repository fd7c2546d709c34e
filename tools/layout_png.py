#!/usr/bin/env python3
# ----------------------------------------------------------------------------
# layout_png.py    small PNG of a drawn cell
# ----------------------------------------------------------------------------
"""Usage: $PYTHON_EXE tools/layout_png.py GDS PNG [--width PIXELS]

Renders the top cell with the kit's layer colours. Run by make layout-png,
with the Python that carries the klayout module.
"""
import argparse
import os
import pathlib
import sys

import klayout.db as db
import klayout.lay as lay

MAX_BYTES = 200_000


def main(arguments):
    parser = argparse.ArgumentParser()
    parser.add_argument("gds")
    parser.add_argument("png")
    parser.add_argument("--width", type=int, default=900)
    options = parser.parse_args(arguments)
    gds, png = pathlib.Path(options.gds), pathlib.Path(options.png)
    if not gds.is_file():
        print(f"error: {gds} is missing; run make gds first", file=sys.stderr)
        return 1
    properties = pathlib.Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "sky130A/libs.tech/klayout/tech/sky130A.lyp"
    if not properties.is_file():
        print(f"error: the kit's layer properties {properties} are missing", file=sys.stderr)
        return 1

    view = lay.LayoutView()
    view.load_layout(str(gds))
    view.load_layer_props(str(properties))
    view.max_hier()
    view.set_config("background-color", "#ffffff")
    view.set_config("grid-visible", "false")
    view.set_config("text-visible", "true")
    view.zoom_fit()
    box = view.active_cellview().layout().top_cell().dbbox()
    height = max(1, round(options.width * box.height() / box.width()))

    # PNG size grows with detail, so step the width down until it fits
    width = options.width
    while True:
        view.save_image(str(png), width, height)
        if png.stat().st_size <= MAX_BYTES or width < 300:
            break
        width, height = int(width * 0.8), int(height * 0.8)
    if png.stat().st_size > MAX_BYTES:
        print(f"error: {png} is {png.stat().st_size} bytes, over {MAX_BYTES}", file=sys.stderr)
        return 1
    print(f"wrote {png}: {width} x {height} px, {png.stat().st_size} bytes")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
