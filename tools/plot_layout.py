#!/usr/bin/env python3
"""Writes doc/BLOCK_layout.png, the picture of build/layout/BLOCK.gds, for each block named (run with $PYTHON_EXE)."""

import os
import struct
import sys
import zlib
from pathlib import Path

import klayout.db as db
import klayout.lay as lay

ROOT = Path(__file__).resolve().parent.parent
PROPERTIES = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "sky130A/libs.tech/klayout/tech/sky130A.lyp"

# Implants, wells and cuts only blur a picture at this scale.
SHOWN = {(65, 20), (65, 44), (66, 20), (68, 20), (69, 20), (70, 20), (125, 44)}


def mark_generator(path):
    """Adds a tEXt chunk after the header that names this script."""
    data = path.read_bytes()
    body = b"Software\0tools/plot_layout.py"
    chunk = struct.pack(">I", len(body)) + b"tEXt" + body + struct.pack(">I", zlib.crc32(b"tEXt" + body))
    header_end = 8 + 8 + 13 + 4
    path.write_bytes(data[:header_end] + chunk + data[header_end:])


def picture(block):
    gds = ROOT / "build" / "layout" / f"{block}.gds"
    png = ROOT / "doc" / f"{block}_layout.png"
    if not gds.is_file():
        sys.exit(f"no layout at {gds}: run make layout first")
    view = lay.LayoutView()
    view.load_layout(str(gds), True)
    view.load_layer_props(str(PROPERTIES))
    for layer in view.each_layer():
        layer.visible = (layer.source_layer, layer.source_datatype) in SHOWN
    view.set_config("background-color", "#ffffff")
    view.set_config("grid-visible", "false")
    view.set_config("text-visible", "false")
    view.max_hier()
    view.zoom_fit()
    box = view.box()
    width = 900
    height = max(200, min(1200, round(width * box.height() / box.width())))
    view.save_image_with_options(str(png), width, height, 0, 0, 0, db.DBox(), False)
    mark_generator(png)
    print(f"wrote {png.relative_to(ROOT)} ({png.stat().st_size // 1024} kB)")


def main():
    if len(sys.argv) < 2:
        sys.exit("usage: plot_layout.py BLOCK ...")
    for block in sys.argv[1:]:
        picture(block)


if __name__ == "__main__":
    main()
