"""Test shapes of the LU.b and wide-metal spacing rules.

Each case is a cell of its own, and the top cell rule_cases places them 200 um apart so that the
kit deck can check them all in one run. tests/test_rules.py writes the GDS into a temporary
folder at the start of each session. Layer numbers are the kit's own (sg13g2.lyp), written out
here rather than taken from wangaincell.pdk.
"""

import sys
from pathlib import Path

import klayout.db as db

LAYERS = {
    "Activ": (1, 0),
    "pSD": (14, 0),
    "NWell": (31, 0),
    "Metal1": (8, 0),
    "Metal2": (10, 0),
    "Metal3": (30, 0),
    "Metal4": (50, 0),
    "Metal5": (67, 0),
    "TopMetal2": (134, 0),
    "IND": (27, 0),
    "nSD.block": (7, 21),
    "PWell.block": (46, 21),
}

PITCH_UM = 200.0
COLUMNS = 8


class Cases:
    def __init__(self):
        self.layout = db.Layout()
        self.layout.dbu = 0.001
        self.top = self.layout.create_cell("rule_cases")
        self.count = 0

    def cell(self, name):
        cell = self.layout.create_cell(name)
        x = (self.count % COLUMNS) * PITCH_UM
        y = (self.count // COLUMNS) * PITCH_UM
        self.top.insert(db.DCellInstArray(cell.cell_index(), db.DTrans(x, y)))
        self.count += 1
        return cell

    def box(self, cell, layer, left, bottom, right, top):
        index = self.layout.layer(*LAYERS[layer])
        cell.shapes(index).insert(db.DBox(left, bottom, right, top))

    def placed(self, cell, name, trans, layer, left, bottom, right, top):
        """Box drawn in a child cell that the transformation places where the box is given."""
        child = self.layout.create_cell(name)
        box = trans.inverted() * db.DBox(left, bottom, right, top)
        self.box(child, layer, box.left, box.bottom, box.right, box.top)
        cell.insert(db.DCellInstArray(child.cell_index(), trans))

    def tie(self, cell, left, bottom, right, top):
        self.box(cell, "Activ", left, bottom, right, top)
        self.box(cell, "pSD", left - 0.03, bottom - 0.03, right + 0.03, top + 0.03)

    def latchup(self, name, nplus, tie=(-1.0, -15.0, 0.0, 15.0)):
        """Substrate tie and N+ Activ boxes, in um."""
        cell = self.cell(name)
        self.tie(cell, *tie)
        for box in nplus:
            self.box(cell, "Activ", *box)
        return cell

    def pair(self, cell, metal, wide, length, narrow, run, space, x=0.0):
        """A line of width wide and a line of width narrow beside it over a run, in um."""
        self.box(cell, metal, x, 0.0, x + wide, length)
        self.box(cell, metal, x + wide + space, 0.0, x + wide + space + narrow, run)

    def spacing(self, prefix, metal, space, wider, run, narrow, length):
        """Cases just inside and just past the space, and just under the width and the run."""
        step = 0.005
        for suffix, wide, parallel, gap in (("inside", wider + step, run + step, space),
                                            ("past", wider + step, run + step, space - step),
                                            ("narrow", wider, run + step, space - step),
                                            ("short", wider + step, run, space - step)):
            self.pair(self.cell(f"{prefix}_{suffix}"), metal, wide, length, narrow, parallel, gap)


def build():
    cases = Cases()

    # LU.b along x, farthest point of N+ at 20.000 um and one grid step past
    cases.latchup("lub_inside", [(19.7, -0.15, 20.0, 0.15)])
    cases.latchup("lub_past", [(19.705, -0.15, 20.005, 0.15)])

    # LU.b with the nearest point of N+ at 20.000 um and one step past
    cases.latchup("lub_touching", [(20.0, -0.15, 20.3, 0.15)])
    cases.latchup("lub_beyond", [(20.005, -0.15, 20.305, 0.15)])

    # LU.b off the axes, far corner of N+ at (12, 16) um from the tie corner and 5 nm further
    corner = (-1.0, -1.0, 0.0, 0.0)
    cases.latchup("lub_corner_inside", [(11.7, 15.7, 12.0, 16.0)], corner)
    cases.latchup("lub_corner_past", [(11.705, 15.7, 12.005, 16.0)], corner)

    # LU.b with all of the N+ 21 um from the tie corner, at 22.5 degrees where an octagon reaches
    # farthest past a circle
    cases.latchup("lub_off_axis", [(19.4, 8.04, 19.7, 8.34)], corner)

    # LU.b in a tie ring, where the farthest point is the centre of the N+, 20.000 um and
    # 20.005 um from the ring, and the centre of a large N+ 20.1 um from it
    for name, inner, half in (("lub_ring_inside", 20.0, 0.15), ("lub_ring_past", 20.005, 0.15),
                              ("lub_ring_centre", 20.1, 19.0)):
        cell = cases.cell(name)
        outer = inner + 1.0
        for box in ((-outer, -outer, outer, -inner), (-outer, inner, outer, outer),
                    (-outer, -inner, -inner, inner), (inner, -inner, outer, inner)):
            cases.tie(cell, *box)
        cases.box(cell, "Activ", -half, -half, half, half)

    # LU.b with two N+ areas past the limit, the worse one first and then last
    low = (20.1, -5.0, 20.4, -4.7)
    high = (20.3, 4.7, 20.6, 5.0)
    cases.latchup("lub_order_high_top", [low, high])
    cases.latchup("lub_order_high_bottom", [(x, -y2, x2, -y) for x, y, x2, y2 in (low, high)])

    # N+ in an n-well is a well tie, not an N+ area of LU.b
    cell = cases.latchup("lub_nwell", [(30.0, -0.15, 30.3, 0.15)])
    cases.box(cell, "NWell", 29.0, -1.0, 31.3, 1.0)

    # Activ under nSD.block is no N+, and PWell.block takes the N+ out of PWell
    for block in ("nSD.block", "PWell.block"):
        cell = cases.latchup(f"lub_{block.replace('.', '_').lower()}", [(30.0, -0.15, 30.3, 0.15)])
        cases.box(cell, block, 29.0, -1.0, 31.3, 1.0)

    # P+ Activ in an n-well is no substrate tie
    cell = cases.cell("lub_tie_in_nwell")
    cases.tie(cell, 0.0, 0.0, 1.0, 1.0)
    cases.box(cell, "NWell", -0.5, -0.5, 1.5, 1.5)
    cases.box(cell, "Activ", 5.0, 0.0, 5.3, 0.3)

    # M1.e and Mn.e on every metal
    cases.spacing("m1e", "Metal1", 0.22, 0.3, 1.0, 0.16, 2.0)
    for n in range(2, 6):
        cases.spacing(f"m{n}e", f"Metal{n}", 0.24, 0.39, 1.0, 0.2, 2.0)

    # M1.e and M5.e with both lines wide, just inside and one step past
    for prefix, metal, space, wide in (("m1e", "Metal1", 0.22, 0.305),
                                       ("m5e", "Metal5", 0.24, 0.395)):
        for suffix, gap in (("inside", space), ("past", space - 0.005)):
            cases.pair(cases.cell(f"{prefix}_wide_{suffix}"), metal, wide, 2.0, wide, 1.005, gap)

    # M1.e with a pair of wide lines and a wide and a narrow line under the limit, the worse
    # pair wide against wide and then wide against narrow
    for name, spaces in (("m1e_order_worse_wide", (0.21, 0.215)),
                         ("m1e_order_worse_narrow", (0.215, 0.21))):
        cell = cases.cell(name)
        for x, narrow, space in zip((0.0, 10.0), (0.305, 0.16), spaces):
            cases.pair(cell, "Metal1", 0.305, 2.0, narrow, 1.005, space, x)

    # M1.f between two wide lines 0.52 um apart, with a narrow line between them over the whole
    # run, which shields the wide pair, and with a short one, which does not
    for name, length in (("m1f_shielded", 10.005), ("m1f_wide_stub", 0.9)):
        cell = cases.cell(name)
        cases.pair(cell, "Metal1", 10.005, 12.0, 0.16, length, 0.18)
        cases.box(cell, "Metal1", 10.525, 0.0, 20.53, 10.005)

    # M1.e between a wide line and one that is wide for half its length and narrow along the
    # same edge after that
    cell = cases.cell("m1e_wide_step")
    cases.box(cell, "Metal1", 0.0, 0.0, 0.305, 1.5)
    cases.box(cell, "Metal1", 0.145, 1.5, 0.305, 3.0)
    cases.box(cell, "Metal1", 0.52, 0.0, 0.825, 3.0)

    # M1.e between wide lines, one with a bump too short to be wide that narrows the gap, and
    # the two arms of a wide U
    cell = cases.cell("m1e_wide_bump")
    cases.pair(cell, "Metal1", 0.305, 2.0, 0.305, 2.0, 0.215)
    cases.box(cell, "Metal1", 0.305, 0.9, 0.335, 1.1)
    cell = cases.cell("m1e_wide_notch")
    cases.pair(cell, "Metal1", 0.305, 2.0, 0.305, 2.0, 0.215)
    cases.box(cell, "Metal1", 0.0, 2.0, 0.825, 2.4)

    # M1.f and M2.f
    cases.spacing("m1f", "Metal1", 0.6, 10.0, 10.0, 0.3, 12.0)
    cases.spacing("m2f", "Metal2", 0.6, 10.0, 10.0, 0.3, 12.0)

    # TM2.bR, and a wide line under IND that the rule exempts
    cases.spacing("tm2br", "TopMetal2", 5.0, 5.0, 50.0, 2.0, 60.0)
    cell = cases.cell("tm2br_ind")
    cases.pair(cell, "TopMetal2", 5.005, 60.0, 2.0, 50.005, 4.995)
    cases.box(cell, "IND", -1.0, -1.0, 6.0, 61.0)

    # LU.b and M5.e as lub_beyond and m5e_past, with the N+ and the wide line in a child cell
    # that is rotated and mirrored into place, and the tie and the narrow line in the case cell
    cell = cases.cell("lub_beyond_placed")
    cases.tie(cell, -1.0, -15.0, 0.0, 15.0)
    cases.placed(cell, "lub_beyond_placed_nplus", db.DTrans(1, True, db.DVector(-13.0, 41.0)),
                 "Activ", 20.005, -0.15, 20.305, 0.15)
    cell = cases.cell("m5e_past_placed")
    cases.placed(cell, "m5e_past_placed_wide", db.DTrans(3, False, db.DVector(7.5, -2.0)),
                 "Metal5", 0.0, 0.0, 0.395, 2.0)
    cases.box(cell, "Metal5", 0.63, 0.0, 0.83, 1.005)

    # M2.e with two pairs under the limit, the worse one first and then last
    for name, spaces in (("m2e_order_worse_left", (0.23, 0.235)),
                         ("m2e_order_worse_right", (0.235, 0.23))):
        cell = cases.cell(name)
        for x, space in zip((0.0, 10.0), spaces):
            cases.pair(cell, "Metal2", 0.395, 2.0, 0.2, 1.005, space, x)
    return cases.layout


def main(argv):
    if len(argv) != 2:
        print("usage: make_cases.py OUT.gds", file=sys.stderr)
        return 2
    out = Path(argv[1])
    layout = build()
    options = db.SaveLayoutOptions()
    options.format = "GDS2"
    options.gds2_write_timestamps = False
    options.gds2_libname = "GENERATED_BY_MAKE_CASES"
    layout.write(str(out), options)
    print(f"wrote {layout.top_cell().child_cells()} cases to {out}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
