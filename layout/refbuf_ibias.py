# ---------------------------------------------------------------------------
# refbuf_ibias.py: drawn bias reference of donau-refbuf, kit PCells
# ---------------------------------------------------------------------------
# Run: KLAYOUT_PATH=$PDK_ROOT/ihp-sg13g2/libs.tech/klayout klayout -zz -r layout/refbuf_ibias.py
# (make gds-refbuf_ibias). Writes build/gds/refbuf_ibias.gds.

import os
import sys

import pya

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
from draw import (RISER_W, TRACK_PITCH, Drawing, Mos, Router, Row,  # noqa: E402
                  dbu, link, rail_or_track, track_y, wire)

OUT = os.environ.get("REFBUF_IBIAS_GDS", "build/gds/refbuf_ibias.gds")

# ---------------------------------------------------------------------------
# Floorplan, um: rows from the bottom
# ---------------------------------------------------------------------------
# The rails and the IREF, PD and LP stubs sit at the heights of the core's, which the
# macro places to the right of this cell.
Y_PTAP  = 0.0           # substrate tie strip, AVSS rail
Y_NMOS  = 2.6           # NMOS row, gates on top
Y_CH1   = 14.2          # channel 1: first track
Y_RES   = 26.5          # resistor band: bottom of the bodies
Y_RTOP  = 64.0          # resistor band: top of the bodies
Y_CAP   = 41.0          # decoupling caps
Y_CH2   = 76.6          # channel 2: top track
Y_PMOS  = 78.2          # PMOS row, gates below
Y_MPU   = 88.0          # start-up pull-up, one long finger under the well tie
Y_NTAP  = 89.6          # well tie strip, AVDD rail
Y_LP    = 51.8          # LP stub
X_START = 3.0           # rows start here
X_MPU   = 2.0           # the pull-up's gate end, left of the rows
X_RES   = 5.0           # resistor band starts here

# IREF and PD on the core's tracks 3 and 4
CH1 = ["NR", "n2", "n1", "IREF", "PD", "NB", "NC", "PC", "NRL", "NBL", "LPB", "SU", "LP", "PDB"]
CH2 = ["IREF", "NC", "PC", "PB", "PBL", "p1", "p2", "p5", "su1", "SU", "LP", "LPB", "PDB", "PD"]
LINKS = ["NC", "PC", "SU", "LP", "LPB", "PDB", "PD", "IREF"]

# Resistor strings, each a row of straight rppd segments in series, left to right.
# Taps count the string's ends and joints from 0, the first segment's aligned end.
# R0 and R0L: w 2 um; R0 = 2 x 36.75 = 73.5 um, R0L = 28.5 um
# R0 is cut into as few pieces as the band holds. Each joint adds two heads' contact
# resistance, which the schematic's one device lacks: about 0.6% less IREF per joint at tt.
# RN and RNL: w 1 um; RN = 4 x 37.5 = 150 um, RNL = 2 x 20 = 40 um
# RCL and RC: w 1 um; RCL = 2 x 17.5 = 35 um, RC = 4 x 32.5 = 130 um
STRINGS = [
    {"name": "R0", "w": 2.0, "align": "bottom",
     "lengths": [36.75] * 2 + [28.5],
     "taps": {"NR": 0, "NRL": 2, "AVSS": 3}},
    {"name": "RN", "w": 1.0, "align": "bottom",
     "lengths": [37.5] * 4 + [20.0] * 2,
     "taps": {"NC": 0, "NBL": 4, "NB": 6}},
    {"name": "RC", "w": 1.0, "align": "top",
     "lengths": [17.5] * 2 + [32.5] * 4,
     "taps": {"PB": 0, "PBL": 2, "PC": 6}},
]
RES_GAP    = 1.0        # poly to poly between segments
STRING_GAP = 2.5        # between strings
HEAD       = 0.28       # head centre beyond the body's end

LINK_CLEAR = 0.8        # a link's distance from the pull-up's drain riser


# ---------------------------------------------------------------------------
# Helpers
# ---------------------------------------------------------------------------
def riser4(d, net, x, y_from, y_to, start, end="Metal2"):
    """A Metal4 riser: crosses the Metal3 risers and the rows unhindered."""
    d.rect("Metal4", x - RISER_W / 2, min(y_from, y_to) - 0.15, x + RISER_W / 2,
           max(y_from, y_to) + 0.15, net)
    d.via(start, "Metal4", x, y_from, net)
    d.via(end, "Metal4", x, y_to, net)


def farthest(candidates, taken):
    """The candidate x farthest from every x taken."""
    return max(candidates, key=lambda x: min(abs(x - t) for t in taken))


