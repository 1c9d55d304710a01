# Writes the layouts of tests/spacing.test at test time, and with --cdl the
# committed CDL files beside this script.
import argparse
import os

import klayout.db as db

ACTIV = (1, 0)
GATPOLY = (5, 0)
CONT = (6, 0)
METAL1 = (8, 0)
METAL1_PIN = (8, 2)
METAL1_TEXT = (8, 25)
PSD = (14, 0)

WIDTH = 0.50  # channel width
LENGTH = 0.13
CONTACT = 0.16
RAIL_Y = -1.30  # VSS rail bottom

CDL = {
    "gap": [
        "MN1 A G VSS VSS sg13_lv_nmos m=1 w=0.50u l=0.13u ng=1",
        "MN2 B G VSS VSS sg13_lv_nmos m=1 w=0.50u l=0.13u ng=1",
    ],
    "gap_extra": [
        "MN1 A G VSS VSS sg13_lv_nmos m=1 w=0.50u l=0.13u ng=1",
        "MN2 B G VSS VSS sg13_lv_nmos m=1 w=0.50u l=0.13u ng=1",
        "MN3 C G VSS VSS sg13_lv_nmos m=1 w=0.50u l=0.13u ng=1",
    ],
    "series": [
        "MN1 Y GA NY VSS sg13_lv_nmos m=1 w=0.50u l=0.13u ng=1",
        "MN2 NY GB VSS VSS sg13_lv_nmos m=1 w=0.50u l=0.13u ng=1",
        "MN3 Z GC VSS VSS sg13_lv_nmos m=1 w=0.50u l=0.13u ng=1",
    ],
    "stacks": [
        "MN1 A G N1 VSS sg13_lv_nmos m=1 w=0.50u l=0.13u ng=1",
        "MN2 N1 G VSS VSS sg13_lv_nmos m=1 w=0.50u l=0.13u ng=1",
        "MN3 A G N2 VSS sg13_lv_nmos m=1 w=0.50u l=0.13u ng=1",
        "MN4 N2 G VSS VSS sg13_lv_nmos m=1 w=0.50u l=0.13u ng=1",
    ],
}
PINS = {"gap": "A B G VSS", "gap_extra": "A B C G VSS", "series": "Y Z GA GB GC VSS",
        "stacks": "A G VSS"}


class Drawing:
    def __init__(self, name, mirror):
        self.layout = db.Layout()
        self.layout.dbu = 0.001
        self.cell = self.layout.create_cell(name)
        self.sign = -1 if mirror else 1

    def box(self, layer, x1, y1, x2, y2):
        x1, x2 = sorted((self.sign * x1, self.sign * x2))
        self.cell.shapes(self.layout.layer(*layer)).insert(db.DBox(x1, y1, x2, y2))

    def contact(self, x, y):
        """Cont with a Metal1 pad, centred at x, y."""
        half = CONTACT / 2
        self.box(CONT, x - half, y - half, x + half, y + half)
        self.box(METAL1, x - half - 0.07, y - half - 0.07, x + half + 0.07, y + half + 0.07)

    def pin(self, name, x, y):
        half = CONTACT / 2 + 0.07
        self.box(METAL1_PIN, x - half, y - half, x + half, y + half)
        self.cell.shapes(self.layout.layer(*METAL1_TEXT)).insert(
            db.DText(name, db.DTrans(self.sign * x, y)))

    def gate(self, x, pad_y, bottom=-0.18):
        """GatPoly of one channel from its left edge x, with a contacted pad at pad_y."""
        self.box(GATPOLY, x, bottom, x + LENGTH, pad_y)
        centre = x + LENGTH / 2
        self.box(GATPOLY, centre - 0.15, pad_y - 0.15, centre + 0.15, pad_y + 0.15)
        self.contact(centre, pad_y)

    def to_rail(self, x, y=WIDTH / 2):
        """Contacted diffusion at x, y strapped down to the VSS rail."""
        self.contact(x, y)
        self.box(METAL1, x - 0.15, RAIL_Y, x + 0.15, y)

    def rail(self, left, right):
        """VSS rail on Metal1 over a contacted substrate tap."""
        self.box(METAL1, left, RAIL_Y, right, RAIL_Y + 0.30)
        middle = (left + right) / 2
        self.box(ACTIV, middle - 0.30, RAIL_Y, middle + 0.30, RAIL_Y + 0.30)
        self.box(PSD, middle - 0.40, RAIL_Y - 0.10, middle + 0.40, RAIL_Y + 0.40)
        self.contact(middle, RAIL_Y + 0.15)


