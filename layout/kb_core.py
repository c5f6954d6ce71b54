#!/usr/bin/env python3
# ------------------------------------------------------------------------------
# kb_core.py  hand-placed layout of the line-driver core
# ------------------------------------------------------------------------------
import argparse
import os

import klayout.db as db

# ------------------------------------------------------------------------------
# Layers and dimensions (nm)
# ------------------------------------------------------------------------------
LAYERS = {
    "nwell": (64, 20),  "diff":  (65, 20),  "tap":     (65, 44),
    "poly":  (66, 20),  "licon": (66, 44),  "polyres": (66, 13),
    "li":    (67, 20),  "mcon":  (67, 44),
    "m1":    (68, 20),  "via1":  (68, 44),
    "m2":    (69, 20),  "via2":  (69, 44),  "m2_label": (69, 5),
    "m3":    (70, 20),
    "nsdm":  (93, 44),  "psdm":  (94, 20),  "npc":     (95, 20),
    "lvtn":  (125, 44), "rpm":   (86, 20),
}

SD_END        = 290     # diffusion beyond the outer gate
SD_GAP        = 290     # diffusion between two gates
ISLAND_GAP    = 400
ENDCAP        = 150
TRACK_PITCH   = 600
TRACK_WIDTH   = 300
GATE_TRACK    = 1150    # first gate track below the diffusion
SD_TRACK      = 550     # first source/drain track above the tallest island
BAND_GAP      = 600
COLUMN_HALF   = 130     # m1 column, wide enough to enclose via1
M3_HALF       = 170
CHANNEL_PITCH = 700

RING_MARGIN   = 1500
RING_WIDTH    = 410
GROUP_GAP     = 2500

RES_PITCH     = 600
RES_WIDTH     = 350
RES_HEAD      = 2080    # 2.0 um contact slot and 80 nm of poly beyond it
RES_SEGMENT   = 125000
RES_COUNT     = 64      # four 2000 um resistors of 16 segments each

PORTS = ["VDDL", "VSSL", "VSS", "INP", "INN", "OUT", "VBN", "VBNC", "MODE"]

# ------------------------------------------------------------------------------
# Islands
# ------------------------------------------------------------------------------
# An island is one diffusion: (kind, w, l, source/drain nets, gate nets), in nm.
# Kinds are n, nl (lvt), p, pw (pmos in a well of its own), ntap and gap.
# A dummy gets an island of its own, because one that shared diffusion with a
# device would have a signal terminal and LVS would keep it.


def nmos(w, l, sd, gates):
    return ("n", w, l, sd.split(), gates.split())


def lvt(w, l, sd, gates):
    return ("nl", w, l, sd.split(), gates.split())


def pmos(w, l, sd, gates):
    return ("p", w, l, sd.split(), gates.split())


def dummy(kind, w, l):
    rail = "VDDL" if kind == "p" else "VSS"
    return (kind, w, l, [rail, rail], [rail])


def ntap(h, net):
    return ("ntap", h, 0, [net], [])


def gap(width):
    return ("gap", width, 0, [], [])


# tail sink
# 27 fingers of 7.91 um and 6 of 7.905 um make exactly 261 um on the 5 nm grid.
TAIL_A = [nmos(7910, 2000, "VSSL TAIL " * 9, "VBN " * 17)]
TAIL_B = [nmos(7910, 2000, "VSSL TAIL " * 5 + "VSSL", "VBN " * 10),
          nmos(7905, 2000, "VSSL TAIL " * 3 + "VSSL", "VBN " * 6)]

# input pair, common-centroid quad
PAIR_TOP = [dummy("nl", 5000, 750),
            lvt(5000, 750, "TAIL fold_p TAIL fold_p TAIL fold_n TAIL fold_n TAIL",
                "INP INP INP INP INN INN INN INN"),
            dummy("nl", 5000, 750)]
PAIR_BOTTOM = [dummy("nl", 5000, 750),
               lvt(5000, 750, "TAIL fold_n TAIL fold_n TAIL fold_p TAIL fold_p TAIL",
                   "INN INN INN INN INP INP INP INP"),
               dummy("nl", 5000, 750)]

# nmos mirror and its cascodes, ABBA
MIRROR = [dummy("n", 5000, 1000),
          nmos(5000, 1000, "mid_p VSS mid_n VSS mid_p", "mirror " * 4),
          dummy("n", 5000, 1000),
          nmos(5000, 1000, "mid_p mirror mid_p", "VBNC VBNC"),
          nmos(5000, 1000, "mid_n OUT mid_n", "VBNC VBNC"),
          nmos(5000, 1000, "mid_n OUT mid_n", "VBNC VBNC"),
          nmos(5000, 1000, "mid_p mirror mid_p", "VBNC VBNC"),
          dummy("n", 5000, 1000)]

