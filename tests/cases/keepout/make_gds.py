import argparse

import klayout.db as db

RAIL_PITCH = 3.78
RAIL_WIDTH = 0.44


def layer_of(text):
    layer, datatype = (int(part) for part in text.split("/"))
    return layer, datatype


def parse_box(text):
    """L/D:x1,y1,x2,y2 in um, with an optional @dx,dy for a child cell."""
    offset = (0.0, 0.0)
    if "@" in text:
        text, shift = text.split("@")
        offset = tuple(float(part) for part in shift.split(","))
    layer, corners = text.split(":")
    x1, y1, x2, y2 = (float(part) for part in corners.split(","))
    return layer_of(layer), db.DBox(x1, y1, x2, y2), offset


def parse_text(text):
    """L/D:x,y:STRING in um."""
    layer, position, string = text.split(":", 2)
    x, y = (float(part) for part in position.split(","))
    return layer_of(layer), db.DPoint(x, y), string


def row_cell(arguments):
    layout = db.Layout()
    layout.dbu = 0.001
    cell = layout.create_cell(arguments.cell)
    if not arguments.no_boundary:
        cell.shapes(layout.layer(189, 4)).insert(
            db.DBox(0, 0, arguments.width, arguments.height))

    # Metal1 rails on every multiple of the kit row inside the cell
    metal1 = layout.layer(8, 0)
    rail = 0.0
    while rail <= arguments.height + 1e-9:
        cell.shapes(metal1).insert(db.DBox(0, rail - RAIL_WIDTH / 2,
                                           arguments.width, rail + RAIL_WIDTH / 2))
        rail += RAIL_PITCH
    return layout, cell


def main():
    parser = argparse.ArgumentParser(
        description="Row cells for tests/keepout.test: a bare cell with its "
                    "outline and Metal1 rails, or a copy of SOURCE, with extra "
                    "boxes and texts.")
    parser.add_argument("target")
    parser.add_argument("cell")
    parser.add_argument("--source", help="copy this GDS instead of a bare cell")
    parser.add_argument("--width", type=float, default=3.36)
    parser.add_argument("--height", type=float, default=7.56)
    parser.add_argument("--no-boundary", action="store_true")
    parser.add_argument("--box", action="append", default=[],
                        help="L/D:x1,y1,x2,y2 in um")
    parser.add_argument("--child-box", action="append", default=[],
                        help="L/D:x1,y1,x2,y2@dx,dy, a box in a subcell placed at dx,dy")
    parser.add_argument("--text", action="append", default=[],
                        help="L/D:x,y:STRING")
    arguments = parser.parse_args()

    if arguments.source:
        layout = db.Layout()
        layout.read(arguments.source)
        cell = layout.cell(arguments.cell)
    else:
        layout, cell = row_cell(arguments)

    for text in arguments.box:
        (layer, datatype), box, _ = parse_box(text)
        cell.shapes(layout.layer(layer, datatype)).insert(box)
    for number, text in enumerate(arguments.child_box):
        (layer, datatype), box, (dx, dy) = parse_box(text)
        child = layout.create_cell(f"{arguments.cell}_part{number}")
        child.shapes(layout.layer(layer, datatype)).insert(box)
        cell.insert(db.DCellInstArray(child.cell_index(), db.DTrans(dx, dy)))
    for text in arguments.text:
        (layer, datatype), point, string = parse_text(text)
        cell.shapes(layout.layer(layer, datatype)).insert(
            db.DText(string, db.DTrans(point.x, point.y)))

    layout.write(arguments.target)


if __name__ == "__main__":
    main()