# CASES
def gap(drawing, arguments, labels):
    """Two NMOS, source-gate-drain and drain-gate-source, drains spacing apart
    across and the second rise higher."""
    left = 1.0 + arguments.spacing
    rise = arguments.rise
    middle = WIDTH / 2

    # first: source 0..0.40, gate, drain to 1.00
    drawing.box(ACTIV, 0.0, 0.0, 1.0, WIDTH)
    drawing.gate(0.40, 0.90 + rise)
    drawing.to_rail(0.20)
    drawing.contact(0.80, middle)

    # second, mirrored
    drawing.box(ACTIV, left, rise, left + 1.0, rise + WIDTH)
    drawing.box(GATPOLY, left + 0.47, rise - 0.18, left + 0.60, rise + 1.05)
    drawing.to_rail(left + 0.80, rise + middle)
    drawing.contact(left + 0.20, rise + middle)

    # gate strap on poly, clear of both Activ
    drawing.box(GATPOLY, 0.40, rise + 0.75, left + 0.60, rise + 1.05)
    drawing.rail(0.0, left + 1.0)

    labels(drawing, {"A": (0.80, middle), "B": (left + 0.20, rise + middle),
                     "G": (0.465, 0.90 + rise), "VSS": (0.20, RAIL_Y + 0.15)})


def series(drawing, arguments, labels):
    """One strip: Y, gate GA, uncontacted NY, gate GB, VSS, gate GC, Z."""
    drawing.box(ACTIV, 0.0, 0.0, 2.29, WIDTH)
    drawing.contact(0.25, WIDTH / 2)
    drawing.gate(0.50, 0.90)
    drawing.gate(1.03, 1.40)
    drawing.to_rail(1.41)
    drawing.gate(1.66, 0.90)
    drawing.contact(2.04, WIDTH / 2)
    drawing.rail(0.0, 2.29)

    labels(drawing, {"Y": (0.25, WIDTH / 2), "Z": (2.04, WIDTH / 2),
                     "GA": (0.565, 0.90), "GB": (1.095, 1.40), "GC": (1.725, 0.90),
                     "VSS": (1.41, RAIL_Y + 0.15)})


def stacks(drawing, arguments, labels):
    """Two equal stacks from A to VSS on one strip, so N1 and N2 are alike."""
    drawing.box(ACTIV, 0.0, 0.0, 2.82, WIDTH)
    for left in (0.50, 1.03, 1.66, 2.19):
        drawing.box(GATPOLY, left, -0.18, left + LENGTH, 1.05)
    drawing.box(GATPOLY, 0.50, 0.75, 2.32, 1.05)
    drawing.contact(1.41, 0.90)
    drawing.to_rail(1.41)
    drawing.rail(0.0, 2.82)

    # A at both ends, joined over the gate strap
    drawing.contact(0.25, WIDTH / 2)
    drawing.contact(2.57, WIDTH / 2)
    drawing.box(METAL1, 0.10, 0.10, 0.40, 1.60)
    drawing.box(METAL1, 2.42, 0.10, 2.72, 1.60)
    drawing.box(METAL1, 0.10, 1.30, 2.72, 1.60)

    labels(drawing, {"A": (0.25, 1.45), "G": (1.41, 0.90), "VSS": (1.41, RAIL_Y + 0.15)})


CASES = {"gap": gap, "series": series, "stacks": stacks}


def write_cdl(folder):
    for name, lines in CDL.items():
        path = os.path.join(folder, f"{name}.cdl")
        with open(path, "w") as stream:
            stream.write(f"* {name}, written by tests/cases/spacing/make_gds.py\n\n")
            stream.write(f".SUBCKT {name} {PINS[name]}\n")
            stream.write("\n".join(lines) + "\n.ENDS\n")


def main():
    parser = argparse.ArgumentParser(
        description="Hand-placed NMOS layouts for tests/spacing.test, or their CDL files.")
    parser.add_argument("case", nargs="?", choices=sorted(CASES))
    parser.add_argument("target", nargs="?")
    parser.add_argument("--cell", help="cell name, the case name unless given")
    parser.add_argument("--spacing", type=float, default=1.0,
                        help="drain to drain across, gap case, in um")
    parser.add_argument("--rise", type=float, default=0.0,
                        help="second transistor above the first, gap case, in um")
    parser.add_argument("--mirror", action="store_true", help="mirror the cell about x = 0")
    parser.add_argument("--drop", action="append", default=[], help="leave this label out")
    parser.add_argument("--rename", action="append", default=[], help="OLD=NEW, relabel a pin")
    parser.add_argument("--cdl", metavar="FOLDER", help="write the CDL files into FOLDER")
    arguments = parser.parse_args()

    if arguments.cdl:
        write_cdl(arguments.cdl)
        return
    if not arguments.case or not arguments.target:
        parser.error("a case and a target are needed")

    renames = dict(text.split("=", 1) for text in arguments.rename)

    def labels(drawing, places):
        for name, (x, y) in places.items():
            if name not in arguments.drop:
                drawing.pin(renames.get(name, name), x, y)

    drawing = Drawing(arguments.cell or arguments.case, arguments.mirror)
    CASES[arguments.case](drawing, arguments, labels)
    drawing.layout.write(arguments.target)


if __name__ == "__main__":
    main()
