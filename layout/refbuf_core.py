# ---------------------------------------------------------------------------
# refbuf_core.py: drawn core of donau-refbuf, kit PCells
# ---------------------------------------------------------------------------
# Run: KLAYOUT_PATH=$PDK_ROOT/ihp-sg13g2/libs.tech/klayout klayout -zz -r layout/refbuf_core.py
# (make gds). Writes build/gds/refbuf_core.gds.

import os
import sys

import pya

OUT = os.environ.get("REFBUF_GDS", "build/gds/refbuf_core.gds")

# ---------------------------------------------------------------------------
# Layers
# ---------------------------------------------------------------------------
LAYERS = {
    "Activ": (1, 0), "GatPoly": (5, 0), "Cont": (6, 0), "Metal1": (8, 0),
    "pSD": (14, 0), "Metal2": (10, 0), "Metal3": (30, 0), "Metal4": (50, 0),
    "Metal5": (67, 0), "NWell": (31, 0), "ThickGateOx": (44, 0),
    "TopMetal1": (126, 0),
}
LABEL = {"Metal1": (8, 25), "Metal2": (10, 25), "Metal3": (30, 25), "TopMetal1": (126, 25)}
VIA_LAYERS = ("Metal1", "Metal2", "Metal3", "Metal4", "Metal5", "TopMetal1")

# routing widths and pitches, um
TRACK_W     = 0.30      # under 0.39: no wide-line space on Metal2
TRACK_PITCH = 0.80
RISER_W     = 0.30
BAR_H       = 0.70      # two Via1 rows on a strip
GAP         = 1.60      # device to device, beside the gate bar's end


def dbu(value):
    return int(round(value * 1000))


# ---------------------------------------------------------------------------
# Drawing with net bookkeeping
# ---------------------------------------------------------------------------
class Drawing:
    def __init__(self, name):
        self.ly = pya.Layout()
        self.ly.technology_name = "sg13g2"
        self.ly.dbu = 0.001
        self.top = self.ly.create_cell(name)
        self.layer = {k: self.ly.layer(*v) for k, v in LAYERS.items()}
        self.nets = {}          # (layer, net) -> Region, for the short check
        self.vias = {}

    def record(self, layer, net, box):
        if net is not None and layer in VIA_LAYERS:
            self.nets.setdefault((layer, net), pya.Region()).insert(box)

    def rect(self, layer, x0, y0, x1, y1, net=None):
        box = pya.Box(dbu(min(x0, x1)), dbu(min(y0, y1)), dbu(max(x0, x1)), dbu(max(y0, y1)))
        self.top.shapes(self.layer[layer]).insert(box)
        self.record(layer, net, box)
        return box

    def pcell(self, name, params, x, y, rot=0, net_layers=None):
        cell = self.ly.create_cell(name, "SG13_dev", params)
        if cell is None:
            raise RuntimeError(f"PCell {name} not found: is KLAYOUT_PATH set to the kit's klayout folder?")
        trans = pya.Trans(rot, False, dbu(x), dbu(y))
        self.top.insert(pya.CellInstArray(cell.cell_index(), trans))
        for layer, net in (net_layers or {}).items():
            it = cell.begin_shapes_rec(self.layer[layer])
            while not it.at_end():
                if not it.shape().is_text():
                    self.record(layer, net, it.shape().bbox().transformed(it.trans()).transformed(trans))
                it.next()
        return cell, trans

    def via(self, bottom, top_layer, x, y, net, columns=1, rows=1):
        params = {"b_layer": bottom, "t_layer": top_layer, "vn_columns": columns, "vn_rows": rows}
        if top_layer == "TopMetal1":
            params.update({"vt1_columns": 1, "vt1_rows": 1})
        key = tuple(sorted(params.items()))
        if key not in self.vias:
            self.vias[key] = self.ly.create_cell("via_stack", "SG13_dev", params)
        cell = self.vias[key]
        trans = pya.Trans(0, False, dbu(x), dbu(y))
        self.top.insert(pya.CellInstArray(cell.cell_index(), trans))
        start = VIA_LAYERS.index(bottom)
        stop = VIA_LAYERS.index(top_layer)
        # pads: a bare via's landing (0.2 x 0.29 um) is under the minimum metal area
        for layer in VIA_LAYERS[start + 1:min(stop + 1, 5)]:
            self.rect(layer, x - 0.2, y - 0.2, x + 0.2, y + 0.2, net)
        for layer in VIA_LAYERS[start:stop + 1]:
            it = cell.begin_shapes_rec(self.layer[layer])
            while not it.at_end():
                self.record(layer, net, it.shape().bbox().transformed(it.trans()).transformed(trans))
                it.next()
        return cell.bbox().transformed(trans)

    def label(self, layer, x, y, text):
        self.top.shapes(self.ly.layer(*LABEL[layer])).insert(pya.Text(text, dbu(x), dbu(y)))

    def check_shorts(self):
        """Two nets touching or closer than the minimum space on one metal: stop."""
        space = {"Metal1": 0.18, "Metal2": 0.21, "Metal3": 0.21, "Metal4": 0.21,
                 "Metal5": 0.21, "TopMetal1": 1.64}
        found = []
        for layer in VIA_LAYERS:
            keys = [k for k in self.nets if k[0] == layer]
            for i, a in enumerate(keys):
                grown = self.nets[a].merged().sized(dbu(space[layer]) - 1)
                for b in keys[i + 1:]:
                    hit = grown & self.nets[b]
                    if not hit.is_empty():
                        found.append(f"{layer}: {a[1]} and {b[1]} near {hit.bbox()}")
        return found


