# ---------------------------------------------------------------------------
# refbuf_core.py: drawn core of donau-refbuf, kit PCells
# ---------------------------------------------------------------------------
# Run: KLAYOUT_PATH=$PDK_ROOT/ihp-sg13g2/libs.tech/klayout klayout -zz -r layout/refbuf_core.py
# (make gds). Writes build/gds/refbuf_core.gds.

import os
import sys

import pya

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
from draw import TRACK_W, Drawing, Router, Row, link, rail_or_track, track_y, wire  # noqa: E402

OUT = os.environ.get("REFBUF_GDS", "build/gds/refbuf_core.gds")

# ---------------------------------------------------------------------------
# Floorplan, um: rows from the bottom
# ---------------------------------------------------------------------------
Y_PTAP = 0.0            # substrate tie strip, AVSS rail
Y_NMOS = 2.6            # NMOS row, gates on top
Y_CH1 = 14.2            # channel 1: first track
Y_PAIR = 28.6           # input pair row, gates below, own well on S
Y_CH2 = 43.0            # channel 2: first track
Y_PMOS = 58.2           # PMOS row, gates below, a well tie strip under the gates
Y_NTAP = 89.6           # well tie strip, AVDD rail
X_START = 8.0           # NMOS and PMOS rows start here; left risers before

CH1 = ["VBN", "NB2", "NB3", "IREF", "PD", "PDB", "VBP", "VBPC", "R1",
       "D1", "N1", "FB", "VIN", "VOUT", "D2", "VZ", "X"]
# S lowest in channel 2: the pair's risers go up to it, the PMOS row's come down
CH2 = ["S", "VBP", "VBPC", "PD", "PDB", "NP1", "NT", "N7A", "N7B", "LDB", "RPB", "LP",
       "VOUT", "D2", "VZ"]
# VOUT, D2 and VZ cross on the left too, clear of the PMOS row's drops wherever its devices fall
LEFT_RISERS = {"VBP": 1.0, "VBPC": 2.0, "PD": 3.0, "PDB": 4.0, "VOUT": 5.0, "D2": 6.0, "VZ": 7.0}


