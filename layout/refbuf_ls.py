# ---------------------------------------------------------------------------
# refbuf_ls.py: drawn level shifter of donau-refbuf, kit PCells
# ---------------------------------------------------------------------------
# Run: KLAYOUT_PATH=$PDK_ROOT/ihp-sg13g2/libs.tech/klayout klayout -zz -r layout/refbuf_ls.py
# (make gds-refbuf_ls). Writes build/gds/refbuf_ls.gds.

import os
import sys

import pya

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
from draw import TRACK_PITCH, Drawing, Router, Row, dbu, rail_riser  # noqa: E402

OUT = os.environ.get("REFBUF_LS_GDS", "build/gds/refbuf_ls.gds")

# ---------------------------------------------------------------------------
# Floorplan, um: rows from the bottom
# ---------------------------------------------------------------------------
Y_PTAP = 0.03           # substrate tie strip under the AVSS rail, outside ThickGateOx
Y_ROW = 2.4             # every device of the row, gates on top
Y_TGO = 1.35            # ThickGateOx starts here in the row, clear of the tie strip
Y_CH = 8.0              # channel: first track
Y_PULL = 13.4           # the three long pull devices, bottom one
PULL_PITCH = 0.8
X_PULL = 1.0            # their origin; their NWell starts 0.62 left of it
X_TGO = 5.4             # ThickGateOx to the right of the thin-oxide devices
X_NROW = 5.8            # thick-oxide NMOS row
NW_HV = 0.62            # NWell over P+ and space to N+, thick oxide

# Each track's neighbours swing the same way on both edges (B, OUTB and IN rise while A, INB
# and OUT fall), and A is kept off B: with A beside B the extracted delay was 7% to 11% longer.
CH = ["OUTB", "B", "IN", "INB", "A", "OUT"]

# thin-oxide corner: DVDD tie, XMPI in its own well, XMNI beside it
X_DTAP = 0.5
X_MPI = 2.3
X_MNI = 4.1
X_INB = 3.35            # INB riser in the gap between XMPI and XMNI
X_IN = 4.0              # IN gate contact and riser


# ---------------------------------------------------------------------------
# Thin-oxide MOS: the gate finger is too short for a contact over it
# ---------------------------------------------------------------------------
def name(d, text, x, y):
    """Device name on the text layer, for the plot."""
    d.top.shapes(d.ly.layer(63, 0)).insert(pya.Text(text, dbu(x), dbu(y)))


def thin_mos(d, text, kind, w, x, y, a, b):
    """One 0.13 um device, strips a (left) and b (right) on Metal1 only, no gate bar."""
    cell, _ = d.pcell(kind, {"w": f"{w}u", "l": "0.13u", "ng": 1}, x, y)
    name(d, text, x + 0.4, y + w / 2)
    d.record("Metal1", a, pya.Box(dbu(x + 0.07), dbu(y), dbu(x + 0.23), dbu(y + w)))
    d.record("Metal1", b, pya.Box(dbu(x + 0.58), dbu(y), dbu(x + 0.74), dbu(y + w)))
    return cell


def draw_thin(d, ch):
    # DVDD tie and XMPI share their own well
    d.pcell("ntap1", {"w": "1u", "l": "1u"}, X_DTAP, Y_ROW)
    d.rect("Metal1", X_DTAP + 0.08, Y_ROW + 0.03, X_DTAP + 0.92, Y_ROW + 0.97, "DVDD")
    thin_mos(d, "XMPI", "pmos", 1.12, X_MPI, Y_ROW, "DVDD", "INB")
    thin_mos(d, "XMNI", "nmos", 0.74, X_MNI, Y_ROW, "INB", "AVSS")
    d.rect("NWell", X_DTAP - 0.24, Y_ROW - 0.31, X_MPI + 0.81 + 0.31, Y_ROW + 1.12 + 0.31)

    # DVDD: tie to XMPI's source, stub to the left edge
    y_dv = Y_ROW + 0.5
    d.rect("Metal1", X_DTAP + 0.8, y_dv - 0.15, X_MPI + 0.23, y_dv + 0.15, "DVDD")
    d.via("Metal1", "Metal2", X_DTAP + 0.5, y_dv, "DVDD")
    d.rect("Metal2", 0.0, y_dv - 0.2, X_DTAP + 0.7, y_dv + 0.2, "DVDD")
    d.label("Metal2", 0.1, y_dv, "DVDD")

    # INB: the two drains, then up to its track
    y_inb = Y_ROW + 0.37
    d.rect("Metal1", X_MPI + 0.58, y_inb - 0.17, X_MNI + 0.23, y_inb + 0.17, "INB")
    ch.drop("INB", (X_INB, y_inb), "Metal1")

    # XMNI's source down to the tie strip
    d.rect("Metal1", X_MNI + 0.58, Y_PTAP + 0.5, X_MNI + 0.74, Y_ROW + 0.3, "AVSS")

    # IN: one poly bar over both gates, contact between them
    y_bar = Y_ROW + 1.22
    d.rect("GatPoly", X_MPI + 0.34, y_bar, X_MNI + 0.47, y_bar + 0.5)
    d.rect("GatPoly", X_MNI + 0.34, Y_ROW + 0.9, X_MNI + 0.47, y_bar + 0.1)
    y_in = y_bar + 0.25
    d.rect("Cont", X_IN - 0.08, y_in - 0.08, X_IN + 0.08, y_in + 0.08)
    d.rect("Metal1", X_IN - 0.18, y_in - 0.18, X_IN + 0.18, y_in + 0.18, "IN")
    ch.drop("IN", (X_IN, y_in), "Metal1")


