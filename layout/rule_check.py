# ---------------------------------------------------------------------------
# rule_check.py: measure of LU.b and the wide-line spaces
# ---------------------------------------------------------------------------
# Usage: $PYTHON_EXE layout/rule_check.py GDS [TOPCELL]

import math
import os
import sys

import klayout.db as db

# The arrays need no BLAS, and OpenBLAS would start a spinning thread per core at import.
os.environ.setdefault("OPENBLAS_NUM_THREADS", "1")
import numpy

# ---------------------------------------------------------------------------
# Kit layers (layer, datatype), as in the kit's DRC deck and layer map
# ---------------------------------------------------------------------------
ACTIV       = (1, 0)
NSD_BLOCK   = (7, 21)
PSD         = (14, 0)
INDUCTOR    = (27, 0)
NWELL       = (31, 0)
PWELL_BLOCK = (46, 21)
DIGISUB     = (60, 0)

METAL1    = ("Metal1", (8, 0))
METALS    = [("Metal2", (10, 0)), ("Metal3", (30, 0)), ("Metal4", (50, 0)),
             ("Metal5", (67, 0))]
TOPMETAL2 = ("TopMetal2", (134, 0))

# ---------------------------------------------------------------------------
# Rules, um
# ---------------------------------------------------------------------------
LU_B_LIMIT = 20.0

# name, layers, wider than, run above, space, inductor area left out
WIDE_RULES = [
    ("m1_e",   [METAL1],     0.30,  1.0, 0.22, False),
    ("m1_f",   [METAL1],    10.00, 10.0, 0.60, False),
    ("mn_e",   METALS,       0.39,  1.0, 0.24, False),
    ("mn_f",   METALS,      10.00, 10.0, 0.60, False),
    ("tm2_br", [TOPMETAL2],  5.00, 50.0, 5.00, True),
]

# Spaces up to twice a rule's limit are measured, so the worst space and margin can be
# printed for a clean layout too. A wider space is not reported.
SEARCH_FACTOR = 2.0

# Bound on the error of the LU.b worst distance, and on the cells searched at a time
TOLERANCE = 0.0001
MAX_CELLS = 2000000

LISTED = 20
GDS_MAGIC = b"\x00\x06\x00\x02"


class CheckError(Exception):
    pass


# ---------------------------------------------------------------------------
# Reading
# ---------------------------------------------------------------------------
def read_layout(path, top_name):
    if not os.path.isfile(path):
        raise CheckError(f"{path}: no such file")
    with open(path, "rb") as stream:
        if stream.read(4) != GDS_MAGIC:
            raise CheckError(f"{path}: not a GDSII stream")

    layout = db.Layout()
    try:
        layout.read(path)
    except RuntimeError as error:
        raise CheckError(f"{path}: unreadable GDS ({error})")

    if top_name is not None:
        top = layout.cell(top_name)
        if top is None:
            raise CheckError(f"{path}: no cell named {top_name}")
    else:
        tops = list(layout.top_cells())
        if not tops:
            raise CheckError(f"{path}: empty layout, no cell")
        if len(tops) > 1:
            names = ", ".join(cell.name for cell in tops)
            raise CheckError(f"{path}: several top cells ({names}), name one")
        top = tops[0]

    if top.bbox().empty():
        raise CheckError(f"{path}: empty layout, cell {top.name} holds no shape")
    return layout, top


def flat_region(layout, top, spec):
    index = layout.find_layer(*spec)
    if index is None:
        return db.Region()
    return db.Region(top.begin_shapes_rec(index))


# ---------------------------------------------------------------------------
# Geometry on arrays, um
# ---------------------------------------------------------------------------
def edge_array(polygons, dbu):
    rows = []
    for polygon in polygons:
        for edge in polygon.each_edge():
            rows.append((edge.p1.x, edge.p1.y, edge.p2.x, edge.p2.y))
    return numpy.array(rows, dtype=float).reshape(-1, 4) * dbu