def draw(d):
    ch1 = Router(d)
    ch2 = Router(d)
    for net in CH1:
        ch1.track(net, track_y(CH1, Y_CH1, net))
    for net in CH2:
        ch2.track(net, track_y(CH2, Y_CH2, net))

    # Sizes as in spice/; their reasons stand beside the devices there.

    # ---- NMOS row: switches, reference stack, load mirror, M6, MZ, replica
    nrow = Row(d, X_START, Y_NMOS, "top")
    n = {}
    n["MPO"] = nrow.add("MPO", "nmosHV", 0.5, 10, 1, "AVSS", "VOUT", "PD")    # weak VOUT pull-down
    n["MPD3"] = nrow.add("MPD3", "nmosHV", 2, 0.5, 1, "AVSS", "VBN", "PD")
    n["MPD4"] = nrow.add("MPD4", "nmosHV", 2, 0.5, 1, "AVSS", "IREF", "PD")
    n["MIN"] = nrow.add("MIN", "nmosHV", 1, 0.5, 1, "AVSS", "PDB", "PD")
    n["MN1"] = nrow.add("MN1", "nmosHV", 20, 2, 2, "AVSS", "VBN", "VBN")
    n["MN1C"] = nrow.add("MN1C", "nmosHV", 20, 2, 2, "VBN", "IREF", "IREF")
    n["MN2"] = nrow.add("MN2", "nmosHV", 20, 2, 2, "AVSS", "NB2", "VBN")
    n["MN2C"] = nrow.add("MN2C", "nmosHV", 20, 2, 2, "NB2", "VBP", "IREF")
    n["MN3"] = nrow.add("MN3", "nmosHV", 20, 2, 2, "AVSS", "NB3", "VBN")
    n["MN3C"] = nrow.add("MN3C", "nmosHV", 20, 2, 2, "NB3", "VBPC", "IREF")
    # load mirror, interdigitated: dummy M3 M4 M4 M3 dummy, halves of 4.5 um
    n["DL1"] = nrow.add("DL1", "nmosHV", 4.5, 3, 1, "AVSS", "AVSS", "AVSS")
    n["M3A"] = nrow.add("M3A", "nmosHV", 4.5, 3, 1, "AVSS", "D1", "D1")
    n["M4A"] = nrow.add("M4A", "nmosHV", 4.5, 3, 1, "AVSS", "N1", "D1")
    n["M4B"] = nrow.add("M4B", "nmosHV", 4.5, 3, 1, "AVSS", "N1", "D1")
    n["M3B"] = nrow.add("M3B", "nmosHV", 4.5, 3, 1, "AVSS", "D1", "D1")
    n["DL2"] = nrow.add("DL2", "nmosHV", 4.5, 3, 1, "AVSS", "AVSS", "AVSS")
    n["M6"] = nrow.add("M6", "nmosHV", 40, 1, 4, "AVSS", "VOUT", "N1")
    n["MZ"] = nrow.add("MZ", "nmosHV", 6.6, 2, 1, "N1", "X", "VZ")
    n["MR2"] = nrow.add("MR2", "nmosHV", 5, 2, 1, "R1", "D2", "VZ")
    n["MR1"] = nrow.add("MR1", "nmosHV", 10, 1, 1, "AVSS", "R1", "R1")
    x_right_risers = nrow.x + 0.5
    x_cc = x_right_risers + 8.0

    # ---- input pair: dummy M1 M2 M2 M1 dummy over the load mirror
    prow = Row(d, n["DL1"].x - 0.85, Y_PAIR, "bottom")
    p = {}
    p["DP1"] = prow.add("DP1", "pmosHV", 10, 2, 1, "S", "S", "S")
    p["M1A"] = prow.add("M1A", "pmosHV", 20, 2, 2, "S", "D1", "FB")
    p["M2A"] = prow.add("M2A", "pmosHV", 20, 2, 2, "S", "N1", "VIN")
    p["M2B"] = prow.add("M2B", "pmosHV", 20, 2, 2, "S", "N1", "VIN")
    p["M1B"] = prow.add("M1B", "pmosHV", 20, 2, 2, "S", "D1", "FB")
    p["DP2"] = prow.add("DP2", "pmosHV", 10, 2, 1, "S", "S", "S")
    pair_x0 = p["DP1"].x - 1.6
    pair_x1 = p["DP2"].right + 1.0

    # ---- PMOS row: switches, bias diodes, tail, M7, replica source, MSW
    mrow = Row(d, X_START, Y_PMOS, "bottom")
    m = {}
    m["MPD1"] = mrow.add("MPD1", "pmosHV", 2, 0.5, 1, "AVDD", "VBP", "PDB")
    m["MPD2"] = mrow.add("MPD2", "pmosHV", 2, 0.5, 1, "AVDD", "VBPC", "PDB")
    m["MIP"] = mrow.add("MIP", "pmosHV", 2, 0.5, 1, "AVDD", "PDB", "PD")
    m["MPU"] = mrow.add("MPU", "pmosHV", 2, 0.5, 1, "AVDD", "VZ", "PDB")
    m["MP2"] = mrow.add("MP2", "pmosHV", 4, 2, 1, "AVDD", "VBPC", "VBPC")
    m["MP1"] = mrow.add("MP1", "pmosHV", 30, 2, 2, "AVDD", "NP1", "VBP")
    m["MP1C"] = mrow.add("MP1C", "pmosHV", 30, 1, 2, "NP1", "VBP", "VBPC")
    m["MPT"] = mrow.add("MPT", "pmosHV", 60, 2, 4, "AVDD", "NT", "VBP")
    m["MPTC"] = mrow.add("MPTC", "pmosHV", 60, 1, 4, "NT", "S", "VBPC")
    # M7 and the replica source in halves; LP opens half B through SL and SR
    m["M7A"] = mrow.add("M7A", "pmosHV", 180, 2, 6, "AVDD", "N7A", "VBP")
    m["M7CA"] = mrow.add("M7CA", "pmosHV", 180, 1, 6, "N7A", "VOUT", "VBPC")
    m["M7B"] = mrow.add("M7B", "pmosHV", 180, 2, 6, "AVDD", "N7B", "VBP")
    m["M7CB"] = mrow.add("M7CB", "pmosHV", 180, 1, 6, "N7B", "LDB", "VBPC")
    m["SL"] = mrow.add("SL", "pmosHV", 20, 0.5, 1, "LDB", "VOUT", "LP")
    m["MPRA"] = mrow.add("MPRA", "pmosHV", 45, 2, 3, "AVDD", "VZ", "VBP")
    m["MPRB"] = mrow.add("MPRB", "pmosHV", 45, 2, 3, "AVDD", "RPB", "VBP")
    m["SR"] = mrow.add("SR", "pmosHV", 10, 0.5, 1, "RPB", "VZ", "LP")
    m["MSW"] = mrow.add("MSW", "pmosHV", 10, 0.5, 1, "VZ", "D2", "PD")
    x_end = max(mrow.x, x_cc + 33.0) + 1.0

    rail_avss = Y_PTAP + 0.5
    rail_avdd = Y_NTAP + 0.5

    # ---- wiring: NMOS sources down to the AVSS rail, the rest up to channel 1
    wire(n, rail_or_track(d, "AVSS", rail_avss, ch1))

    # ---- wiring: pair sources up to channel 2, drains and gates down to channel 1
    wire(p, lambda net, point, layer: (ch2 if net == "S" else ch1).drop(net, point, layer))

    # ---- wiring: PMOS sources up to the AVDD rail, the rest down to channel 2
    wire(m, rail_or_track(d, "AVDD", rail_avdd, ch2))

    # ---- risers between the channels
    for net, x in LEFT_RISERS.items():
        link(ch1, ch2, net, x)

    # ---- Cc: top plate X, bottom plate (Metal5) VOUT
    cc_side = 31.6
    y_cc = Y_NMOS
    d.pcell("cmim", {"w": f"{cc_side}u", "l": f"{cc_side}u"}, x_cc, y_cc,
            net_layers={"Metal5": "VOUT", "TopMetal1": "X"})
    y_x = ch1.tracks["X"][0]
    x_xvia = x_cc - 3.2
    d.rect("TopMetal1", x_xvia - 0.82, y_x - 1.0, x_cc + 2.0, y_x + 1.0, "X")
    d.via("Metal2", "TopMetal1", x_xvia, y_x, "X")
    ch1.tracks["X"][1].append(x_xvia)
    y_vo = ch1.tracks["VOUT"][0]
    x_vovia = x_cc - 1.2
    d.rect("Metal5", x_vovia - 0.4, y_vo - 0.4, x_cc, y_vo + 0.4, "VOUT")
    d.via("Metal2", "Metal5", x_vovia, y_vo, "VOUT")
    ch1.tracks["VOUT"][1].append(x_vovia)

    # ---- decoupling caps: top plates AVDD, bottom plates VBP and VBPC, left of the pair
    cap_y = Y_PAIR
    for k, net in enumerate(("VBP", "VBPC")):
        cx = X_START + 2.0 + k * 23.0
        d.pcell("cmim", {"w": "20u", "l": "20u"}, cx, cap_y,
                net_layers={"Metal5": net, "TopMetal1": "AVDD"})
        y_t = ch2.tracks[net][0]
        xv = cx + 20.0 + 1.4
        d.rect("Metal5", cx + 20.0, y_t - 0.4, xv + 0.4, y_t + 0.4, net)
        d.via("Metal2", "Metal5", xv, y_t, net)
        ch2.tracks[net][1].append(xv)
        # top plate up to the AVDD rail on TopMetal1
        xt = cx + 10.0
        d.rect("TopMetal1", xt - 1.0, cap_y + 19.0, xt + 1.0, rail_avdd, "AVDD")

    ch1.close()
    ch2.close()

    # ---- taps and rails
    d.pcell("ptap1", {"w": f"{x_end:.2f}u", "l": "1u"}, 0.0, Y_PTAP)
    d.rect("Metal1", 0.2, Y_PTAP + 0.1, x_end - 0.2, Y_PTAP + 0.9, "AVSS")
    d.rect("Metal2", 0.2, rail_avss - 0.4, x_end - 0.2, rail_avss + 0.4, "AVSS")
    for k in range(int((x_end - 2.0) // 6.0)):
        d.via("Metal1", "Metal2", 1.5 + 6.0 * k, rail_avss, "AVSS", columns=2, rows=1)
    # AVDD well with its tie strip
    d.rect("NWell", X_START - 1.5, Y_PMOS - 3.1, mrow.x, Y_NTAP + 1.7)
    d.pcell("ntap1", {"w": f"{mrow.x - X_START - 0.5:.2f}u", "l": "1u"}, X_START - 0.5, Y_NTAP)
    # lower tie strip (LU.a: every P+ within 20 um of a well tie), strapped up on Metal4
    y_low = Y_PMOS - 2.4
    d.pcell("ntap1", {"w": f"{mrow.x - X_START - 0.5:.2f}u", "l": "1u"}, X_START - 0.5, y_low)
    d.rect("Metal1", X_START - 0.3, y_low + 0.1, mrow.x - 1.2, y_low + 0.9, "AVDD")
    for name in ("MP2", "MP1C", "MPTC", "M7CA", "M7CB", "MPRB"):
        xs = m[name].right + 0.9
        d.rect("Metal4", xs - 0.3, y_low + 0.5, xs + 0.3, rail_avdd, "AVDD")
        d.via("Metal1", "Metal4", xs, y_low + 0.5, "AVDD")
        d.via("Metal1", "TopMetal1", xs, rail_avdd, "AVDD", columns=2, rows=2)
    d.rect("TopMetal1", X_START, rail_avdd - 1.0, mrow.x - 1.0, rail_avdd + 1.0, "AVDD")
    d.rect("Metal2", X_START - 0.4, rail_avdd - 0.4, mrow.x - 1.1, rail_avdd + 0.4, "AVDD")
    # pair well on S, its tie strip above the pair
    y_pt = Y_PAIR + 10.0 + 1.0
    d.rect("NWell", pair_x0, Y_PAIR - 1.4, pair_x1, y_pt + 1.7)
    d.pcell("ntap1", {"w": f"{pair_x1 - pair_x0 - 2.0:.2f}u", "l": "1u"}, pair_x0 + 1.0, y_pt)
    ch2.drop("S", (pair_x1 - 2.0, y_pt + 0.5), "Metal1")
    d.rect("ThickGateOx", -0.5, -0.5, x_end + 0.5, Y_NTAP + 2.5)

    # ---- port stubs to the edges: IREF, PD and LP from the reference on the left, VIN and FB
    # on the right, VOUT on Metal5 from Cc's plate to the right edge
    stubs = {}
    for router, net in ((ch1, "IREF"), (ch1, "PD"), (ch2, "LP")):
        y, xs = router.tracks[net]
        d.rect("Metal2", 0.0, y - TRACK_W / 2, min(xs), y + TRACK_W / 2, net)
        stubs[net] = (0.0, y)
    for net in ("VIN", "FB"):
        y, xs = ch1.tracks[net]
        d.rect("Metal2", max(xs), y - TRACK_W / 2, x_end, y + TRACK_W / 2, net)
        stubs[net] = (x_end, y)
    # the strap starts inside Cc's plate, which reaches 0.6 um past the MIM
    y_vout = Y_NMOS + 15.8
    d.rect("Metal5", x_cc + cc_side - 0.6, y_vout - 5.0, x_end, y_vout + 5.0, "VOUT")
    stubs["VOUT"] = (x_end, y_vout)

    # ---- ports
    d.label("Metal2", 0.5, rail_avss, "AVSS")
    d.label("Metal2", X_START, rail_avdd, "AVDD")
    for net in ("IREF", "PD", "LP", "VIN", "FB"):
        x, y = stubs[net]
        d.label("Metal2", x + (0.1 if x == 0.0 else -0.1), y, net)
    x, y = stubs["VOUT"]
    d.label("Metal5", x - 0.5, y, "VOUT")

def main():
    d = Drawing("refbuf_core")
    draw(d)
    d.write(OUT, "refbuf_core.py")


if __name__ == "__main__":
    main()
