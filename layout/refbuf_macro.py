# ---------------------------------------------------------------------------
# refbuf_macro.py: the drawn blocks placed and wired as one macro
# ---------------------------------------------------------------------------
# Run: klayout -zz -r layout/refbuf_macro.py (make gds, after the three cells).
# Reads build/gds/refbuf_{ibias,core,ls}.gds; writes build/gds/refbuf_macro.gds.

import os
import sys

import pya

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
from draw import Drawing, dbu  # noqa: E402

GDS = os.environ.get("REFBUF_GDS_DIR", "build/gds")
OUT = os.environ.get("REFBUF_MACRO_GDS", os.path.join(GDS, "refbuf_macro.gds"))

# ---------------------------------------------------------------------------
# Floorplan, um
# ---------------------------------------------------------------------------
# The reference sits left of the core, their IREF, PD and LP stubs facing across a gap that
# carries the risers. The level shifters sit above, turned so that their AVDD rails face the
# core's: the run shifter above the reference, the LP shifter above the core, mirrored so that
# its outputs face the gap too.
GAP      = 6.0       # reference to core, room for three risers
X_CORE   = None      # set from the reference's width
Y_LS     = 95.5      # bottom of the shifters (their AVDD rails), 3.4 um above the core's top
X_PD     = 2.0       # risers, from the gap's left side
X_AVSS   = 3.0
X_LP     = 4.0
Y_DVDD   = 115.0     # DVDD bus above the shifters
RAIL_W   = 1.0
TRACK_W  = 0.30


def load(layout, name):
    """Read a drawn cell into the macro's layout; same-named PCell variants are renamed."""
    path = os.path.join(GDS, f"{name}.gds")
    if not os.path.exists(path):
        raise RuntimeError(f"{path} is missing: draw the cell first (make gds-{name})")
    options = pya.LoadLayoutOptions()
    options.cell_conflict_resolution = pya.LoadLayoutOptions.CellConflictResolution.RenameCell
    layout.read(path, options)
    cell = layout.cell(name)
    if cell is None:
        raise RuntimeError(f"{path} holds no cell {name}")
    return cell


def ports(layout, cell):
    """Port labels (datatype 25) of a cell: name -> (x, y) in the cell's own um."""
    found = {}
    for index in layout.layer_indexes():
        if layout.get_info(index).datatype != 25:
            continue
        for shape in cell.shapes(index).each():
            if shape.is_text():
                found[shape.text.string] = (shape.text.x / 1000, shape.text.y / 1000)
    return found


def strip_labels(layout, cell):
    """The macro's ports are its own: labels of the placed cells would name its inner nets."""
    for index in layout.layer_indexes():
        if layout.get_info(index).datatype == 25:
            cell.shapes(index).clear()


def place(d, cell, trans):
    d.top.insert(pya.CellInstArray(cell.cell_index(), trans))