# ---------------------------------------------------------------------------
# MOS device from a kit PCell, fingers strapped, gate bar drawn
# ---------------------------------------------------------------------------
class Mos:
    """One kit MOS. Even source/drain strips are terminal a, odd ones b.

    The PCell leaves strips and gate fingers unjoined: a and b get a Metal2 bar
    each across the fingers, the gates a poly bar with contacts above (gate="top")
    or below (gate="bottom") the active area.
    """

    def __init__(self, d, name, kind, w, l, ng, x, y, a, b, g, gate="top"):
        self.d, self.name = d, name
        self.w, self.l, self.ng = w, l, ng
        self.x, self.y = x, y
        self.h = w / ng
        self.nets = {"a": a, "b": b, "g": g}
        self.gate = gate
        params = {"w": f"{w}u", "l": f"{l}u", "ng": ng}
        self.cell, _ = d.pcell(kind, params, x, y)
        self.strips = self.read_strips()
        self.width = self.strips[-1][1] + 0.07 - x
        self.draw_straps()
        self.draw_gate()

    def read_strips(self):
        strips = []
        it = self.cell.begin_shapes_rec(self.d.layer["Metal1"])
        while not it.at_end():
            box = it.shape().bbox().transformed(it.trans())
            strips.append((box.left / 1000 + self.x, box.right / 1000 + self.x))
            it.next()
        strips = sorted(set(strips))
        if len(strips) != self.ng + 1:
            raise RuntimeError(f"{self.name}: {len(strips)} strips for ng={self.ng}")
        for i, (x0, x1) in enumerate(strips):
            self.d.record("Metal1", self.net_of_strip(i),
                          pya.Box(dbu(x0), dbu(self.y), dbu(x1), dbu(self.y + self.h)))
        return strips

    def net_of_strip(self, i):
        return self.nets["a"] if i % 2 == 0 else self.nets["b"]

    def strip_x(self, i):
        return 0.5 * (self.strips[i][0] + self.strips[i][1])

    def bar_y(self, term):
        """Centre of terminal a's bar (low) or b's bar (high); one row of vias when short."""
        if self.h < 2.4:
            return self.y + 0.5 * self.h
        return self.y + 0.65 if term == "a" else self.y + self.h - 0.65

    def draw_straps(self):
        rows = 2 if self.h >= 2.4 else 1
        for term in ("a", "b"):
            idx = [i for i in range(self.ng + 1) if (i % 2 == 0) == (term == "a")]
            yc = self.bar_y(term)
            for i in idx:
                self.d.via("Metal1", "Metal2", self.strip_x(i), yc, self.nets[term], rows=rows)
            if len(idx) > 1:
                x0 = self.strip_x(idx[0]) - 0.1
                x1 = self.strip_x(idx[-1]) + 0.1
                self.d.rect("Metal2", x0, yc - BAR_H / 2, x1, yc + BAR_H / 2, self.nets[term])

    def draw_gate(self):
        top = self.y + self.h
        polys = [(self.strips[i][1] + 0.11, self.strips[i + 1][0] - 0.11) for i in range(self.ng)]
        x0, x1 = self.x - 0.85, polys[-1][1]
        if self.gate == "top":
            p0, p1 = top + 0.10, top + 0.60
        else:
            p0, p1 = self.y - 0.60, self.y - 0.10
        self.d.rect("GatPoly", x0, p0, x1, p1)
        yc = 0.5 * (p0 + p1)
        self.gate_y = yc
        xs = [self.x - 0.60]
        self.d.rect("Cont", xs[0] - 0.08, yc - 0.08, xs[0] + 0.08, yc + 0.08)
        for g0, g1 in polys:
            n = max(1, int((g1 - g0 - 0.14) // 0.36))
            span = (n - 1) * 0.36
            xc = 0.5 * (g0 + g1)
            for k in range(n):
                cx = xc - span / 2 + k * 0.36
                self.d.rect("Cont", cx - 0.08, yc - 0.08, cx + 0.08, yc + 0.08)
                xs.append(cx)
        self.d.rect("Metal1", min(xs) - 0.13, yc - 0.13, max(xs) + 0.13, yc + 0.13, self.nets["g"])

    def access(self, term, k=0):
        """(x, y) of a Metal2 point of terminal a or b (its k-th strip), or of the gate bar's end."""
        if term == "g":
            return self.x - 0.60, self.gate_y
        idx = [i for i in range(self.ng + 1) if (i % 2 == 0) == (term == "a")]
        return self.strip_x(idx[k]), self.bar_y(term)

    @property
    def right(self):
        return self.x + self.width


# ---------------------------------------------------------------------------
# Wires
# ---------------------------------------------------------------------------
class Router:
    """Named horizontal Metal2 tracks and vertical Metal3 risers."""

    def __init__(self, d):
        self.d = d
        self.tracks = {}        # net -> (y, [x...])

    def track(self, net, y):
        self.tracks.setdefault(net, [y, []])
        if abs(self.tracks[net][0] - y) > 1e-6:
            raise RuntimeError(f"net {net} has two tracks")

    def riser(self, net, x, y_from, y_to, start="Metal2", end="Metal2"):
        y0, y1 = sorted((y_from, y_to))
        self.d.rect("Metal3", x - RISER_W / 2, y0 - 0.15, x + RISER_W / 2, y1 + 0.15, net)
        self.d.via(start, "Metal3", x, y_from, net)
        self.d.via(end if end != "Metal3" else "Metal2", "Metal3", x, y_to, net)

    def drop(self, net, point, from_layer="Metal2"):
        """Riser from a device's Metal2 point (or Metal1 gate bar) to the net's track."""
        x, y = point
        yt = self.tracks[net][0]
        self.riser(net, x, y, yt, start=from_layer)
        self.tracks[net][1].append(x)

    def close(self):
        for net, (y, xs) in self.tracks.items():
            if xs:
                self.d.rect("Metal2", min(xs) - 0.25, y - TRACK_W / 2, max(xs) + 0.25, y + TRACK_W / 2, net)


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


class Row:
    """Devices placed left to right from x, each with its gate bar's end before it."""

    def __init__(self, d, x, y, gate):
        self.d, self.x, self.y, self.gate = d, x, y, gate
        self.devices = {}

    def add(self, name, kind, w, l, ng, a, b, g, gap=GAP):
        mos = Mos(self.d, name, kind, w, l, ng, self.x + 0.85, self.y, a, b, g, self.gate)
        self.devices[name] = mos
        # device name on the text layer, for the plot
        self.d.top.shapes(self.d.ly.layer(63, 0)).insert(
            pya.Text(name, dbu(mos.x + mos.width / 2), dbu(self.y + mos.h / 2)))
        self.x = mos.right + gap
        return mos


def track_y(channel, first, net):
    return first + channel.index(net) * TRACK_PITCH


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

    # ---- wiring: NMOS sources down to the AVSS rail, the rest up to channel 1
    rail_avss = Y_PTAP + 0.5
    rail_avdd = Y_NTAP + 0.5

    def nmos_route(net, point, layer):
        if net == "AVSS":
            rail_riser(d, net, point, rail_avss, layer)
        else:
            ch1.drop(net, point, layer)

    # ---- wiring: pair sources up to channel 2, drains and gates down to channel 1
    def pair_route(net, point, layer):
        (ch2 if net == "S" else ch1).drop(net, point, layer)

    # ---- wiring: PMOS sources up to the AVDD rail, the rest down to channel 2
    def pmos_route(net, point, layer):
        if net == "AVDD":
            rail_riser(d, net, point, rail_avdd, layer)
        else:
            ch2.drop(net, point, layer)

    wire(n, nmos_route)
    wire(p, pair_route)
    wire(m, pmos_route)

    # ---- risers between the channels
    for net, x in LEFT_RISERS.items():
        link(ch1, ch2, net, x)

    # ---- Cc: top plate X, bottom plate (Metal5) VOUT
    y_cc = Y_NMOS
    d.pcell("cmim", {"w": "31.6u", "l": "31.6u"}, x_cc, y_cc,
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

    # ---- ports
    d.label("Metal2", 0.5, rail_avss, "AVSS")
    d.label("Metal2", X_START, rail_avdd, "AVDD")
    for net in ("VIN", "FB", "VOUT", "IREF", "PD"):
        y, xs = ch1.tracks[net]
        d.label("Metal2", min(xs), y, net)
    y, xs = ch2.tracks["LP"]
    d.label("Metal2", min(xs), y, "LP")


def wire(devices, route):
    for mos in devices.values():
        for term in ("a", "b", "g"):
            layer = "Metal1" if term == "g" else "Metal2"
            route(mos.nets[term], mos.access(term), layer)


def rail_riser(d, net, point, y_rail, layer):
    x, y = point
    d.rect("Metal3", x - RISER_W / 2, min(y, y_rail) - 0.15, x + RISER_W / 2, max(y, y_rail) + 0.15, net)
    d.via(layer, "Metal3", x, y, net)
    d.via("Metal2", "Metal3", x, y_rail, net)


def link(lower, upper, net, x):
    y0 = lower.tracks[net][0]
    y1 = upper.tracks[net][0]
    d = lower.d
    d.rect("Metal3", x - RISER_W / 2, y0 - 0.15, x + RISER_W / 2, y1 + 0.15, net)
    d.via("Metal2", "Metal3", x, y0, net)
    d.via("Metal2", "Metal3", x, y1, net)
    lower.tracks[net][1].append(x)
    upper.tracks[net][1].append(x)


def main():
    d = Drawing("refbuf_core")
    draw(d)
    errors = d.check_shorts()
    if errors:
        sys.stderr.write("refbuf_core.py: nets too close:\n  " + "\n  ".join(errors) + "\n")
        sys.exit(1)
    os.makedirs(os.path.dirname(OUT) or ".", exist_ok=True)
    d.ly.write(OUT)


if __name__ == "__main__":
    main()
