"""SKY130 layers and small drawing helpers"""

import os
import sys

import klayout.db as kdb

# GDS layer, datatype
LAYERS = {
    "dnwell": (64, 18), "nwell": (64, 20), "diff": (65, 20), "tap": (65, 44),
    "poly": (66, 20), "licon": (66, 44), "npc": (95, 20), "li": (67, 20),
    "mcon": (67, 44), "met1": (68, 20), "via": (68, 44), "met2": (69, 20),
    "via2": (69, 44), "met3": (70, 20), "via3": (70, 44), "met4": (71, 20),
    "capm": (89, 44), "nsdm": (93, 44), "psdm": (94, 20), "hvi": (75, 20),
    "hvntm": (125, 20), "boundary": (235, 4),
    "li.label": (67, 5), "met1.label": (68, 5), "met2.label": (69, 5),
    "met3.label": (70, 5), "met4.label": (71, 5),
}

DBU = 0.001


def new_layout():
    layout = kdb.Layout()
    layout.dbu = DBU
    return layout


def layer(layout, name):
    number, datatype = LAYERS[name]
    return layout.layer(number, datatype)


def box(cell, name, x1, y1, x2, y2):
    """Draw a rectangle in um"""
    cell.shapes(layer(cell.layout(), name)).insert(
        kdb.DBox(min(x1, x2), min(y1, y2), max(x1, x2), max(y1, y2)))


def label(cell, name, text, x, y):
    """Place a text label in um on a label layer"""
    cell.shapes(layer(cell.layout(), name)).insert(
        kdb.DText(text, kdb.DTrans(kdb.DVector(x, y))))


def write_cell(name, draw):
    """Draw one cell with draw(layout) and write it to the GDS path given as the first
    argument, build/gds/<name>.gds without one, printing its size"""
    out = sys.argv[1] if len(sys.argv) > 1 else f"build/gds/{name}.gds"
    os.makedirs(os.path.dirname(out) or ".", exist_ok=True)
    print(f"drawing {name}")
    layout = new_layout()
    cell = draw(layout)
    size = cell.dbbox()
    print(f"{name} {size.width():.2f} x {size.height():.2f} um, {size.area():.1f} um2")
    layout.write(out)
    print(f"wrote {out}")