def nearest_on_edges(points, edges):
    chunk = max(1, 1000000 // max(1, len(edges)))
    distance = numpy.empty(len(points))
    nearest = numpy.empty((len(points), 2))
    ax, ay, bx, by = edges.T
    dx = bx - ax
    dy = by - ay
    length2 = dx * dx + dy * dy
    for start in range(0, len(points), chunk):
        px = points[start:start + chunk, 0:1]
        py = points[start:start + chunk, 1:2]
        t = numpy.clip(((px - ax) * dx + (py - ay) * dy) / length2, 0.0, 1.0)
        cx = ax + t * dx
        cy = ay + t * dy
        d2 = (px - cx) ** 2 + (py - cy) ** 2
        best = numpy.argmin(d2, axis=1)
        rows = numpy.arange(len(best))
        distance[start:start + chunk] = numpy.sqrt(d2[rows, best])
        nearest[start:start + chunk, 0] = cx[rows, best]
        nearest[start:start + chunk, 1] = cy[rows, best]
    return distance, nearest


def inside_polygon(points, edges):
    ax, ay, bx, by = edges.T
    px = points[:, 0:1]
    py = points[:, 1:2]
    spans = (ay > py) != (by > py)
    with numpy.errstate(divide="ignore", invalid="ignore"):
        crossing_x = ax + (py - ay) * (bx - ax) / (by - ay)
    crossings = spans & (px < crossing_x)
    return crossings.sum(axis=1) % 2 == 1


def edges_near_box(edges, box, reach):
    left, bottom, right, top = box
    keep = ((numpy.maximum(edges[:, 0], edges[:, 2]) >= left - reach)
            & (numpy.minimum(edges[:, 0], edges[:, 2]) <= right + reach)
            & (numpy.maximum(edges[:, 1], edges[:, 3]) >= bottom - reach)
            & (numpy.minimum(edges[:, 1], edges[:, 3]) <= top + reach))
    return edges[keep]


# ---------------------------------------------------------------------------
# LU.b
# ---------------------------------------------------------------------------
# The kit deck flags an N+ area only when no part of it comes within 20 um of a tie. The
# rule's text bounds every part of the area, and that is what is measured here.
#
# The worst distance of an area is found by branch and bound on square cells. Any point of
# a cell lies within the cell's half diagonal of its centre, so a cell whose centre distance
# plus half diagonal cannot beat the best distance met so far is dropped, and the others are
# split in four. Every distance kept is one reached at a point of the area (a centre inside
# it or the nearest point of its outline), and the true worst is at most TOLERANCE above it.
def farthest_point(outline, vertices, ties, floor):
    distances, _ = nearest_on_edges(vertices, ties)
    best = distances.max()
    where = vertices[distances.argmax()]

    left, bottom = vertices.min(axis=0)
    right, top = vertices.max(axis=0)
    side = min(right - left, top - bottom)
    columns = max(1, math.ceil((right - left) / side))
    rows = max(1, math.ceil((top - bottom) / side))
    grid_x, grid_y = numpy.meshgrid(left + side * (numpy.arange(columns) + 0.5),
                                    bottom + side * (numpy.arange(rows) + 0.5))
    centres = numpy.column_stack((grid_x.ravel(), grid_y.ravel()))
    half = side / 2.0

    while len(centres):
        radius = half * math.sqrt(2.0)
        reach, _ = nearest_on_edges(centres, ties)
        inside = inside_polygon(centres, outline)
        to_outline, on_outline = nearest_on_edges(centres, outline)
        near = inside | (to_outline <= radius)

        if inside.any():
            index = numpy.argmax(numpy.where(inside, reach, -1.0))
            if reach[index] > best:
                best, where = reach[index], centres[index]
        border = near & ~inside
        if border.any():
            border_reach, _ = nearest_on_edges(on_outline[border], ties)
            index = border_reach.argmax()
            if border_reach[index] > best:
                best, where = border_reach[index], on_outline[border][index]

        if radius <= TOLERANCE / 2.0:
            break
        keep = near & (reach + radius > max(best, floor) + TOLERANCE)
        if 4 * keep.sum() > MAX_CELLS:
            raise CheckError(f"LU.b search near x {where[0]:.3f} y {where[1]:.3f} um "
                             f"exceeds {MAX_CELLS} cells")
        half /= 2.0
        offsets = numpy.array([[-half, -half], [half, -half], [-half, half], [half, half]])
        centres = (centres[keep][:, None, :] + offsets[None, :, :]).reshape(-1, 2)

    return best, where


def check_lu_b(layout, top, report):
    dbu = layout.dbu
    activ = flat_region(layout, top, ACTIV)
    psd = flat_region(layout, top, PSD)
    nsd_block = flat_region(layout, top, NSD_BLOCK)
    nwell = flat_region(layout, top, NWELL)
    pwell_block = flat_region(layout, top, PWELL_BLOCK)
    digisub = flat_region(layout, top, DIGISUB)

    # substrate and N+ areas as the kit deck derives them (ThickGateOx plays no part)
    digisub_gap = digisub - digisub.sized(-max(1, int(round(0.001 / dbu))))
    pwell = db.Region(top.bbox()) - pwell_block - nwell - digisub_gap
    nplus = ((activ - (psd + nsd_block)) & pwell).merged()
    ties = ((activ & psd) & pwell).merged()

    areas = list(nplus.each())
    if not areas:
        report.line("no N+ area outside a well")
        report.figure("lu_b_violations", 0, integer=True)
        return
    if ties.is_empty():
        report.line(f"no substrate tie, so no LU.b distance is defined for {len(areas)} N+ areas")
        report.figure("lu_b_violations", len(areas), integer=True)
        return

    tie_edges = edge_array(ties.each(), dbu)

    # farthest first, so that the global worst prunes the rest early
    candidates = []
    for area in areas:
        outline = edge_array([area], dbu)
        vertices = outline[:, 0:2]
        distances, _ = nearest_on_edges(vertices, tie_edges)
        candidates.append((distances.max(), distances.min(), area, outline, vertices))
    candidates.sort(key=lambda item: -item[0])

    worst = -1.0
    worst_where = None
    violations = []
    for _, closest, area, outline, vertices in candidates:
        left, bottom = vertices.min(axis=0)
        right, upper = vertices.max(axis=0)
        diagonal = math.hypot(right - left, upper - bottom)
        ties_near = edges_near_box(tie_edges, (left, bottom, right, upper), closest + diagonal)

        # An area is searched only above the lower of the limit and the worst so far,
        # because below both it can neither miss the rule nor set the worst.
        floor = min(worst, LU_B_LIMIT)
        distance, where = farthest_point(outline, vertices, ties_near, floor)
        if distance > worst:
            worst, worst_where = distance, where
        if distance > LU_B_LIMIT:
            violations.append((distance, area.bbox(), where))

    report.figure("lu_b_violations", len(violations), integer=True)
    report.figure("lu_b_worst_um", worst)
    report.line(f"LU.b worst at x {worst_where[0]:.3f} y {worst_where[1]:.3f} um")
    violations.sort(key=lambda item: -item[0])
    for distance, box, where in violations[:LISTED]:
        report.line(f"LU.b miss: N+ area {box.left * dbu:.3f} {box.bottom * dbu:.3f} to "
                    f"{box.right * dbu:.3f} {box.top * dbu:.3f} um reaches {distance:.4f} um "
                    f"at x {where[0]:.3f} y {where[1]:.3f}")
    if len(violations) > LISTED:
        report.line(f"LU.b: {len(violations) - LISTED} further misses not listed")


# ---------------------------------------------------------------------------
# Space beside wide lines
# ---------------------------------------------------------------------------
# The wide part of a layer is its opening by half the width limit, so only metal strictly
# wider than the limit survives. The run is the overlap of one facing edge pair, so a
# neighbour drawn as a staircase of short edges does not add up to a run. Misses are
# counted as merged marker areas, so a neighbour with a jog is one miss.
#
# The wide part is checked against itself and, apart, against the rest of the layer. One
# call of the whole layer against the wide part lets the coincident edges of a wide
# neighbour shield it, and then two wide lines facing each other are not found. Notches
# between a wide part and its own narrow arm count as spaces.
def check_wide_space(layout, top, report):
    dbu = layout.dbu
    inductor = flat_region(layout, top, INDUCTOR)
    counts = {}
    any_wide = False
    worst = None
    least = None
    misses = []

    for name, layers, width, run, space, without_inductor in WIDE_RULES:
        counts[name] = 0
        half_width = int(round(width / 2.0 / dbu))
        min_run = int(round(run / dbu)) + 1
        search = int(round(SEARCH_FACTOR * space / dbu))
        for layer_name, spec in layers:
            metal = flat_region(layout, top, spec)
            if metal.is_empty():
                continue
            drawn = metal - inductor if without_inductor else metal
            wide = drawn.sized(-half_width).sized(half_width)
            if wide.is_empty():
                continue
            any_wide = True

            narrow = metal - wide
            pairs = list(wide.space_check(search, False, db.Region.Projection,
                                          None, min_run, None).each())
            pairs += narrow.separation_check(wide, search, False, db.Region.Projection,
                                             None, min_run, None).each()
            markers = db.Region()
            for pair in pairs:
                distance = pair.distance() * dbu
                margin = distance - space
                if worst is None or distance < worst[0]:
                    worst = (distance, name, layer_name, pair.bbox())
                if least is None or margin < least[0]:
                    least = (margin, name, layer_name, pair.bbox())
                if margin < -1e-9:
                    markers.insert(pair.polygon(0))
            merged = markers.merged()
            for marker in merged.each():
                misses.append((name, layer_name, space, marker.bbox()))
            counts[name] += merged.count()

    if not any_wide:
        report.line("no wide line on Metal1 to Metal5 or TopMetal2")
    elif worst is None:
        report.line("no space beside a wide line within twice its limit over a qualifying run")

    report.figure("wide_space_violations", sum(counts.values()), integer=True)
    for name, *_ in WIDE_RULES:
        report.figure(f"wide_space_violations_{name}", counts[name], integer=True)
    if worst is None:
        return

    report.figure("wide_space_worst_um", worst[0])
    report.figure("wide_space_margin_um", least[0])
    for label, (_, name, layer_name, box) in (("smallest space", worst), ("least margin", least)):
        report.line(f"{label}: {name} on {layer_name} near x {box.center().x * dbu:.3f} "
                    f"y {box.center().y * dbu:.3f} um")
    for name, layer_name, space, box in misses[:LISTED]:
        report.line(f"{name} miss on {layer_name} (space {space:.2f} um): {box.left * dbu:.3f} "
                    f"{box.bottom * dbu:.3f} to {box.right * dbu:.3f} {box.top * dbu:.3f} um")
    if len(misses) > LISTED:
        report.line(f"wide space: {len(misses) - LISTED} further misses not listed")


# ---------------------------------------------------------------------------
# Output
# ---------------------------------------------------------------------------
class Report:
    def __init__(self):
        self.lines = []
        self.values = {}

    def line(self, text):
        self.lines.append(text)

    def figure(self, name, value, integer=False):
        self.values[name] = value
        if integer:
            self.lines.append(f"{name} = {value:d}")
        else:
            self.lines.append(f"{name} = {round(value, 6) + 0.0:.4f}")


def main(arguments):
    # --gate: exit 3 when a count is not zero (make rules, in CI)
    gate = "--gate" in arguments
    arguments = [a for a in arguments if a != "--gate"]
    if len(arguments) not in (1, 2):
        print("usage: rule_check.py [--gate] GDS [TOPCELL]", file=sys.stderr)
        return 2
    path = arguments[0]
    top_name = arguments[1] if len(arguments) == 2 else None

    # figures are printed only once every check has run
    report = Report()
    try:
        layout, top = read_layout(path, top_name)
        check_lu_b(layout, top, report)
        check_wide_space(layout, top, report)
    except CheckError as error:
        print(f"rule_check: {error}", file=sys.stderr)
        return 1

    print(f"rule_check: {path}, cell {top.name}")
    for text in report.lines:
        print(text)
    if gate:
        counts = {name: report.values.get(name) for name in ("lu_b_violations", "wide_space_violations")}
        if any(value is None for value in counts.values()):
            print(f"rule_check: a count was not computed: {counts}", file=sys.stderr)
            return 3
        if any(value != 0 for value in counts.values()):
            print(f"rule_check: not met: {counts}", file=sys.stderr)
            return 3
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