# folding source replica and cascode gate sink
OTA_BIAS = [nmos(8000, 2000, "rep_mid VSS " * 3, "VBN " * 5),
            nmos(5300, 2000, "rep_mid pbias", "VBNC"),
            nmos(8200, 2000, "pcas VSS pcas", "VBN VBN")]

# followers and sensing devices, lvt
FOLLOWERS = [dummy("nl", 4000, 1000),
             lvt(4000, 1000, "VDDL REFA VDDL REFB VDDL", "INP INP INN INN"),
             dummy("nl", 4000, 1000),
             lvt(1000, 1000, "SENSEP REFA COMPP REFB SENSEP", "INN INN INP INP"),
             dummy("nl", 1000, 1000)]

# follower kick, in a well on REFA
KICK = [("pw", 4000, 4000, ["REFA", "REFA", "REFA"], ["INP", "INP"]), gap(400), ntap(4000, "REFA")]

# follower sinks and bias diode
SINKS = [nmos(2000, 500, "REFA VSS REFB VSS REFA", "NCOMP " * 4),
         nmos(500, 2000, "REFA VSS REFB", "NBIAS NBIAS"),
         nmos(1000, 2000, "NBIAS VSS", "NBIAS")]

# sink diode, boost diode and outputs
OUTPUTS = [nmos(2000, 500, "NCOMP VSS", "NCOMP"),
           nmos(2000, 500, "BOOSTP VSS NOUT", "NOUT NOUT"),
           nmos(2000, 500, "TAIL VSSL TAIL VSSL TAIL", "NOUT " * 4)]

# folding sources, four rows crossed
SOURCE_TOP = [dummy("p", 5000, 4000),
              pmos(5000, 4000, "VDDL fold_p VDDL fold_n VDDL fold_p VDDL fold_n",
                   "pbias " * 7),
              dummy("p", 5000, 4000)]
SOURCE_BOTTOM = [dummy("p", 5000, 4000),
                 pmos(5000, 4000, "VDDL fold_n VDDL fold_p VDDL fold_n VDDL fold_p",
                      "pbias " * 7),
                 dummy("p", 5000, 4000)]

# boost legs, interdigitated, and their diode
BOOST = [dummy("p", 2000, 500),
         pmos(2000, 500, "fold_p VDDL fold_n VDDL fold_p VDDL fold_n VDDL fold_p VDDL fold_n VDDL fold_p",
              "BOOSTP " * 12),
         pmos(2000, 500, "BOOSTP VDDL", "BOOSTP"),
         dummy("p", 2000, 500)]

# cascodes and bias replica
CASCODES = [pmos(5000, 500, "mirror fold_p mirror", "pcas pcas"),
            pmos(5000, 500, "OUT fold_n OUT", "pcas pcas"),
            pmos(2000, 500, "pbias replica", "pcas"),
            pmos(5000, 4000, "VDDL replica VDDL", "pbias pbias"),
            pmos(3000, 15000, "pcas VDDL", "pcas")]

# sensing diodes, sampling diode, mode leg
SAMPLING = [pmos(4000, 250, "VDDL NCOMP VDDL COMPP VDDL NCOMP VDDL", "COMPP " * 6),
            pmos(4000, 250, "NOUT VDDL SENSEP VDDL NOUT", "SENSEP " * 4),
            pmos(4000, 250, "SENSEP LOWPOWER " * 3 + "SENSEP", "SENSEP " * 6),
            pmos(4000, 250, "LOWPOWER VDDL " * 8 + "LOWPOWER", "MODE " * 16),
            pmos(3000, 3000, "VDDL VDDL VDDL", "REFB REFB")]

# ------------------------------------------------------------------------------
# Floorplan
# ------------------------------------------------------------------------------
# Bands from the bottom up, nmos in a p-tap ring and pmos in an n-tap ring. The
# adaptive cell's two bands face each other across the gap between the rings.
GROUPS = [
    ("p", [OTA_BIAS, TAIL_B, TAIL_A, MIRROR,
           PAIR_BOTTOM + [gap(800)] + OUTPUTS,
           PAIR_TOP + [gap(800)] + SINKS,
           FOLLOWERS + [gap(1500)] + KICK]),
    ("n", [BOOST + SAMPLING, CASCODES, SOURCE_BOTTOM, SOURCE_TOP, SOURCE_TOP, SOURCE_BOTTOM]),
]

