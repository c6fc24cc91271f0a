# ---------------------------------------------------------------------------
# rule_layouts.py: test layouts with known LU.b and space figures
# ---------------------------------------------------------------------------
# Usage: $PYTHON_EXE tests/cases/rule_layouts.py FOLDER

import os
import sys

import klayout.db as db

# ---------------------------------------------------------------------------
# Kit layers (layer, datatype)
# ---------------------------------------------------------------------------
ACTIV       = (1, 0)
NSD         = (7, 0)
PSD         = (14, 0)
INDUCTOR    = (27, 0)
NWELL       = (31, 0)
THICK_OXIDE = (44, 0)
PWELL_BLOCK = (46, 21)
METAL1      = (8, 0)
METAL1_TEXT = (8, 25)
METAL2      = (10, 0)
METAL3      = (30, 0)
METAL4      = (50, 0)
METAL5      = (67, 0)
TOPMETAL1   = (126, 0)
TOPMETAL2   = (134, 0)


class Case:
    def __init__(self, folder, name):
        self.path = os.path.join(folder, name + ".gds")
        self.layout = db.Layout()
        self.layout.dbu = 0.001
        self.top = self.layout.create_cell("TOP")

    def cell(self, name):
        return self.layout.create_cell(name)

    def box(self, layer, left, bottom, right, top, cell=None):
        index = self.layout.layer(*layer)
        (cell or self.top).shapes(index).insert(db.DBox(left, bottom, right, top))

    def place(self, cell, x, y, rotation=0):
        transform = db.DCplxTrans(1.0, rotation, False, x, y)
        self.top.insert(db.DCellInstArray(cell.cell_index(), transform))

    def write(self):
        self.layout.write(self.path)


# ---------------------------------------------------------------------------
# LU.b
# ---------------------------------------------------------------------------
def tie(case, left, bottom, right, top, cell=None):
    case.box(ACTIV, left, bottom, right, top, cell)
    case.box(PSD, left - 0.1, bottom - 0.1, right + 0.1, top + 0.1, cell)


def nplus(case, left, bottom, right, top, cell=None):
    case.box(ACTIV, left, bottom, right, top, cell)
    case.box(NSD, left - 0.1, bottom - 0.1, right + 0.1, top + 0.1, cell)


def lu_straight(folder, name, reach):
    case = Case(folder, name)
    tie(case, 0, 0, 2, 2)
    nplus(case, 5, 0, 2 + reach, 2)
    case.write()


def lu_diagonal(folder, name, reach):
    # 3-4-5 triangle from the tie's corner (2, 2) to the far corner of the N+ area
    case = Case(folder, name)
    tie(case, 0, 0, 2, 2)
    nplus(case, 6, 6, 2 + 0.6 * reach, 2 + 0.8 * reach)
    case.write()


def lu_between_ties(folder, name, reach):
    # farthest point in the middle of the strip, away from every vertex
    case = Case(folder, name)
    gap = 2 * reach
    tie(case, 0, 0, 2, 2)
    tie(case, 2 + gap, 0, 4 + gap, 2)
    nplus(case, 3, 0, 1 + gap, 2)
    case.write()


def lu_pick(folder, name, far_first):
    # N+ areas reaching 14, 21 and 23 um, on opposite sides of the tie in the two orders
    case = Case(folder, name)
    tie(case, 0, 0, 2, 10)
    if far_first:
        areas = [(-23, 0, -5, 2), (-21, 4, -5, 6), (-14, 8, -5, 10)]
    else:
        areas = [(7, 0, 16, 2), (7, 4, 23, 6), (7, 8, 25, 10)]
    for area in areas:
        nplus(case, *area)
    case.write()


def lu_pick_interior(folder, name, strips_first):
    # a corner at 20.5 um, and strips whose ends are near ties but whose middles are at 21.0
    # and 20.2 um
    case = Case(folder, name)
    tie(case, 0, 0, 2, 2)
    tie(case, 0, 10, 2, 12)
    tie(case, 44, 10, 46, 12)
    tie(case, 0, 20, 2, 22)
    tie(case, 42.4, 20, 44.4, 22)
    areas = [(5, 0, 22.5, 2), (3.5, 10, 42.5, 12), (3, 20, 41.4, 22)]
    if strips_first:
        areas.reverse()
    for area in areas:
        nplus(case, *area)
    case.write()


