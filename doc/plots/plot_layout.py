#!/usr/bin/env python3
"""Draws a cell of a GDS file as a small PNG with its drawing layers in fixed colours.

    python3 doc/plots/plot_layout.py GDS CELL PNG [--width 800]
"""
import argparse
import os

import klayout.db as db
import klayout.lay as lay

parser = argparse.ArgumentParser()
parser.add_argument("gds")
parser.add_argument("cell")
parser.add_argument("png")
parser.add_argument("--width", type=int, default=800)
args = parser.parse_args()

# drawing layers in the order painted, with a fill colour and KLayout's dither pattern
STYLE = [
    ((64, 20), "nwell", "#c8c8a0", 2),
    ((65, 20), "diff", "#30a030", 0),
    ((65, 44), "tap", "#205020", 0),
    ((66, 20), "poly", "#d02020", 0),
    ((67, 20), "li", "#9040c0", 5),
    ((68, 20), "met1", "#2060e0", 5),
    ((69, 20), "met2", "#e08020", 9),
    ((70, 20), "met3", "#20b0b0", 9),
    ((89, 44), "capm", "#a06020", 2),
    ((71, 20), "met4", "#c03090", 10),
    ((72, 20), "met5", "#707070", 11),
]

view = lay.LayoutView()
view.set_config("background-color", "#ffffff")
view.set_config("grid-visible", "false")
view.set_config("text-visible", "true")
view.set_config("text-color", "#000000")
view.set_config("default-text-size", "2")
index = view.load_layout(args.gds, False)
layout = view.cellview(index).layout()
cell = layout.cell(args.cell)
if cell is None:
    raise SystemExit("plot_layout: no cell %s in %s" % (args.cell, args.gds))
view.select_cell(cell.cell_index(), index)
view.clear_layers()
for (number, datatype), name, colour, dither in STYLE:
    node = lay.LayerPropertiesNode()
    node.source = "%d/%d@%d" % (number, datatype, index + 1)
    node.name = name
    node.fill_color = int(colour[1:], 16)
    node.frame_color = int(colour[1:], 16)
    node.dither_pattern = dither
    view.insert_layer(view.end_layers(), node)

# port names, from the label datatype of every metal
for number in (67, 68, 69, 70, 71, 72):
    node = lay.LayerPropertiesNode()
    node.source = "%d/5@%d" % (number, index + 1)
    node.frame_color = 0x000000
    node.fill_color = 0x000000
    view.insert_layer(view.end_layers(), node)
view.max_hier()

view.zoom_box(cell.dbbox().enlarged(1.0, 1.0))
box = cell.dbbox()
height = int(args.width * box.height() / box.width())
os.makedirs(os.path.dirname(args.png) or ".", exist_ok=True)
view.save_image_with_options(args.png, args.width, height, 0, 2, 0, db.DBox(), False)
print("wrote %s, %d x %d px, %d bytes" % (args.png, args.width, height, os.path.getsize(args.png)))