def draw_string(d, spec, x):
    """One resistor string; returns {net: (x, y) of its end's head} and the string's right edge."""
    w = spec["w"]
    lengths = spec["lengths"]
    first = "bottom" if spec["align"] == "bottom" else "top"
    heads = []
    for k, length in enumerate(lengths):
        y0 = Y_RES if spec["align"] == "bottom" else Y_RTOP - length
        d.pcell("rppd", {"w": f"{w}u", "l": f"{length}u", "b": 0}, x, y0)
        heads.append({"x": x, "bottom": y0 - HEAD, "top": y0 + length + HEAD})
        x += w + RES_GAP

    # ends alternate along the string
    other = {"bottom": "top", "top": "bottom"}
    ends = {}
    names = {v: k for k, v in spec["taps"].items()}
    for k in range(len(lengths) + 1):
        end = first if k % 2 == 0 else other[first]
        net = names.get(k, f"{spec['name']}_j{k}")
        if k == 0 or k == len(lengths):
            h = heads[0] if k == 0 else heads[-1]
            x0, x1 = h["x"] + 0.02, h["x"] + w - 0.02
        else:
            x0, x1 = heads[k - 1]["x"] + 0.02, heads[k]["x"] + w - 0.02
        y = heads[min(k, len(lengths) - 1)][end]
        if 0 < k < len(lengths) and abs(heads[k - 1][end] - y) > 1e-6:
            raise RuntimeError(f"{spec['name']}: joint {k} joins heads at two heights")
        d.rect("Metal1", x0, y - 0.15, x1, y + 0.15, net)
        if k in names:
            ends[names[k]] = (0.5 * (x0 + x1), y)
    return ends, x - RES_GAP


