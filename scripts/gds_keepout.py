import sys

from gds_layers import db, fail, load

# RAIL KEEP-OUT OF A ROW CELL
RAIL_PITCH_UM = 3.78
KEEPOUT_UM = 0.385
BOUNDARY = (189, 4)
METAL2 = 10

# Every datatype of these layers counts, pins, text and fill included.
ABOVE_METAL2 = {
    29: "Via2",
    30: "Metal3",
    49: "Via3",
    50: "Metal4",
    66: "Via4",
    67: "Metal5",
    125: "TopVia1",
    126: "TopMetal1",
    133: "TopVia2",
    134: "TopMetal2",
}


def to_dbu(layout, microns, name):
    value = microns / layout.dbu
    if abs(value - round(value)) > 1e-6:
        fail(f"{name} of {microns} um is not a whole number of database units "
             f"({layout.dbu} um)")
    return int(round(value))


def outline(layout, cell, cell_name):
    index = layout.find_layer(*BOUNDARY)
    region = db.Region() if index is None else db.Region(cell.begin_shapes_rec(index))
    if region.is_empty():
        fail(f"{cell_name} has no prBoundary ({BOUNDARY[0]}/{BOUNDARY[1]}), "
             "so its rails are unknown")
    return region.bbox()


def bands(layout, cell, box, cell_name):
    pitch = to_dbu(layout, RAIL_PITCH_UM, "the rail pitch")
    keepout = to_dbu(layout, KEEPOUT_UM, "the keep-out")
    height = box.height()
    if height <= 0 or height % pitch:
        fail(f"{cell_name} is {height * layout.dbu:.3f} um high, "
             f"which is no whole number of {RAIL_PITCH_UM} um rows")

    # The outer bands reach past the cell, where a pad can also stand.
    extent = (cell.bbox() + box).enlarged(pitch, pitch)
    left, right = extent.left, extent.right
    result = []
    for row in range(height // pitch + 1):
        rail = box.bottom + row * pitch
        low = rail - keepout if row else extent.bottom
        high = rail + keepout if rail < box.top else extent.top
        result.append((rail, db.Box(left, low, right, high)))
    return result


def shapes_on(layout, cell, layer_number):
    """Polygons and text points of every datatype of one layer."""
    found = []
    for index in layout.layer_indexes():
        info = layout.get_info(index)
        if info.layer != layer_number:
            continue
        shapes = cell.begin_shapes_rec(index)
        while not shapes.at_end():
            shape = shapes.shape()
            transform = shapes.trans()
            if shape.is_text():
                point = shape.bbox().transformed(transform).center()
                found.append((info.datatype, db.Box(point, point), shape.text.string))
            elif shape.is_polygon() or shape.is_box() or shape.is_path():
                polygon = shape.polygon.transformed(transform)
                found.append((info.datatype, polygon, None))
            shapes.next()
    return found


def enters(shape, band):
    if isinstance(shape, db.Box):
        point = shape.center()
        return band.bottom < point.y < band.top and band.left < point.x < band.right
    return not (db.Region(shape) & db.Region(band)).is_empty()


def describe(layout, shape, text):
    box = shape if isinstance(shape, db.Box) else shape.bbox()
    scale = layout.dbu
    if text is not None:
        return f"text '{text}' at ({box.left * scale:.3f}, {box.bottom * scale:.3f})"
    return (f"({box.left * scale:.3f}, {box.bottom * scale:.3f}; "
            f"{box.right * scale:.3f}, {box.top * scale:.3f})")


def main():
    if len(sys.argv) != 3:
        print("usage: gds_keepout.py FILE.gds CELL", file=sys.stderr)
        sys.exit(2)
    path, cell_name = sys.argv[1:]

    layout, cell = load(path, cell_name)
    box = outline(layout, cell, cell_name)
    keepout_bands = bands(layout, cell, box, cell_name)

    errors = []
    for layer_number, name in sorted(ABOVE_METAL2.items()):
        for datatype, shape, text in shapes_on(layout, cell, layer_number):
            errors.append(f"{cell_name} has {name} ({layer_number}/{datatype}) at "
                          f"{describe(layout, shape, text)}, and a row cell has "
                          "nothing above Metal2")

    for datatype, shape, text in shapes_on(layout, cell, METAL2):
        for rail, band in keepout_bands:
            if enters(shape, band):
                errors.append(f"{cell_name} has Metal2 ({METAL2}/{datatype}) at "
                              f"{describe(layout, shape, text)} within {KEEPOUT_UM} um "
                              f"of the rail at y = {rail * layout.dbu:.3f}")

    rails = ", ".join(f"{rail * layout.dbu:.3f}" for rail, _ in keepout_bands)
    print(f"rail keep-out of {cell_name} in {path}: rails at y = {rails} um, "
          f"{len(errors)} violations")
    for message in errors:
        print(f"error: {message}", file=sys.stderr)
    sys.exit(1 if errors else 0)


if __name__ == "__main__":
    main()