# ---------------------------------------------------------------------------
# Long pull devices: three in series, one poly sheet on AVSS
# ---------------------------------------------------------------------------
def draw_pull(d, x_gate):
    """XMW1 (bottom) to XMW3 (top), 0.15 um x 100 um each, joined at alternate ends."""
    nets = [("A", "W1"), ("W2", "W1"), ("W2", "AVDD")]      # (left end, right end)
    for k, (left, right) in enumerate(nets):
        y = Y_PULL + k * PULL_PITCH
        d.pcell("pmosHV", {"w": "0.15u", "l": "100u", "ng": 1}, X_PULL, y)
        name(d, f"XMW{k + 1}", X_PULL + 50.0, y + 0.15)
        for net, x0 in ((left, X_PULL + 0.07), (right, X_PULL + 100.51)):
            d.record("Metal1", net, pya.Box(dbu(x0), dbu(y + 0.02), dbu(x0 + 0.16), dbu(y + 0.28)))
    top = Y_PULL + 2 * PULL_PITCH
    x_right = X_PULL + 100.59

    # series joins; A's landing is widened to the minimum Metal1 area
    d.rect("Metal1", X_PULL, Y_PULL - 0.05, X_PULL + 0.3, Y_PULL + 0.3, "A")
    y_mid = Y_PULL + PULL_PITCH
    d.rect("Metal1", X_PULL + 0.07, y_mid + 0.02, X_PULL + 0.23, top + 0.28, "W2")
    d.rect("Metal1", x_right - 0.08, Y_PULL + 0.02, x_right + 0.08, y_mid + 0.28, "W1")

    # the gates: poly between the devices, a tab down to a contact
    d.rect("GatPoly", X_PULL + 0.37, Y_PULL, X_PULL + 100.37, top + 0.3)
    d.rect("GatPoly", x_gate - 0.2, Y_PULL - 0.65, x_gate + 0.2, Y_PULL)
    y_g = Y_PULL - 0.4
    d.rect("Cont", x_gate - 0.08, y_g - 0.08, x_gate + 0.08, y_g + 0.08)
    d.rect("Metal1", x_gate - 0.18, y_g - 0.18, x_gate + 0.18, y_g + 0.18, "AVSS")
    return (X_PULL + 0.15, Y_PULL + 0.15), (x_right, top + 0.15), (x_gate, y_g)


