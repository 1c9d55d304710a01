import sys

import gds_layers
from gds_layers import db, fail, load

gds_layers.PREFIX = "rings"

# LAYERS
ACTIV = (1, 0)
GATPOLY = (5, 0)
PSD = (14, 0)
NWELL = (31, 0)
BOUNDARY = (189, 4)

RAIL_PITCH_UM = 3.78
ROWS = ("lower", "upper")
DEVICES = {"nplus": "PMOS", "pplus": "NMOS"}


def region(layout, cell, pair):
    index = layout.find_layer(*pair)
    if index is None:
        return db.Region()
    return db.Region(cell.begin_shapes_rec(index)).merged()


def microns(layout, value):
    return f"{value * layout.dbu:.3f}"


def area(layout, box):
    return (f"({microns(layout, box.left)}, {microns(layout, box.bottom)}; "
            f"{microns(layout, box.right)}, {microns(layout, box.top)})")


def side(tie, x, rail, far):
    """Extent of the tie piece that holds the rail in the column at x."""
    column = tie & db.Region(db.Box(x, far.bottom, x + 1, far.top))
    return column.interacting(db.Region(db.Box(x, rail - 1, x + 1, rail + 1))).bbox()


def gaps(tie, poly, rail, far):
    """Gaps between tie pieces along the rail, each with its bridge and whether
    a GatPoly line runs through it from one edge of the tie to the other."""
    line = tie & db.Region(db.Box(far.left, rail - 1, far.right, rail + 1))
    spans = sorted((piece.bbox().left, piece.bbox().right) for piece in line.each())
    found = []
    for (_, start), (end, _) in zip(spans, spans[1:]):
        left, right = side(tie, start - 1, rail, far), side(tie, end, rail, far)
        bridge = db.Box(start, max(left.bottom, right.bottom), end, min(left.top, right.top))
        crossed = any(piece.bbox().bottom <= bridge.bottom and piece.bbox().top >= bridge.top
                      for piece in (poly & db.Region(bridge)).each())
        found.append((bridge, crossed))
    return found


def main():
    if len(sys.argv) != 3:
        print("usage: rings.py FILE.gds CELL", file=sys.stderr)
        sys.exit(2)
    path, cell_name = sys.argv[1:]
    layout, cell = load(path, cell_name)

    # ROWS
    boundary = region(layout, cell, BOUNDARY)
    if boundary.is_empty():
        fail(f"{cell_name} has no prBoundary ({BOUNDARY[0]}/{BOUNDARY[1]}), "
             "so its rows are unknown")
    box = boundary.bbox()
    pitch = round(RAIL_PITCH_UM / layout.dbu)
    if box.height() != 2 * pitch:
        fail(f"{cell_name} is {microns(layout, box.height())} um high, "
             f"not two rows of {RAIL_PITCH_UM} um")
    rail = box.bottom + pitch
    far = (cell.bbox() + box).enlarged(pitch, pitch)
    windows = {"lower": db.Box(far.left, far.bottom, far.right, rail),
               "upper": db.Box(far.left, rail, far.right, far.top)}

    # GATES AND TIES
    activ = region(layout, cell, ACTIV)
    poly = region(layout, cell, GATPOLY)
    psd = region(layout, cell, PSD)
    nwell = region(layout, cell, NWELL)
    gates = poly & activ
    kinds = {
        "nplus": (gates & nwell, (activ & nwell) - psd),
        "pplus": (gates - nwell, (activ & psd) - nwell),
    }

    # Tie diffusion that touches a gate is a device drawn with the tie's
    # implant, so it is left out of the ring.
    errors = []
    for kind, (own_gates, tie) in kinds.items():
        tie = (tie - poly).not_interacting(gates)
        found = gaps(tie, poly, rail, far)
        openings = sorted((bridge.left, bridge.right) for bridge, crossed in found if crossed)
        bridges = db.Region([bridge for bridge, crossed in found if crossed])
        uncrossed = [f"x {microns(layout, bridge.left)} to {microns(layout, bridge.right)}"
                     for bridge, crossed in found if not crossed]

        # CLOSURE PER ROW
        # Each row is cut off at the rail, so a gap in a shared tie strip
        # opens both rings unless a GatPoly line bridges it.
        for row in ROWS:
            window = db.Region(windows[row])
            row_gates = own_gates & window
            ring = ((tie + bridges) & window).merged()
            if row_gates.is_empty():
                errors.append(f"the {row} row has no {DEVICES[kind]} gates "
                              f"for a {kind} ring to enclose")
                continue
            if ring.is_empty():
                errors.append(f"the {row} row has no {kind} ring around its {DEVICES[kind]} "
                              "(tie diffusion that touches a gate is taken as a device)")
                continue

            loose = row_gates.not_inside(ring.holes())
            count = loose.count()
            print(f"ring {kind} {row} {'open' if count else 'closed'} openings {len(openings)}")
            for start, end in openings:
                print(f"opening {microns(layout, start)} {microns(layout, end)}")
            if not count:
                continue

            within = area(layout, loose.bbox())
            if count == 1:
                reach = f"a {DEVICES[kind]} gate in {within} reaches"
            else:
                reach = f"{count} {DEVICES[kind]} gates in {within} reach"
            message = f"{kind} {row} ring is open, {reach} the outside"
            if uncrossed:
                message += (", and the tie is cut at the middle rail with no GatPoly "
                            f"crossing at {', '.join(uncrossed)}")
            errors.append(message)

    for message in errors:
        print(f"rings: {message}", file=sys.stderr)
    sys.exit(1 if errors else 0)


if __name__ == "__main__":
    main()