# channel columns, nearest the rings first
CHANNEL = ["fold_p", "fold_n", "SENSEP", "COMPP", "NOUT", "BOOSTP", "NCOMP", "TAIL",
           "mirror", "REFA", "REFB", "INP", "VSS", "INN", "OUT", "VDDL", "VSSL",
           "VBN", "VBNC", "pbias", "pcas", "MODE", "NBIAS"]


class Drawing:
    def __init__(self):
        self.layout = db.Layout()
        self.layout.dbu = 0.001
        self.top = self.layout.create_cell("kb_core")
        self.index = {name: self.layout.layer(*spec) for name, spec in LAYERS.items()}
        self.tracks = []    # net, y, x of each via1

    def box(self, layer, x1, y1, x2, y2):
        self.top.shapes(self.index[layer]).insert(
            db.Box(min(x1, x2), min(y1, y2), max(x1, x2), max(y1, y2)))

    def square(self, layer, x, y, half):
        self.box(layer, x - half, y - half, x + half, y + half)

    # --------------------------------------------------------------------------
    # Devices
    # --------------------------------------------------------------------------
    def contacts(self, x, y1, y2):
        """licon, li and mcon up a strip; returns the lowest mcon edge"""
        count = (y2 - y1 - 290) // 340 + 1
        span = 340 * count - 170
        start = y1 + (y2 - y1 - span) // 10 * 5
        for k in range(count):
            self.box("licon", x - 85, start + 340 * k, x + 85, start + 340 * k + 170)
        self.box("li", x - 85, start - 80, x + 85, start + span + 80)
        mcount = (span - 170) // 360 + 1
        mspan = 360 * mcount - 190
        mstart = start + (span - mspan) // 10 * 5
        for k in range(mcount):
            self.box("mcon", x - 85, mstart + 360 * k, x + 85, mstart + 360 * k + 170)
        return mstart

    def island(self, x0, y0, spec):
        kind, w, length, sd, gates = spec
        if kind == "ntap":
            self.box("tap", x0, y0, x0 + 410, y0 + w)
            self.box("nsdm", x0 - 125, y0 - 125, x0 + 535, y0 + w + 125)
            return x0 + 410, [("sd", sd[0], x0 + 205, self.contacts(x0 + 205, y0, y0 + w))]
        assert len(sd) == len(gates) + 1
        pins = []
        x_end = x0 + 2 * SD_END + len(gates) * length + (len(gates) - 1) * SD_GAP
        self.box("diff", x0, y0, x_end, y0 + w)
        for i, net in enumerate(sd):
            xc = x0 + 145 + i * (length + SD_GAP)
            pins.append(("sd", net, xc, self.contacts(xc, y0, y0 + w)))

        # gate contacts below the diffusion
        for i, net in enumerate(gates):
            left = x0 + SD_END + i * (length + SD_GAP)
            xc = left + length // 2
            self.box("poly", left, y0 - 535, left + length, y0 + w + ENDCAP)
            if length < 330:
                self.box("poly", xc - 165, y0 - 535, xc + 165, y0 - 265)
            self.box("licon", xc - 85, y0 - 485, xc + 85, y0 - 315)
            self.box("li", xc - 85, y0 - 590, xc + 85, y0 - 210)
            self.box("mcon", xc - 85, y0 - 485, xc + 85, y0 - 315)
            pins.append(("g", net, xc, y0 - 255))
        return x_end, pins

    def band(self, y_base, islands):
        """one row of islands: gate tracks below, source and drain tracks above"""
        gate_nets = list(dict.fromkeys(net for spec in islands for net in spec[4]))
        y0 = y_base + GATE_TRACK + TRACK_PITCH * (len(gate_nets) - 1) + TRACK_WIDTH // 2
        y_top = y0 + max(spec[1] for spec in islands if spec[0] != "gap")
        x = 0
        pins = []
        segments = []    # implant, left, right
        wells = []
        for spec in islands:
            if spec[0] == "gap":
                x += spec[1]
                continue
            x_end, found = self.island(x, y0, spec)
            pins += found
            implant = {"n": "n", "nl": "nl", "p": "p", "pw": "p"}.get(spec[0])
            if implant:
                if segments and segments[-1][0] == implant and segments[-1][2] + ISLAND_GAP == x:
                    segments[-1][2] = x_end
                else:
                    segments.append([implant, x, x_end])
            if spec[0] in ("pw", "ntap"):
                wells += [x, x_end]
            x = x_end + ISLAND_GAP

        # implants, lvt marker and own well
        for implant, left, right in segments:
            layer = "psdm" if implant == "p" else "nsdm"
            self.box(layer, left - 125, y0 - 125, right + 125, y_top + 125)
            if implant == "nl":
                self.box("lvtn", left - 200, y0 - 700, right + 200, y_top + 300)
        if wells:
            self.box("nwell", min(wells) - 400, y0 - 400, max(wells) + 400, y_top + 400)
        self.box("npc", 0, y0 - 600, segments[-1][2], y0 - 200)

        # m1 columns up or down to the tracks
        sd_nets = list(dict.fromkeys(net for role, net, _, _ in pins if role == "sd"))
        gate_y = {net: y0 - GATE_TRACK - TRACK_PITCH * k for k, net in enumerate(gate_nets)}
        sd_y = {net: y_top + SD_TRACK + TRACK_PITCH * k for k, net in enumerate(sd_nets)}
        rows = {}
        for role, net, xc, yc in pins:
            if role == "g":
                track_y = gate_y[net]
                self.box("m1", xc - COLUMN_HALF, track_y - 160, xc + COLUMN_HALF, yc)
            else:
                track_y = sd_y[net]
                self.box("m1", xc - COLUMN_HALF, yc - 60, xc + COLUMN_HALF, track_y + 160)
            self.square("via1", xc, track_y, 75)
            rows.setdefault((net, track_y), []).append(xc)
        for (net, track_y), xs in rows.items():
            self.tracks.append((net, track_y, xs))
        top = y_top + SD_TRACK + TRACK_PITCH * (len(sd_nets) - 1) + TRACK_WIDTH // 2
        return x - ISLAND_GAP, top

    # --------------------------------------------------------------------------
    # Guard rings
    # --------------------------------------------------------------------------
    def ring(self, x1, y1, x2, y2, kind):
        w = RING_WIDTH
        implant = "psdm" if kind == "p" else "nsdm"
        sides = [(x1, y1, x2, y1 + w), (x1, y2 - w, x2, y2),
                 (x1, y1, x1 + w, y2), (x2 - w, y1, x2, y2)]
        for a, b, c, d in sides:
            for layer in ("tap", "li", "m1"):
                self.box(layer, a, b, c, d)
            self.box(implant, a - 125, b - 125, c + 125, d + 125)
            horizontal = c - a > d - b
            for k in range(((c - a if horizontal else d - b) - 2 * w) // 510):
                pos = (a if horizontal else b) + w + 255 + 510 * k
                cx, cy = (pos, (b + d) // 2) if horizontal else ((a + c) // 2, pos)
                self.square("licon", cx, cy, 85)
                self.square("mcon", cx, cy, 85)

    def crossbar(self, x1, x2, y, kind):
        """tap strip across a ring between two bands"""
        self.box("tap", x1, y - 205, x2, y + 205)
        self.box("li", x1, y - 205, x2, y + 205)
        self.box("psdm" if kind == "p" else "nsdm", x1, y - 330, x2, y + 330)
        for k in range((x2 - x1 - 2 * RING_WIDTH) // 510):
            self.square("licon", x1 + RING_WIDTH + 255 + 510 * k, y, 85)

    # --------------------------------------------------------------------------
    # Bias resistor
    # --------------------------------------------------------------------------
    def resistor(self, x0, y0):
        """straight res_high_po_0p35 segments in series; returns both terminals"""
        # The polyres marker spans exactly the body, which Magic extracts as l.
        top = y0 + RES_SEGMENT
        for i in range(RES_COUNT):
            x = x0 + i * RES_PITCH
            self.box("poly", x, y0 - RES_HEAD, x + RES_WIDTH, top + RES_HEAD)
            self.box("polyres", x, y0, x + RES_WIDTH, top)
            for y in (y0 - 2000, top):
                self.box("licon", x + 80, y, x + 270, y + 2000)
                self.box("li", x, y, x + RES_WIDTH, y + 2000)
            if i + 1 < RES_COUNT:
                y = top if i % 2 == 0 else y0 - 2000
                self.box("li", x, y, x + RES_PITCH + RES_WIDTH, y + 2000)
        x_last = x0 + (RES_COUNT - 1) * RES_PITCH
        self.box("rpm", x0 - 200, y0 - RES_HEAD - 200, x_last + 550, top + RES_HEAD + 200)
        self.box("psdm", x0 - 200, y0 - RES_HEAD - 200, x_last + 550, top + RES_HEAD + 200)
        self.box("npc", x0 - 100, y0 - RES_HEAD - 100, x_last + 450, top + RES_HEAD + 100)
        ends = []
        for x in (x0, x_last):
            xc = x + RES_WIDTH // 2
            for k in range(3):
                self.square("mcon", xc, y0 - 1700 + 500 * k, 85)
            ends.append((xc, y0 - 555))
        return ends


# ------------------------------------------------------------------------------
# Assembly
# ------------------------------------------------------------------------------
def build(out):
    draw = Drawing()

    # bands, ring by ring
    rings = []
    bars = []
    rights = []
    y = 0
    for kind, bands in GROUPS:
        bottom = y
        y += RING_WIDTH + RING_MARGIN
        for islands in bands:
            right, top = draw.band(y, islands)
            rights.append(right)
            bars.append((top + BAND_GAP // 2, kind))
            y = top + BAND_GAP
        bars.pop()
        top = y - BAND_GAP + RING_MARGIN + RING_WIDTH
        rings.append((kind, bottom, top))
        y = top + GROUP_GAP

    # guard rings, crossed between bands to keep every diffusion near a tap
    ring_left = -RING_MARGIN - RING_WIDTH
    ring_right = max(rights) + RING_MARGIN + RING_WIDTH
    ring_ties = []
    for kind, bottom, top in rings:
        draw.ring(ring_left, bottom, ring_right, top, kind)
        if kind == "n":
            draw.box("nwell", ring_left - 200, bottom - 200, ring_right + 200, top + 200)
        ring_ties.append(("VSS" if kind == "p" else "VDDL", bottom, top))
    for bar_y, kind in bars:
        draw.crossbar(ring_left, ring_right, bar_y, kind)

    # channel left of the rings, resistor left of the channel
    channel_right = ring_left - 1500
    channel_x = {net: channel_right - CHANNEL_PITCH * k for k, net in enumerate(CHANNEL)}
    res_x = channel_right - CHANNEL_PITCH * len(CHANNEL) - 2000 \
        - (RES_COUNT - 1) * RES_PITCH - RES_WIDTH
    for (net, line_y), (xc, yc) in zip([("NBIAS", -1000), ("VDDL", -1600)],
                                       draw.resistor(res_x, RES_HEAD + 200)):
        draw.box("m1", xc - COLUMN_HALF, line_y - 160, xc + COLUMN_HALF, yc)
        draw.square("via1", xc, line_y, 75)
        draw.tracks.append((net, line_y, [xc]))

    # m2 tracks to their channel columns
    count = {}
    for net, _, _ in draw.tracks:
        count[net] = count.get(net, 0) + 1
    routed = {net for net, n in count.items() if n > 1 or net in PORTS}
    assert routed <= set(channel_x), routed - set(channel_x)
    spans = {}
    for net, track_y, xs in draw.tracks:
        left, right = min(xs) - 160, max(xs) + 160
        if net in routed:
            xc = channel_x[net]
            left, right = min(left, xc - 185), max(right, xc + 185)
            draw.square("via2", xc, track_y, 100)
            if net in PORTS and net not in spans:
                draw.top.shapes(draw.index["m2_label"]).insert(
                    db.Text(net, db.Trans(xc, track_y)))
            low, high = spans.get(net, (track_y, track_y))
            spans[net] = (min(low, track_y), max(high, track_y))
        for tie, low, high in ring_ties:
            if net == tie and low <= track_y <= high:
                draw.square("via1", ring_left + RING_WIDTH // 2, track_y, 75)
        draw.box("m2", left, track_y - TRACK_WIDTH // 2, right, track_y + TRACK_WIDTH // 2)

    # A column with a single via would fall under the met3 minimum area.
    for net, (low, high) in spans.items():
        xc = channel_x[net]
        draw.box("m3", xc - M3_HALF, low - 165, xc + M3_HALF, max(high, low + 500) + 165)

    os.makedirs(os.path.dirname(out) or ".", exist_ok=True)
    draw.layout.write(out)


def render(gds, png):
    import klayout.lay as lay
    view = lay.LayoutView()
    view.set_config("background-color", "#ffffff")
    view.set_config("grid-visible", "false")
    view.load_layout(gds, True)
    view.load_layer_props(os.path.join(os.environ.get("PDK_ROOT", "/opt/pdk"),
                                       "sky130A/libs.tech/klayout/tech/sky130A.lyp"))
    view.max_hier()
    view.zoom_fit()
    view.save_image(png, 900, 1000)


def main():
    parser = argparse.ArgumentParser(description="draw kb_core")
    parser.add_argument("--out", default="build/kb_core.gds")
    parser.add_argument("--png", default="", help="also render the layout to this PNG")
    args = parser.parse_args()
    build(args.out)
    if args.png:
        render(args.out, args.png)


if __name__ == "__main__":
    main()