def draw(d):
    ly = d.ly
    ibias = load(ly, "refbuf_ibias")
    core = load(ly, "refbuf_core")
    ls = load(ly, "refbuf_ls")
    p_ibias, p_core, p_ls = ports(ly, ibias), ports(ly, core), ports(ly, ls)
    for cell in (ibias, core, ls):
        strip_labels(ly, cell)

    ls_box = ls.dbbox()
    ls_w, ls_h = ls_box.right, ls_box.top
    x_gap = ibias.dbbox().right
    x_core = x_gap + GAP
    y_ls_top = Y_LS + ls_h

    # ---- placement: reference, core, run shifter (mirrored in y), LP shifter (turned 180)
    place(d, ibias, pya.Trans(0, False, 0, 0))
    place(d, core, pya.Trans(0, False, dbu(x_core), 0))
    x_run = x_gap - ls_w
    place(d, ls, pya.Trans(pya.Trans.M0, dbu(x_run), dbu(y_ls_top)))
    x_lp = x_core + ls_w
    place(d, ls, pya.Trans(pya.Trans.R180, dbu(x_lp), dbu(y_ls_top)))

    def at_ibias(net):
        return p_ibias[net]

    def at_core(net):
        x, y = p_core[net]
        return x_core + x, y

    def at_run(net):
        x, y = p_ls[net]
        return x_run + x, y_ls_top - y

    def at_lp(net):
        x, y = p_ls[net]
        return x_lp - x, y_ls_top - y

    # ---- IREF, PD, LP straight across the gap on Metal2; the blocks' LP is the shifted LPA
    for port, net in (("IREF", "IREF"), ("PD", "PD"), ("LP", "LPA")):
        (x0, y0), (x1, y1) = at_ibias(port), at_core(port)
        if abs(y0 - y1) > 1e-6:
            raise RuntimeError(f"{port}: the reference's stub at y {y0} and the core's at {y1} differ")
        d.rect("Metal2", x0 - 0.2, y0 - TRACK_W / 2, x1 + 0.2, y0 + TRACK_W / 2, net)

    # ---- risers in the gap: PD up to the run shifter's OUT, LP up to the LP shifter's OUTB
    for net, x_riser, (x_out, y_out), y_low in (
            ("PD", x_gap + X_PD, at_run("OUT"), at_core("PD")[1]),
            ("LPA", x_gap + X_LP, at_lp("OUTB"), at_core("LP")[1])):
        d.rect("Metal2", min(x_out, x_riser) - 0.2, y_out - TRACK_W / 2,
               max(x_out, x_riser) + 0.2, y_out + TRACK_W / 2, net)
        d.rect("Metal3", x_riser - TRACK_W / 2, y_low - 0.15, x_riser + TRACK_W / 2, y_out + 0.15, net)
        d.via("Metal2", "Metal3", x_riser, y_low, net)
        d.via("Metal2", "Metal3", x_riser, y_out, net)

    # ---- AVSS: bottom rails joined across the gap, the shifters' rails (now on top) down the gap
    y_avss = at_core("AVSS")[1]
    d.rect("Metal2", x_gap - 0.5, y_avss - 0.4, x_core + 0.5, y_avss + 0.4, "AVSS")
    y_top_avss = at_run("AVSS")[1]
    d.rect("Metal2", x_gap - 0.5, y_top_avss - 0.4, x_core + 0.5, y_top_avss + 0.4, "AVSS")
    x_avss = x_gap + X_AVSS
    d.rect("Metal3", x_avss - 0.25, y_avss - 0.3, x_avss + 0.25, y_top_avss + 0.3, "AVSS")
    d.via("Metal2", "Metal3", x_avss, y_avss, "AVSS", columns=2)
    d.via("Metal2", "Metal3", x_avss, y_top_avss, "AVSS", columns=2)

    # ---- AVDD: the lower rails joined across the gap; the shifters' rails (now at their
    # bottom) strapped down to them and joined across the gap
    y_avdd = at_core("AVDD")[1]
    d.rect("Metal2", x_gap - 0.5, y_avdd - 0.4, x_core + 8.0, y_avdd + 0.4, "AVDD")
    y_ls_avdd = at_run("AVDD")[1]
    d.rect("Metal2", x_gap - 0.5, y_ls_avdd - 0.4, x_core + 0.5, y_ls_avdd + 0.4, "AVDD")
    for x in (x_run + 10.0, x_run + 50.0, x_core + 20.0, x_core + 60.0):
        d.rect("Metal2", x - RAIL_W, y_avdd - 0.4, x + RAIL_W, y_ls_avdd + 0.4, "AVDD")

    # ---- DVDD: both shifters' stubs to a bus above them
    x_left = 0.0
    (xr, yr), (xl, yl) = at_run("DVDD"), at_lp("DVDD")
    x_right = xl + 2.0
    d.rect("Metal2", x_left, yr - TRACK_W / 2, xr + 0.2, yr + TRACK_W / 2, "DVDD")
    d.rect("Metal2", x_left, yr - 0.5, x_left + RAIL_W, Y_DVDD + 0.5, "DVDD")
    d.rect("Metal2", xl - 0.2, yl - TRACK_W / 2, x_right, yl + TRACK_W / 2, "DVDD")
    d.rect("Metal2", x_right - RAIL_W, yl - 0.5, x_right, Y_DVDD + 0.5, "DVDD")
    d.rect("Metal2", x_left, Y_DVDD - 0.5, x_right, Y_DVDD + 0.5, "DVDD")

    # ---- RUN from the left edge, LP from the right edge, into the shifters' inputs
    x_edge = x_core + core.dbbox().right
    xr, yr = at_run("IN")
    d.rect("Metal2", x_left, yr - TRACK_W / 2, xr + 0.2, yr + TRACK_W / 2, "RUN")
    xl, yl = at_lp("IN")
    d.rect("Metal2", xl - 0.2, yl - TRACK_W / 2, x_edge, yl + TRACK_W / 2, "LP")

    # ---- FB to VOUT at the core's right edge: the loop senses at the pin
    x_fb, y_fb = at_core("FB")
    d.via("Metal2", "Metal5", x_fb - 0.6, y_fb, "VOUT")

    # ---- pins, on metal at the macro's edges
    d.label("Metal2", x_left + 0.3, at_run("IN")[1], "RUN")
    d.label("Metal2", x_edge - 0.3, at_lp("IN")[1], "LP")
    d.label("Metal2", x_left + 0.3, Y_DVDD, "DVDD")
    d.label("Metal2", *at_ibias("AVSS"), "AVSS")
    d.label("Metal2", *at_ibias("AVDD"), "AVDD")
    d.label("Metal2", *at_core("VIN"), "VIN")
    d.label("Metal5", *at_core("VOUT"), "VOUT")


def main():
    d = Drawing("refbuf_macro")
    draw(d)
    d.write(OUT, "refbuf_macro.py")


if __name__ == "__main__":
    main()
