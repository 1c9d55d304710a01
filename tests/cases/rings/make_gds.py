# Writes the layouts of tests/rings.test at test time: a small double-height
# cell with closed guard rings, or a copy of SOURCE, with boxes cut and added.
import argparse

import klayout.db as db

ACTIV = (1, 0)
GATPOLY = (5, 0)
PSD = (14, 0)
NWELL = (31, 0)
BOUNDARY = (189, 4)

WIDTH = 3.0
HEIGHT = 7.56
PPLUS_RING = 0.27  # ring widths
NPLUS_RING = 0.15


def layer_of(text):
    layer, datatype = (int(part) for part in text.split("/"))
    return layer, datatype


def parse_box(text):
    """L/D:x1,y1,x2,y2 in um."""
    layer, corners = text.split(":")
    return layer_of(layer), db.DBox(*(float(part) for part in corners.split(",")))


def frame(cell, layer, box, width):
    for side in (db.DBox(box.left, box.bottom, box.right, box.bottom + width),
                 db.DBox(box.left, box.top - width, box.right, box.top),
                 db.DBox(box.left, box.bottom, box.left + width, box.top),
                 db.DBox(box.right - width, box.bottom, box.right, box.top)):
        cell.shapes(layer).insert(side)


def ring_cell(name):
    layout = db.Layout()
    layout.dbu = 0.001
    cell = layout.create_cell(name)
    activ, poly, psd = (layout.layer(*pair) for pair in (ACTIV, GATPOLY, PSD))
    cell.shapes(layout.layer(*BOUNDARY)).insert(db.DBox(0, 0, WIDTH, HEIGHT))
    cell.shapes(layout.layer(*NWELL)).insert(db.DBox(-0.24, 1.75, WIDTH + 0.24, 5.81))

    # p+ rings on VSS
    for bottom, top in ((-0.15, 1.51), (6.05, 7.71)):
        frame(cell, activ, db.DBox(0, bottom, WIDTH, top), PPLUS_RING)
        frame(cell, psd, db.DBox(-0.07, bottom - 0.03, WIDTH + 0.07, top + 0.03), PPLUS_RING + 0.1)

    # n+ ring around both PMOS rows, split by the VDD tie strip
    frame(cell, activ, db.DBox(0.37, 1.99, WIDTH - 0.37, 5.57), NPLUS_RING)
    cell.shapes(activ).insert(db.DBox(0, 3.63, WIDTH, 3.93))

    # NMOS and PMOS, one gate each
    for bottom, top in ((0.45, 0.95), (6.61, 7.11)):
        cell.shapes(activ).insert(db.DBox(0.8, bottom, 2.2, top))
        cell.shapes(poly).insert(db.DBox(1.435, bottom - 0.15, 1.565, top + 0.15))
    for bottom, top in ((2.45, 2.95), (4.61, 5.11)):
        cell.shapes(activ).insert(db.DBox(0.8, bottom, 2.2, top))
        cell.shapes(psd).insert(db.DBox(0.65, bottom - 0.15, 2.35, top + 0.15))
        cell.shapes(poly).insert(db.DBox(1.285, bottom - 0.15, 1.415, top + 0.15))
    return layout, cell


def main():
    parser = argparse.ArgumentParser(
        description="Guard-ring cells for tests/rings.test.")
    parser.add_argument("target")
    parser.add_argument("cell")
    parser.add_argument("--source", help="copy this GDS instead of the small ring cell")
    parser.add_argument("--cut", action="append", default=[],
                        help="L/D:x1,y1,x2,y2 in um, removed from the layer")
    parser.add_argument("--box", action="append", default=[],
                        help="L/D:x1,y1,x2,y2 in um, added after the cuts")
    arguments = parser.parse_args()

    if arguments.source:
        layout = db.Layout()
        layout.read(arguments.source)
        cell = layout.cell(arguments.cell)
        cell.flatten(True)
    else:
        layout, cell = ring_cell(arguments.cell)

    for text in arguments.cut:
        pair, box = parse_box(text)
        shapes = cell.shapes(layout.layer(*pair))
        kept = db.Region(shapes) - db.Region(box.to_itype(layout.dbu))
        shapes.clear()
        shapes.insert(kept)
    for text in arguments.box:
        pair, box = parse_box(text)
        cell.shapes(layout.layer(*pair)).insert(box)

    layout.write(arguments.target)


if __name__ == "__main__":
    main()