# ---------------------------------------------------------------------------
# Cell
# ---------------------------------------------------------------------------
def draw(d):
    ch = Router(d)
    for k, net in enumerate(CH):
        ch.track(net, Y_CH + k * TRACK_PITCH)

    draw_thin(d, ch)

    # Sizes as in spice/; their reasons stand beside the devices there.

    # ---- thick-oxide NMOS: input pair, hold, capacitor, output pull-downs
    nrow = Row(d, X_NROW, Y_ROW, "top")
    n = {}
    n["XMN1"] = nrow.add("XMN1", "nmosHV", 4, 0.45, 1, "AVSS", "A", "IN")
    n["XMN2"] = nrow.add("XMN2", "nmosHV", 8, 0.45, 2, "AVSS", "B", "INB")
    n["XMN3"] = nrow.add("XMN3", "nmosHV", 0.5, 1, 1, "AVSS", "B", "A")
    n["XCB"] = nrow.add("XCB", "nmosHV", 1, 1, 1, "AVSS", "AVSS", "B")
    n["XMNO"] = nrow.add("XMNO", "nmosHV", 2, 0.5, 1, "AVSS", "OUT", "B")
    n["XMNB"] = nrow.add("XMNB", "nmosHV", 0.5, 0.5, 1, "AVSS", "OUTB", "A")

    # ---- thick-oxide PMOS in the AVDD well: latch, capacitor, output pull-ups
    x_well = nrow.x + 0.4
    prow = Row(d, x_well + 0.6, Y_ROW, "top")
    p = {}
    p["XMP1"] = prow.add("XMP1", "pmosHV", 0.5, 1, 1, "AVDD", "A", "B")
    p["XMP2"] = prow.add("XMP2", "pmosHV", 1, 0.5, 1, "AVDD", "B", "A")
    p["XCA"] = prow.add("XCA", "pmosHV", 1, 1, 1, "AVDD", "AVDD", "A")
    p["XMPO"] = prow.add("XMPO", "pmosHV", 4, 0.5, 1, "AVDD", "OUT", "B")
    p["XMPB"] = prow.add("XMPB", "pmosHV", 1, 0.5, 1, "AVDD", "OUTB", "A")
    x_well_end = p["XMPB"].right + NW_HV + 0.2

    # ---- pull devices above the channel, their gate riser right of the row
    x_end = X_PULL + 101.36
    x_gate = prow.x + 3.0
    a_end, avdd_end, gate = draw_pull(d, x_gate)

    # ---- rails
    y_ntap = Y_PULL + 2 * PULL_PITCH + 1.3
    y_top = y_ntap + 1.0 + NW_HV
    rail_avss = Y_PTAP + 0.5
    rail_avdd = y_ntap + 0.7

    # ---- wiring: NMOS sources down to the tie strip on Metal1, the rest up to the channel
    for mos in n.values():
        for term in ("a", "b"):
            idx = [i for i in range(mos.ng + 1) if (i % 2 == 0) == (term == "a")]
            if mos.nets[term] == "AVSS":
                for i in idx:
                    x0, x1 = mos.strips[i]
                    d.rect("Metal1", x0, Y_PTAP + 0.5, x1, Y_ROW + 0.3, "AVSS")
            else:
                ch.drop(mos.nets[term], mos.access(term), "Metal2")
        ch.drop(mos.nets["g"], mos.access("g"), "Metal1")

    # ---- wiring: PMOS sources up to the AVDD rail, the rest up to the channel
    for mos in p.values():
        for term in ("a", "b"):
            if mos.nets[term] == "AVDD":
                rail_riser(d, "AVDD", mos.access(term), rail_avdd, "Metal2")
            else:
                ch.drop(mos.nets[term], mos.access(term), "Metal2")
        ch.drop(mos.nets["g"], mos.access("g"), "Metal1")

    # ---- wiring: the pull chain's ends and gates
    ch.drop("A", a_end, "Metal1")
    d.rect("Metal1", avdd_end[0] - 0.08, avdd_end[1], avdd_end[0] + 0.08, y_ntap + 0.5, "AVDD")
    rail_riser(d, "AVSS", gate, rail_avss, "Metal1")

    # ---- stubs on the cell's edges
    ch.tracks["IN"][1].append(0.25)
    ch.tracks["OUT"][1].append(x_end - 0.25)
    ch.tracks["OUTB"][1].append(x_end - 0.25)
    ch.close()

    # ---- substrate ties and AVSS rail, full width
    d.pcell("ptap1", {"w": f"{x_end - 0.4:.2f}u", "l": "1u"}, 0.2, Y_PTAP)
    d.rect("Metal1", 0.3, Y_PTAP + 0.1, x_end - 0.3, Y_PTAP + 0.9, "AVSS")
    d.rect("Metal2", 0.0, 0.0, x_end, Y_PTAP + 0.97, "AVSS")
    for k in range(int((x_end - 2.0) // 6.0) + 1):
        d.via("Metal1", "Metal2", 1.0 + 6.0 * k, rail_avss, "AVSS", columns=2, rows=1)

    # ---- AVDD well: PMOS row, channel above it, pull devices; tie strip and rail on top
    d.rect("NWell", x_well, Y_ROW - NW_HV, x_well_end, Y_PULL)
    d.rect("NWell", X_PULL - NW_HV, Y_PULL - NW_HV, x_end, y_top)
    d.pcell("ntap1", {"w": f"{x_end - X_PULL - NW_HV:.2f}u", "l": "1u"}, X_PULL, y_ntap)
    d.rect("Metal1", X_PULL + 0.1, y_ntap + 0.1, x_end - NW_HV - 0.1, y_ntap + 0.9, "AVDD")
    d.rect("Metal2", 0.0, y_ntap + 0.35, x_end, y_top, "AVDD")
    for k in range(int((x_end - X_PULL - 2.0) // 6.0) + 1):
        d.via("Metal1", "Metal2", X_PULL + 0.8 + 6.0 * k, rail_avdd, "AVDD", columns=2, rows=1)

    # ---- thick oxide: the row right of the thin devices, and the pull devices' band
    d.rect("ThickGateOx", X_TGO, Y_TGO, x_end, y_top)
    d.rect("ThickGateOx", X_PULL - NW_HV, Y_PULL - NW_HV, x_end, y_top)

    # ---- ports
    d.label("Metal2", 0.1, rail_avss, "AVSS")
    d.label("Metal2", 0.1, rail_avdd, "AVDD")
    d.label("Metal2", 0.1, ch.tracks["IN"][0], "IN")
    d.label("Metal2", x_end - 0.1, ch.tracks["OUT"][0], "OUT")
    d.label("Metal2", x_end - 0.1, ch.tracks["OUTB"][0], "OUTB")


def main():
    d = Drawing("refbuf_ls")
    draw(d)
    box = d.top.bbox()
    print(f"refbuf_ls: {box.width() / 1000:.2f} um x {box.height() / 1000:.2f} um, "
          f"origin ({box.left / 1000:.2f}, {box.bottom / 1000:.2f})")
    d.write(OUT, "refbuf_ls.py")


if __name__ == "__main__":
    main()
