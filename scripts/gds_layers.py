import os
import sys

try:
    import klayout.db as db
except ImportError as error:
    sys.exit(f"error: {sys.executable} has no KLayout module ({error}), "
             "run this script with the Python that PYTHON_EXE names")

# LAYERS OF A ROW CELL
ALLOWED = {
    (1, 0): "Activ",
    (5, 0): "GatPoly",
    (6, 0): "Cont",
    (8, 0): "Metal1",
    (8, 2): "Metal1 pin",
    (8, 25): "Metal1 text",
    (10, 0): "Metal2",
    (10, 2): "Metal2 pin",
    (10, 25): "Metal2 text",
    (14, 0): "pSD",
    (19, 0): "Via1",
    (31, 0): "NWell",
    (189, 4): "prBoundary",
}

# Both come from a tie painted with Magic's tap types instead of diffusion.
# The kit's LVS reads a PMOS over nBuLay as a vertical pnp.
KNOWN_FAULTS = {
    (32, 0): ("nBuLay", "which Magic writes under the NWell for a well tie "
                        "painted as ntap (paint it as nsubdiff)"),
    (40, 0): ("SUBCUT", "which Magic writes for a substrate tie painted as "
                        "ptap (paint it as psubdiff)"),
}

GDS_HEADER = b"\x00\x06\x00\x02"


# word before each message, which a script that imports this one may change
PREFIX = "error"


def fail(message):
    print(f"{PREFIX}: {message}", file=sys.stderr)
    sys.exit(1)


def load(path, cell_name):
    if not os.path.isfile(path):
        fail(f"{path} is missing")
    if not os.access(path, os.R_OK):
        fail(f"{path} is unreadable")

    # KLayout picks the reader from the content and takes a CIF text renamed
    # .gds as a layout, so the GDS header record is checked first.
    with open(path, "rb") as stream:
        if stream.read(4) != GDS_HEADER:
            fail(f"{path} is not a GDS file")

    layout = db.Layout()
    try:
        layout.read(path)
    except RuntimeError as error:
        fail(f"{path} does not read as GDS: {error}")

    cell = layout.cell(cell_name)
    if cell is None:
        names = " ".join(sorted(other.name for other in layout.each_cell()))
        fail(f"{path} has no cell {cell_name} (cells: {names or 'none'})")
    return layout, cell


def shape_counts(layout, cell):
    counts = {}
    for index in layout.layer_indexes():
        info = layout.get_info(index)
        count = 0
        shapes = cell.begin_shapes_rec(index)
        while not shapes.at_end():
            count += 1
            shapes.next()
        if count:
            key = (info.layer, info.datatype)
            counts[key] = counts.get(key, 0) + count
    return counts


def main():
    if len(sys.argv) != 3:
        print("usage: gds_layers.py FILE.gds CELL", file=sys.stderr)
        sys.exit(2)
    path, cell_name = sys.argv[1:]

    layout, cell = load(path, cell_name)
    counts = shape_counts(layout, cell)
    if not counts:
        fail(f"cell {cell_name} in {path} is empty")

    print(f"layers of {cell_name} in {path}")
    for key in sorted(counts):
        pair = f"{key[0]}/{key[1]}"
        name = ALLOWED.get(key) or KNOWN_FAULTS.get(key, ("unknown",))[0]
        print(f"  {pair:<7} {name:<12} {counts[key]:>5}")

    errors = []
    for key in sorted(counts):
        pair = f"{key[0]}/{key[1]}"
        if key in KNOWN_FAULTS:
            name, cause = KNOWN_FAULTS[key]
            errors.append(f"{cell_name} has shapes on {pair} {name}, {cause}")
        elif key not in ALLOWED:
            errors.append(f"{cell_name} has shapes on {pair}, "
                          "which is outside the layers of a row cell")
    for message in errors:
        print(f"error: {message}", file=sys.stderr)
    sys.exit(1 if errors else 0)


if __name__ == "__main__":
    main()
