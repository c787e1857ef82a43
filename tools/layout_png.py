#!/usr/bin/env python3
# ==============================================================================
# layout_png.py  Picture of a drawn layout for the documents
# ==============================================================================

import argparse
import os
import struct
import sys
import zlib
from pathlib import Path

import klayout.db as db
import klayout.lay as lay

# Layers from the bottom up: (layer, datatype), colour, dither pattern (0 solid, 1 hollow)
SHOWN = [((31, 0), 0xe8e0b0, 0), ((1, 0), 0x3c9a3c, 0), ((14, 0), 0xc89040, 1),
         ((5, 0), 0xd03030, 0), ((128, 0), 0x8a1010, 0), ((8, 0), 0x2848c8, 0),
         ((10, 0), 0x9848c8, 0), ((30, 0), 0x20a8a8, 0), ((50, 0), 0xc8b820, 0),
         ((67, 0), 0x909090, 0), ((36, 0), 0xe07020, 1), ((126, 0), 0x606060, 1),
         ((134, 0), 0x6060e0, 0)]


def stamp(png, text):
    """Adds a tEXt comment chunk after the PNG header."""
    data = Path(png).read_bytes()
    body = b"Comment\0" + text.encode()
    chunk = struct.pack(">I", len(body)) + b"tEXt" + body + struct.pack(">I", zlib.crc32(b"tEXt" + body))
    Path(png).write_bytes(data[:33] + chunk + data[33:])


def main():
    parser = argparse.ArgumentParser(description="Render a GDS cell to PNG.")
    parser.add_argument("gds", nargs="?", default="build/gds/cpole.gds")
    parser.add_argument("png", nargs="?", default="doc/cpole_layout.png")
    parser.add_argument("--cell", default="cpole")
    parser.add_argument("--width", type=int, default=1400)
    parser.add_argument("--window", type=float, nargs=4, metavar=("X0", "Y0", "X1", "Y1"),
                        help="part of the cell to show, in um")
    args = parser.parse_args()

    if not Path(args.gds).exists():
        sys.exit(f"layout_png: {args.gds} is missing; run make layout first")
    layout = db.Layout()
    layout.read(args.gds)
    if not layout.has_cell(args.cell):
        sys.exit(f"layout_png: {args.gds} holds no cell {args.cell}")
    box = db.DBox(*args.window) if args.window else layout.cell(args.cell).dbbox()
    height = max(1, round(args.width * box.height() / box.width()))

    view = lay.LayoutView()
    view.set_config("background-color", "#ffffff")
    view.set_config("grid-visible", "false")
    view.set_config("text-visible", "false")
    view.load_layout(args.gds, True)
    view.active_cellview().cell_name = args.cell
    view.max_hier()
    view.clear_layers()
    for (number, datatype), colour, dither in SHOWN:
        props = lay.LayerPropertiesNode()
        props.source = f"{number}/{datatype}"
        props.fill_color = props.frame_color = colour
        props.dither_pattern = dither
        view.insert_layer(view.end_layers(), props)
    view.zoom_box(box.enlarged(box.width() * 0.01, box.height() * 0.01))

    Path(args.png).parent.mkdir(parents=True, exist_ok=True)
    view.save_image_with_options(args.png, args.width, height, 0, 1, 0, db.DBox(), False)
    stamp(args.png, f"Made by tools/layout_png.py from {args.gds}, cell {args.cell}")
    print(f"wrote {args.png} ({os.path.getsize(args.png) // 1024} kB)")


if __name__ == "__main__":
    main()
