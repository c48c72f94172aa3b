#!/usr/bin/env python3
# ==============================================================================
# layout_png.py    Writes doc/layout.png from the drawn stage-1 cell
# ==============================================================================
"""Render build/gds/mdac1_core.gds with the kit's layer colours and write
doc/layout.png, with a text chunk that names this script as its generator."""

import os
import struct
import sys
import zlib
from pathlib import Path

import klayout.db as db
import klayout.lay as lay

ROOT   = Path(__file__).resolve().parent.parent
LAYERS = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "ihp-sg13g2/libs.tech/klayout/tech/sg13g2.lyp"
SHOWN  = {(1, 0), (5, 0), (8, 0), (10, 0), (30, 0), (50, 0), (67, 0), (36, 0), (126, 0), (134, 0), (31, 0), (128, 0)}
WIDTH  = 900


def render(gds, png):
    view = lay.LayoutView()
    view.load_layout(str(gds), True)
    view.load_layer_props(str(LAYERS))
    for node in view.each_layer():
        node.visible = (node.source_layer, node.source_datatype) in SHOWN
    view.max_hier()
    box = view.active_cellview().cell.dbbox()
    view.save_image_with_options(str(png), WIDTH, int(WIDTH * box.height() / box.width()), 0, 0, 0, box, False)


def label(png, text):
    """Insert a tEXt chunk after the PNG header chunk."""
    data = png.read_bytes()
    body = b"Description\0" + text.encode()
    chunk = struct.pack(">I", len(body)) + b"tEXt" + body + struct.pack(">I", zlib.crc32(b"tEXt" + body))
    end = 8 + 8 + struct.unpack(">I", data[8:12])[0] + 4
    png.write_bytes(data[:end] + chunk + data[end:])


def main():
    gds, png = ROOT / "build/gds/mdac1_core.gds", ROOT / "doc/layout.png"
    if not gds.is_file():
        raise SystemExit(f"{gds}: no layout; run make layout first")
    render(gds, png)
    label(png, "doc/layout.png, the stage-1 MDAC cell mdac1_core, written by tools/layout_png.py")
    print(f"wrote {png} ({png.stat().st_size // 1024} kB)")


if __name__ == "__main__":
    sys.exit(main())