def draw(d):
    ch1 = Router(d)
    ch2 = Router(d)
    for net in CH1:
        ch1.track(net, track_y(CH1, Y_CH1, net))
    first2 = Y_CH2 - (len(CH2) - 1) * TRACK_PITCH
    for net in CH2:
        ch2.track(net, track_y(CH2, first2, net))
    rail_avss = Y_PTAP + 0.5
    rail_avdd = Y_NTAP + 0.5

    # Sizes as in spice/refbuf_ibias.sp; their reasons stand beside the devices there.

    # ---- NMOS row: mode switches under their resistors, MN1/MN2 centroid, cascodes, start-up
    nrow = Row(d, X_START, Y_NMOS, "top")
    n = {}
    n["XSR0"] = nrow.add("XSR0", "nmosHV", 20, 0.5, 2, "AVSS", "NRL", "LPB")
    n["XSRN"] = nrow.add("XSRN", "nmosHV", 20, 0.5, 2, "NB", "NBL", "LPB")
    # common centroid: dummy MN2A MN2B MN1 MN2C MN2D dummy
    n["DN1"] = nrow.add("DN1", "nmosHV", 10, 2, 1, "AVSS", "AVSS", "AVSS")
    n["XMN2A"] = nrow.add("XMN2A", "nmosHV", 10, 2, 1, "NR", "n2", "NB")
    n["XMN2B"] = nrow.add("XMN2B", "nmosHV", 10, 2, 1, "NR", "n2", "NB")
    n["XMN1"] = nrow.add("XMN1", "nmosHV", 10, 2, 1, "AVSS", "n1", "NB")
    n["XMN2C"] = nrow.add("XMN2C", "nmosHV", 10, 2, 1, "NR", "n2", "NB")
    n["XMN2D"] = nrow.add("XMN2D", "nmosHV", 10, 2, 1, "NR", "n2", "NB")
    n["DN2"] = nrow.add("DN2", "nmosHV", 10, 2, 1, "AVSS", "AVSS", "AVSS")
    n["XMNC1"] = nrow.add("XMNC1", "nmosHV", 20, 1, 2, "n1", "NB", "NC")
    n["XMNC2"] = nrow.add("XMNC2", "nmosHV", 20, 1, 2, "n2", "PC", "NC")
    n["XMND1"] = nrow.add("XMND1", "nmosHV", 1, 0.5, 1, "AVSS", "NB", "PD")
    n["XMND2"] = nrow.add("XMND2", "nmosHV", 1, 0.5, 1, "AVSS", "NC", "PD")
    n["XMLN"] = nrow.add("XMLN", "nmosHV", 1, 0.5, 1, "AVSS", "LPB", "LP")
    n["XMNI"] = nrow.add("XMNI", "nmosHV", 1, 0.5, 1, "AVSS", "PDB", "PD")
    n["XMND3"] = nrow.add("XMND3", "nmosHV", 1, 0.5, 1, "AVSS", "SU", "PD")
    n["XMS"] = nrow.add("XMS", "nmosHV", 4, 1, 1, "AVSS", "SU", "NB")
    n["XMSU"] = nrow.add("XMSU", "nmosHV", 2, 1, 1, "NC", "PC", "SU")
    nmos_end = nrow.x

    # ---- PMOS row: start-up source, mode switch and inverters, power-down, mirror, cascodes
    mrow = Row(d, X_START, Y_PMOS, "bottom")
    m = {}
    m["XMPUS"] = mrow.add("XMPUS", "pmosHV", 1, 0.5, 1, "AVDD", "su1", "PD")
    m["XSRC"] = mrow.add("XSRC", "pmosHV", 40, 0.5, 5, "PB", "PBL", "LP")
    m["XMLP"] = mrow.add("XMLP", "pmosHV", 2, 0.5, 1, "AVDD", "LPB", "LP")
    m["XMPI"] = mrow.add("XMPI", "pmosHV", 2, 0.5, 1, "AVDD", "PDB", "PD")
    m["XMPD1"] = mrow.add("XMPD1", "pmosHV", 2, 0.5, 1, "AVDD", "PB", "PDB")
    m["XMPD2"] = mrow.add("XMPD2", "pmosHV", 2, 0.5, 1, "AVDD", "PC", "PDB")
    # mirror: dummy MP1 MP2 MP5 dummy, dummies one finger of theirs
    m["DP1"] = mrow.add("DP1", "pmosHV", 8, 2, 1, "AVDD", "AVDD", "AVDD")
    m["XMP1"] = mrow.add("XMP1", "pmosHV", 32, 2, 4, "AVDD", "p1", "PB")
    m["XMP2"] = mrow.add("XMP2", "pmosHV", 32, 2, 4, "AVDD", "p2", "PB")
    m["XMP5"] = mrow.add("XMP5", "pmosHV", 32, 2, 4, "AVDD", "p5", "PB")
    m["DP2"] = mrow.add("DP2", "pmosHV", 8, 2, 1, "AVDD", "AVDD", "AVDD")
    m["XMPC1"] = mrow.add("XMPC1", "pmosHV", 32, 1, 4, "p1", "NC", "PC")
    m["XMPC2"] = mrow.add("XMPC2", "pmosHV", 32, 1, 4, "p2", "PB", "PC")
    m["XMOUT"] = mrow.add("XMOUT", "pmosHV", 32, 1, 4, "p5", "IREF", "PC")
    pmos_end = mrow.x

    # ---- start-up pull-up: 100 um long, one finger under the well tie
    mpu = Mos(d, "XMPU", "pmosHV", 0.5, 100, 1, X_MPU + 0.85, Y_MPU, "su1", "SU", "AVSS", "bottom")
    d.top.shapes(d.ly.layer(63, 0)).insert(pya.Text("XMPU", dbu(mpu.x + 50.0), dbu(Y_MPU)))

    # ---- wiring: NMOS sources down to the AVSS rail, the rest up to channel 1
    avss_risers = []
    wire(n, rail_or_track(d, "AVSS", rail_avss, ch1, avss_risers))

    # ---- wiring: PMOS sources up to the AVDD rail, the rest down to channel 2
    wire(m, rail_or_track(d, "AVDD", rail_avdd, ch2))

    # the pull-up crosses the PMOS row on Metal4; its gate goes down to the AVSS rail
    for term in ("a", "b"):
        x, y = mpu.access(term)
        net = mpu.nets[term]
        riser4(d, net, x, y, ch2.tracks[net][0], "Metal2")
        ch2.tracks[net][1].append(x)
    x, y = mpu.access("g")
    riser4(d, "AVSS", x, y, rail_avss, "Metal1")

    # ---- resistor strings, ends on Metal4 to the channels (AVSS to its rail)
    x = X_RES
    for spec in STRINGS:
        ends, x_right = draw_string(d, spec, x)
        for net, (xh, yh) in ends.items():
            if net == "AVSS":
                # along the head, clear of the NMOS row's vias on the rail
                w = spec["w"]
                xh = farthest([xh - 0.3 * w, xh, xh + 0.3 * w], avss_risers)
                riser4(d, net, xh, yh, rail_avss, "Metal1")
            else:
                router = ch1 if spec["align"] == "bottom" else ch2
                riser4(d, net, xh, yh, router.tracks[net][0], "Metal1")
                router.tracks[net][1].append(xh)
        x = x_right + STRING_GAP
    res_end = x - STRING_GAP

    # ---- decoupling caps: top plates AVDD, bottom plates PB and PC, right of the resistors
    x_cap = res_end + 3.0
    for net in ("PB", "PC"):
        d.pcell("cmim", {"w": "20u", "l": "20u"}, x_cap, Y_CAP,
                net_layers={"Metal5": net, "TopMetal1": "AVDD"})
        # bottom plate up to its track on a Metal5 tab
        y_t = ch2.tracks[net][0]
        xv = x_cap + 4.0 if net == "PB" else x_cap + 16.0
        d.rect("Metal5", xv - 0.4, Y_CAP + 20.0, xv + 0.4, y_t + 0.4, net)
        d.via("Metal2", "Metal5", xv, y_t, net)
        ch2.tracks[net][1].append(xv)
        # top plate up to the AVDD rail on TopMetal1
        xt = x_cap + 10.0
        d.rect("TopMetal1", xt - 1.0, Y_CAP + 19.0, xt + 1.0, rail_avdd, "AVDD")
        x_cap += 20.0 + 3.0
    cap_end = x_cap - 3.0 + 0.6

    # ---- links between the channels, right of everything drawn, clear of the pull-up's drain
    x_mpu_drain = mpu.access("b")[0]

    def clear_of_drain(x):
        while abs(x - x_mpu_drain) < LINK_CLEAR:
            x += TRACK_PITCH
        return x

    x = max(nmos_end, pmos_end, cap_end) + 0.5
    for net in LINKS:
        x = clear_of_drain(x)
        link(ch1, ch2, net, x)
        x += TRACK_PITCH
    x_lp = clear_of_drain(x)
    x_end = x_lp + TRACK_PITCH + 0.5

    # ---- port stubs: IREF and PD on their channel 1 tracks, LP on its own, to the right edge
    for net in ("IREF", "PD"):
        ch1.tracks[net][1].append(x_end - 0.25)
    y_lp2 = ch2.tracks["LP"][0]
    d.rect("Metal3", x_lp - RISER_W / 2, Y_LP - 0.15, x_lp + RISER_W / 2, y_lp2 + 0.15, "LP")
    d.via("Metal2", "Metal3", x_lp, y_lp2, "LP")
    d.via("Metal2", "Metal3", x_lp, Y_LP, "LP")
    ch2.tracks["LP"][1].append(x_lp)
    d.rect("Metal2", x_lp - 0.25, Y_LP - 0.15, x_end, Y_LP + 0.15, "LP")

    ch1.close()
    ch2.close()

    # ---- substrate tie strip and AVSS rail, full width
    d.pcell("ptap1", {"w": f"{x_end - 0.6:.2f}u", "l": "1u"}, 0.3, Y_PTAP)
    d.rect("Metal1", 0.5, Y_PTAP + 0.1, x_end - 0.5, Y_PTAP + 0.9, "AVSS")
    d.rect("Metal2", 0.0, rail_avss - 0.4, x_end, rail_avss + 0.4, "AVSS")
    for k in range(int((x_end - 2.0) // 6.0)):
        d.via("Metal1", "Metal2", 1.5 + 6.0 * k, rail_avss, "AVSS", columns=2, rows=1)

    # ---- AVDD well with its tie strip and rail, full width
    well_x1 = max(pmos_end, mpu.right + 0.8)
    d.rect("NWell", 0.3, Y_PMOS - 1.2, well_x1, Y_NTAP + 1.7)
    d.pcell("ntap1", {"w": f"{well_x1 - 1.7:.2f}u", "l": "1u"}, 1.0, Y_NTAP)
    d.rect("Metal1", 1.2, Y_NTAP + 0.1, well_x1 - 0.9, Y_NTAP + 0.9, "AVDD")
    for k in range(int((well_x1 - 3.0) // 6.0)):
        d.via("Metal1", "Metal2", 2.0 + 6.0 * k, rail_avdd, "AVDD", columns=2, rows=1)
    d.rect("Metal2", 0.0, rail_avdd - 0.4, x_end, rail_avdd + 0.4, "AVDD")
    d.rect("TopMetal1", 0.0, rail_avdd - 1.0, x_end, rail_avdd + 1.0, "AVDD")
    # rail vias beyond the rows' ends, clear of the risers' vias
    for xs in (1.2, x_end - 1.2):
        d.via("Metal2", "TopMetal1", xs, rail_avdd, "AVDD", columns=2, rows=1)

    # ---- thick-oxide marker over both rows; the resistor band stays out of it
    d.rect("ThickGateOx", 0.0, -0.5, x_end, Y_CH1 - 0.3)
    d.rect("ThickGateOx", 0.0, Y_PMOS - 1.2, x_end, Y_NTAP + 2.5)

    # ---- ports
    d.label("Metal2", 0.5, rail_avss, "AVSS")
    d.label("Metal2", 0.5, rail_avdd, "AVDD")
    for net in ("IREF", "PD"):
        d.label("Metal2", x_end - 0.3, ch1.tracks[net][0], net)
    d.label("Metal2", x_end - 0.3, Y_LP, "LP")
    return x_end


def main():
    d = Drawing("refbuf_ibias")
    draw(d)
    d.write(OUT, "refbuf_ibias.py")


if __name__ == "__main__":
    main()