def lu_hierarchy(folder):
    case = Case(folder, "lu_hierarchy")
    tie_cell = case.cell("TIE")
    tie(case, 0, 0, 2, 2, tie_cell)
    area_cell = case.cell("NPLUS")
    nplus(case, 0, 0.9, 2, 18, area_cell)
    case.place(tie_cell, 10, 10)
    case.place(area_cell, 33, 10, rotation=90)
    case.write()


def lu_thick_oxide(folder):
    case = Case(folder, "lu_thick_oxide")
    tie(case, 0, 0, 2, 2)
    nplus(case, 5, 0, 22.1, 2)
    case.box(THICK_OXIDE, -1, -1, 23, 3)
    case.write()


def lu_partial_nwell(folder):
    case = Case(folder, "lu_partial_nwell")
    tie(case, 0, 0, 2, 2)
    nplus(case, 5, 0, 40, 2)
    case.box(NWELL, 21.9, -3, 45, 5)
    case.write()


def lu_butted(folder):
    case = Case(folder, "lu_butted")
    case.box(ACTIV, 0, 0, 22.1, 2)
    case.box(PSD, -0.1, -0.1, 2, 2.1)
    case.write()


def lu_covered(folder, name, cover):
    case = Case(folder, name)
    tie(case, 0, 0, 2, 2)
    nplus(case, 5, 0, 40, 2)
    case.box(cover, 4, -3, 45, 5)
    case.write()


def lu_no_tie(folder):
    case = Case(folder, "lu_no_tie")
    tie(case, 0, 0, 2, 2)
    case.box(NWELL, -3, -3, 5, 5)
    nplus(case, 8, 0, 10, 2)
    case.write()


# ---------------------------------------------------------------------------
# Space beside wide lines
# ---------------------------------------------------------------------------
def pair(case, layer, width, space, run, y=0.0, length=None, neighbour=0.2):
    length = length if length is not None else run + 4
    case.box(layer, 0, y, length, y + width)
    case.box(layer, 0, y + width + space, run, y + width + space + neighbour)


def wide_pair(folder, name, layer, width, space, run, length=None, neighbour=0.2):
    case = Case(folder, name)
    pair(case, layer, width, space, run, length=length, neighbour=neighbour)
    case.write()


def mn_all_layers(folder):
    case = Case(folder, "mn_all_layers")
    for row, layer in enumerate((METAL2, METAL3, METAL4, METAL5)):
        pair(case, layer, 0.5, 0.239, 5, y=3.0 * row)

    # datatypes and layers outside the rule, closer still
    pair(case, (10, 1), 0.5, 0.1, 5, y=20)
    pair(case, TOPMETAL1, 2.0, 0.1, 5, y=30)
    pair(case, METAL1_TEXT, 0.5, 0.1, 5, y=40)
    case.write()


def two_wide(folder):
    case = Case(folder, "m2_two_wide")
    case.box(METAL2, 0, 0, 6, 1)
    case.box(METAL2, 0, 1.239, 6, 2.239)
    case.write()


def jog(folder):
    # one neighbour, 0.22 um away over 2 um, then 0.23 um over 2 um
    case = Case(folder, "m2_jog")
    case.box(METAL2, 0, 0, 6, 1)
    case.box(METAL2, 0, 1.22, 2, 1.5)
    case.box(METAL2, 2, 1.23, 4, 1.5)
    case.write()


def notch(folder):
    # a narrow arm of the wide line itself, 0.23 um above it over 3.8 um
    case = Case(folder, "m2_notch")
    case.box(METAL2, 0, 0, 6, 1)
    case.box(METAL2, 0, 1, 0.2, 1.43)
    case.box(METAL2, 0, 1.23, 4, 1.43)
    case.write()


