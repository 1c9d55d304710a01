import argparse

import klayout.db as db


def add_box(arguments):
    layout = db.Layout()
    layout.read(arguments.source)
    cell = layout.cell(arguments.cell)
    layer, datatype = (int(part) for part in arguments.layer.split("/"))

    # One micron square at the middle of the cell
    center = cell.bbox().center()
    half = int(round(0.5 / layout.dbu))
    box = db.Box(center.x - half, center.y - half, center.x + half, center.y + half)
    cell.shapes(layout.layer(layer, datatype)).insert(box)
    layout.write(arguments.target)


def empty_cell(arguments):
    layout = db.Layout()
    layout.dbu = 0.001
    layout.create_cell(arguments.cell)
    layout.write(arguments.target)


def main():
    parser = argparse.ArgumentParser(
        description="Damaged GDS files for tests/layers.test, made from a "
                    "built cell or from nothing.")
    actions = parser.add_subparsers(dest="action", required=True)

    box = actions.add_parser("box", help="copy SOURCE with one extra box on LAYER")
    box.add_argument("source")
    box.add_argument("target")
    box.add_argument("cell")
    box.add_argument("layer", help="layer/datatype, such as 32/0")
    box.set_defaults(run=add_box)

    empty = actions.add_parser("empty", help="a file holding CELL with no shapes")
    empty.add_argument("target")
    empty.add_argument("cell")
    empty.set_defaults(run=empty_cell)

    arguments = parser.parse_args()
    arguments.run(arguments)


if __name__ == "__main__":
    main()