def space_pick(folder, name, near_first):
    # neighbours at 0.23 and 0.30 um, the nearer one above and drawn first, or below and last
    case = Case(folder, name)
    case.box(METAL2, 0, 0, 6, 1)
    if near_first:
        lines = [(0, 1.23, 5, 1.43), (0, -0.5, 5, -0.3)]
    else:
        lines = [(0, 1.30, 5, 1.50), (0, -0.43, 5, -0.23)]
    for line in lines:
        case.box(METAL2, *line)
    case.write()


def margin_pick(folder, name, metal1_first):
    # smallest space (0.30 on Metal3, margin 0.06) is not the least margin (M1.f, -0.10)
    case = Case(folder, name)
    drawings = [lambda: pair(case, METAL1, 10.5, 0.5, 10.5, length=12, neighbour=0.5),
                lambda: pair(case, METAL3, 0.5, 0.30, 5, y=20)]
    if not metal1_first:
        drawings.reverse()
    for drawing in drawings:
        drawing()
    case.write()


def tm2_inductor(folder):
    case = Case(folder, "tm2_inductor")
    pair(case, TOPMETAL2, 5.5, 4.99, 50.5, neighbour=3.0)
    case.box(INDUCTOR, -5, -5, 60, 20)
    case.write()


# ---------------------------------------------------------------------------
# Inputs that must fail
# ---------------------------------------------------------------------------
def broken_inputs(folder):
    with open(os.path.join(folder, "garbled.gds"), "w") as stream:
        stream.write("HEADER 600\nthis file is text, not a GDSII stream\n")

    case = Case(folder, "truncated")
    pair(case, METAL2, 0.5, 0.239, 5)
    case.write()
    with open(case.path, "rb") as stream:
        data = stream.read()
    with open(case.path, "wb") as stream:
        stream.write(data[:len(data) // 2])

    Case(folder, "empty").write()

    case = Case(folder, "two_tops")
    pair(case, METAL2, 0.5, 0.239, 5)
    other = case.cell("OTHER")
    case.box(METAL2, 0, 0, 1, 1, other)
    case.write()


# ---------------------------------------------------------------------------
# Large layout, 200 x 200 um
# ---------------------------------------------------------------------------
# Tie strips run up every 25 um column, none at the right edge, so the worst LU.b distance
# is 12 um (far edge of the last column's N+ areas). Every wide Metal1 and Metal2 line has
# neighbours at 0.25 to 0.28 um, except one Metal2 neighbour at 0.23 um in the last tile.
def large(folder):
    case = Case(folder, "large")
    tile = case.cell("TILE")
    nplus_rows = 10
    narrow_lines = 20
    for row in range(nplus_rows):
        nplus(case, 4, 1 + 2.4 * row, 14, 2 + 2.4 * row, tile)
    for layer, below, above in ((METAL1, 0.26, 0.25), (METAL2, 0.28, 0.27)):
        case.box(layer, 3, 2, 23, 3, tile)
        case.box(layer, 3, 2 - below - 0.2, 23, 2 - below, tile)
        for line in range(narrow_lines):
            bottom = 3 + above + 0.4 * line
            case.box(layer, 3, bottom, 23, bottom + 0.2, tile)

    for column in range(8):
        tie(case, 25 * column, 0.1, 25 * column + 2, 199.9)
        for row in range(8):
            if (column, row) != (7, 7):
                case.place(tile, 25 * column, 25 * row)

    last = case.cell("LAST_TILE")
    for row in range(nplus_rows):
        nplus(case, 4, 1 + 2.4 * row, 14, 2 + 2.4 * row, last)
    case.box(METAL2, 3, 2, 23, 3, last)
    case.box(METAL2, 3, 3.23, 23, 3.43, last)
    case.place(last, 175, 175)
    case.write()


# ---------------------------------------------------------------------------
# Cases
# ---------------------------------------------------------------------------
def main(arguments):
    if len(arguments) != 1:
        print("usage: rule_layouts.py FOLDER", file=sys.stderr)
        return 2
    folder = arguments[0]
    os.makedirs(folder, exist_ok=True)

    lu_straight(folder, "lu_inside", 19.9)
    lu_straight(folder, "lu_outside", 20.1)
    lu_straight(folder, "lu_at_limit", 20.0)
    lu_diagonal(folder, "lu_diagonal_inside", 19.9)
    lu_diagonal(folder, "lu_diagonal_outside", 20.1)
    lu_between_ties(folder, "lu_between_inside", 19.9)
    lu_between_ties(folder, "lu_between_outside", 20.1)
    lu_pick(folder, "lu_pick_near_first", far_first=False)
    lu_pick(folder, "lu_pick_far_first", far_first=True)
    lu_pick_interior(folder, "lu_pick_corner_first", strips_first=False)
    lu_pick_interior(folder, "lu_pick_strips_first", strips_first=True)
    lu_hierarchy(folder)
    lu_thick_oxide(folder)
    lu_partial_nwell(folder)
    lu_butted(folder)
    lu_covered(folder, "lu_in_nwell", NWELL)
    lu_covered(folder, "lu_in_pwell_block", PWELL_BLOCK)
    lu_no_tie(folder)

    wide_pair(folder, "m1_space_under", METAL1, 0.5, 0.219, 5)
    wide_pair(folder, "m1_space_over", METAL1, 0.5, 0.221, 5)
    wide_pair(folder, "m1_run_under", METAL1, 0.5, 0.20, 0.999)
    wide_pair(folder, "m1_run_over", METAL1, 0.5, 0.20, 1.001)
    wide_pair(folder, "m1_run_at_limit", METAL1, 0.5, 0.20, 1.0)
    wide_pair(folder, "m1_width_under", METAL1, 0.299, 0.20, 5)
    wide_pair(folder, "m1_width_over", METAL1, 0.301, 0.20, 5)
    wide_pair(folder, "m1_width_at_limit", METAL1, 0.30, 0.20, 5)
    wide_pair(folder, "m1_space_at_limit", METAL1, 0.5, 0.22, 5)
    wide_pair(folder, "m3_space_under", METAL3, 0.5, 0.239, 5)
    wide_pair(folder, "m3_space_over", METAL3, 0.5, 0.241, 5)
    wide_pair(folder, "m4_run_under", METAL4, 0.5, 0.22, 0.999)
    wide_pair(folder, "m4_run_over", METAL4, 0.5, 0.22, 1.001)
    wide_pair(folder, "m2_width_under", METAL2, 0.389, 0.22, 5)
    wide_pair(folder, "m2_width_over", METAL2, 0.391, 0.22, 5)
    mn_all_layers(folder)
    two_wide(folder)
    jog(folder)
    notch(folder)

    wide_pair(folder, "m1_ten_space_under", METAL1, 10.5, 0.59, 10.5, length=12, neighbour=0.5)
    wide_pair(folder, "m1_ten_space_over", METAL1, 10.5, 0.61, 10.5, length=12, neighbour=0.5)
    wide_pair(folder, "m1_ten_run_under", METAL1, 10.5, 0.59, 9.999, length=12, neighbour=0.5)
    wide_pair(folder, "m1_ten_width_under", METAL1, 9.999, 0.59, 10.5, length=12, neighbour=0.5)
    wide_pair(folder, "m2_ten_space_under", METAL2, 10.5, 0.59, 10.5, length=12, neighbour=0.5)
    wide_pair(folder, "m5_ten_space_over", METAL5, 10.5, 0.61, 10.5, length=12, neighbour=0.5)

    wide_pair(folder, "tm2_space_under", TOPMETAL2, 5.5, 4.99, 50.5, neighbour=3.0)
    wide_pair(folder, "tm2_space_over", TOPMETAL2, 5.5, 5.01, 50.5, neighbour=3.0)
    wide_pair(folder, "tm2_run_under", TOPMETAL2, 5.5, 4.99, 49.999, neighbour=3.0)
    wide_pair(folder, "tm2_width_under", TOPMETAL2, 4.999, 4.99, 50.5, neighbour=3.0)
    tm2_inductor(folder)

    space_pick(folder, "space_pick_near_first", near_first=True)
    space_pick(folder, "space_pick_far_first", near_first=False)
    margin_pick(folder, "margin_pick_metal1_first", metal1_first=True)
    margin_pick(folder, "margin_pick_metal3_first", metal1_first=False)

    broken_inputs(folder)
    large(folder)
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
