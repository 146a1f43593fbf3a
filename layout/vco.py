"""Layout of the HEIPL VCO core `vco`: its V-to-I converter, three-stage starved ring and clock buffer (SKY130, gdstk).

    python3 layout/vco.py [OUT.gds]        (make gds: build/layout/vco.gds)

The devices and their nets are read from the schematic (circuits/vco.spice, v2i.spice, ring.spice, buf.spice),
so that the drawing and the netlist cannot part. What is drawn by hand here is the floorplan and the ring's
wiring. Bands, bottom to top:

- the V2I's resistors (each a chain of the schematic's segments, drawn as one serpentine) and its vref
  capacitor; its n devices: the tails in ABBA about their reference diode, the input pair in ABBA, each group
  between dummies; its p devices: the ib_v2i mirror symmetric about its middle, the pin mirror in ABBA pairs,
  between dummies;
- a row drawn upside down (gates down): each stage's starving PMOS under its stage, the V2I's vbp diode (1:1
  with them, split alike) beside them, the ring's enable inverter and the buffer's p devices;
- the stage rows: for each stage a p row and an n row (drawn upside down) of aligned columns, the assist pair,
  the switch pair, the stop-state device and the load inverter (stage 3's is the buffer's input inverter);
  three identical stages in line, a dummy column at each end shaped like the neighbour that the other stages
  see there. The diffusions' gate-side edges are aligned on a gate strip between the two rows;
- each stage's starving NMOS and enable device over its stage, the V2I's vbn diode and its copy (1:1 with
  them) beside them, the ring's enable inverter and the buffer's n devices.

The ring's nodes are wired by hand and short (Hazard 2: their wiring is part of each node's load): every
gate on a node reaches one metal-2 piece on the gate strip's one line, every drain one metal-2 line along
its row's gate-side edge, and one metal-3 riser between the stop-state and load columns joins the three and
carries, by a metal-4 neck, the node's capacitor, which stands over the n row beside it. Node ring's gates at
stage 1 join the rest of it by a metal-4 wrap over the gate strip. Every other net follows the pump's scheme
(layout/cp.py): gates leave at the top of a row and sources and drains at the bottom (the other way in a row
drawn upside down), as metal-1 stubs into the channel between bands; in a channel each net has one metal-2
track for the stubs from below and one for those from above, the stages' own nets (sp, se, sn) share one
height, and a net on more than one track has one vertical metal-3 trunk; each capacitor plate has a trunk
to the nearest track of its net. Every port is labelled on its trunk in the top cell.

The devices, tap rings, capacitors and resistors are layout/devices.py's primitives; drawn here are rows of
devices at given x (placed_row, devices_at), tap strips on three sides (tap_u), rows drawn upside down and
the ring's capacitors with their necks (ring_cap).
"""
from __future__ import annotations

import re
import sys
from pathlib import Path

import gdstk

import devices
from devices import (write, CT, DEV_GAP, KEEPOUT_M3, LAYER, RING_GAP, RING_W, SD_END, SD_IN, Pins, _kind, _lvt,
                     cut, merged, mos, parse_token, read_schematic, rect, row, snap,
                     tap_ring)

ROOT = Path(__file__).resolve().parent.parent
SCHEMATIC = [ROOT / "circuits" / f for f in ("vco.spice", "v2i.spice", "ring.spice", "buf.spice")]
PORTS = "vctrl ib_v2i en clk_out vdd vss".split()

# ---- the wiring scheme's sizes (um), as layout/cp.py ----
TRACK_W = 0.30    # metal-2 track: encloses via1 (0.055/0.085) and via2 (0.04/0.085)
TRACK_PITCH = 0.48
TRUNK_W = 0.40    # metal-3 trunk: encloses via2 0.2 by 0.065+
TRUNK_PITCH = 0.75
CH_MARGIN = 0.60  # channel edge to first track (stub ends, ring metal)
TRACK_END = 0.30  # a track's metal past its last stub or trunk
STAGE = re.compile(r"\.XS[123]\.")

# ---- the ring ----
NODES = ["XRING.n1", "XRING.n2", "ring"]          # stage k's output, k = 1, 2, 3 (the input of stage k + 1)
RISER_GAP = 0.9    # between a stage's stop-state column and its load column: the node's metal-3 riser
COL_GAP = 0.45     # between the stage rows' columns: diffusion 0.27, lvt to other gates 0.36 (lvtn.3a)
PAD_TO_LINE = 0.30  # a gate pad's edge to the centre of the gate strip's line (via pads 0.14 apart)
WRAP_W = 0.40      # the ring node's metal-4 wrap: encloses via3 0.2 by 0.065+
DRAIN_Y = 0.175    # drain lines' centre inside the diffusions' gate-side edge: within the 0.42 um strips


def slot(net):
    """The track key of a net: the stages' own nets share one (XRING.XS1.sp, XRING.XS2.sp ...)."""
    return STAGE.sub(".XS*.", net)


def width(tok, devs):
    """Drawn width of a row token's diffusion."""
    model, wf, l, nf, *_ = parse_token(tok, devs)
    return 2 * SD_END + nf * l + (nf - 1) * SD_IN


# ------------------------------------------------------------------ floorplan
def abba(a, b, n):
    """Single fingers of two devices of n fingers each, in ABBA groups: A0 B0 B1 A1 A2 B2 B3 A3 ..."""
    out = []
    for k in range(0, n, 2):
        out += [f"{a}*{n}#{k}", f"{b}*{n}#{k}", f"{b}*{n}#{k + 1}", f"{a}*{n}#{k + 1}"]
    return out


# the V2I's rows (devices.row): name, kind, tokens left to right
V2I_ROWS = [
    # each a chain of the schematic's segments (XRD1, XRD2 ...), drawn as one serpentine of that many
    ("R", "r", ["R:XV2I.XRD:2", "R:XV2I.XRT:6", "R:XV2I.XRB:6"]),
    ("Nv", "n", ["XV2I.XRS", "XV2I.XENBN", "XV2I.XOT", "XV2I.XON",
                 "D:nfet_01v8:8.6:1", "XV2I.XTA*2#0", "XV2I.XTB*2#0", "XV2I.XNT", "XV2I.XTB*2#1",
                 "XV2I.XTA*2#1", "D:nfet_01v8:8.6:1",
                 "D:nfet_01v8_lvt:10:0.5", *abba("XV2I.XM1", "XV2I.XM2", 2), "D:nfet_01v8_lvt:10:0.5"]),
    ("Pv", "p", ["XV2I.XENBP", "XV2I.XOB", "XV2I.XOP", "XV2I.XOQ",
                 "D:pfet_01v8:4:0.5", "XV2I.XMT*2#0", "XV2I.XMO*4#0", "XV2I.XMB*2#0", "XV2I.XMO*4#1",
                 "XV2I.XMO*4#2", "XV2I.XMB*2#1", "XV2I.XMO*4#3", "XV2I.XMT*2#1", "D:pfet_01v8:4:0.5",
                 "D:pfet_01v8_lvt:14:1", *abba("XV2I.XMPD", "XV2I.XMPM", 4), "D:pfet_01v8_lvt:14:1"]),
]
CAP_V2I = "XV2I.XCR"


def stage_columns(k):
    """Stage k's columns, left to right, each (p token, n token) with either None: the assist pair and the
    switch pair (gates on the stage's input), the stop-state device (drain on its output), the load inverter
    (gates on its output; stage 3's is the buffer's input inverter)."""
    s = f"XRING.XS{k}."
    hold = {1: ("XRING.XH1", None), 2: (None, "XRING.XH2"), 3: ("XRING.XH3", None)}[k]
    load = {1: ("XRING.XD1P", "XRING.XD1N"), 2: ("XRING.XD2P", "XRING.XD2N"),
            3: ("XBUF.XI1P", "XBUF.XI1N")}[k]
    return [(s + "XAP", s + "XAN"), (s + "XPW", s + "XNW"), hold, load]


# the dummy columns at the ends of the stage rows: like the load column (left) and the assist column (right)
DUMMY_LEFT = ("D:pfet_01v8:1.68:0.15", "D:nfet_01v8:0.84:0.15")
DUMMY_RIGHT = ("D:pfet_01v8:0.42:1", "D:nfet_01v8:0.42:4")


# ------------------------------------------------------------------ this leaf's own drawing steps
def mirrored(cell, draw, axis):
    """Run draw(tmp) on a scratch cell and add its polygons to `cell` mirrored about the line y = axis."""
    tmp = gdstk.Cell("tmp")
    out = draw(tmp)
    for poly in tmp.polygons:
        q = poly.copy()
        q.mirror((0, axis), (1, axis))
        cell.add(q)
    return out


def flip(pins, axis):
    """Pins of a drawing mirrored about y = axis: y reflected, sides exchanged."""
    return [(n, x, snap(2 * axis - y), "down" if s == "up" else "up") for (n, x, y, s) in pins]


def devices_at(cell, devs, kind, items, yd=None):
    """MOS tokens at given x (lower-left of each diffusion at (x, yd), or at (x, y) for items (tok, x, y)),
    their implants and lvtn. Returns (pins, boxes, tops): pins [(net, x, y, side)], each device's diffusion
    box and gate-pad top by token."""
    pins = Pins()
    implants, lvts, boxes, tops = [], [], {}, {}
    for item in items:
        tok, x = item[0], item[1]
        if len(item) > 2:
            yd = item[2]
        model, wf, l, nf, d, g, s = parse_token(tok, devs)
        if _kind(model) != kind:
            raise ValueError(f"{tok} is not a {kind} device")
        x1 = mos(cell, x, yd, model, wf, l, nf, d, g, s, pins)
        implants.append((x, yd, x1, yd + wf))
        if _lvt(model):
            lvts.append((x, yd, x1, yd + wf))
        boxes[tok] = (x, yd, x1, yd + wf)
        tops[tok] = snap(yd + wf + 0.13 + 0.14 + CT + 0.06)
    merged(cell, "psdm" if kind == "p" else "nsdm", implants, 0.125)
    merged(cell, "lvtn", lvts, 0.18)
    return pins.items, boxes, tops


def placed_row(cell, devs, kind, items, x0, y0, x1):
    """devices.row with each token at a given x: a row of devices in its tap ring from x0 to x1, lower-left
    of the ring at (x0, y0). Returns (y1, pins)."""
    yd = y0 + RING_W + RING_GAP
    pins, boxes, _ = devices_at(cell, devs, kind, items, yd)
    top = max(b[3] for b in boxes.values()) + 0.13 + 0.40
    y1 = top + RING_GAP + RING_W
    pins += tap_ring(cell, kind, x0, y0, x1, y1)
    return snap(y1), pins


def tap_u(cell, kind, X0, Y0, X1, Y1, open_side):
    """devices.tap_ring without the strip on one side ("top" or "bottom"): the stage rows face each other
    across their gate strip with no tap between them. Pins on the two corners of the closed side."""
    tapimp = "nsdm" if kind == "p" else "psdm"
    sup = "vdd" if kind == "p" else "vss"
    closed_y = Y0 if open_side == "top" else Y1 - RING_W
    strips = [(X0, closed_y, X1, closed_y + RING_W), (X0, Y0, X0 + RING_W, Y1), (X1 - RING_W, Y0, X1, Y1)]
    for (a, b, e, f) in strips:
        rect(cell, "tap", a, b, e, f)
    merged(cell, tapimp, strips, 0.125)
    h = RING_W / 2
    yy = closed_y + h
    n = int((X1 - X0) / 0.68)
    for i in range(n + 1):
        xc = X0 + h + i * 0.68
        if xc > X0 + h + 0.5 and xc < X1 - h - 0.5:
            cut(cell, "licon", xc, yy)
    rect(cell, "li", X0, yy - h, X1, yy + h)
    for v in (X0 + h, X1 - h):
        n = int((Y1 - Y0) / 0.68)
        for i in range(n + 1):
            yc = Y0 + h + 0.5 + i * 0.68
            if yc < Y1 - h - 0.5:
                cut(cell, "licon", v, yc)
        rect(cell, "li", v - h, Y0, v + h, Y1)
    pins = []
    for xc in (X0 + h, X1 - h):
        cut(cell, "mcon", xc, yy)
        rect(cell, "m1", xc - 0.115, yy - CT / 2 - 0.06, xc + 0.115, yy + CT / 2 + 0.06)
        if open_side == "top":
            pins.append((sup, snap(xc), snap(yy - CT / 2 - 0.06), "down"))
        else:
            pins.append((sup, snap(xc), snap(yy + CT / 2 + 0.06), "up"))
    if kind == "p":
        rect(cell, "nwell", X0 - 0.18, Y0 - 0.18, X1 + 0.18, Y1 + 0.18)
    return pins


def tie_dummy(cell, pins, tok, box, top):
    """A dummy's gate pad joined to its first source strip by metal 1 (every terminal is on the supply), so
    that its gate needs no wire: its gate pin is dropped."""
    x0 = box[0] + SD_END / 2
    g = [p for p in pins if p[3] == "up" and box[0] <= p[1] <= box[2]]
    for p in g:
        rect(cell, "m1", x0 - 0.115, box[3] - 0.3, p[1] + 0.115, top)
        pins.remove(p)


class Layout:
    def __init__(self):
        self.devices = read_schematic(SCHEMATIC, "vco")
        self.lib = gdstk.Library(unit=1e-6, precision=5e-9)
        self.cell = self.lib.new_cell("vco")
        self.drawn = set()
        self.pins = []        # (net, x, y, side, band)
        self.fixed = []       # (net, x0, x1, y, +1 up / -1 down, owner) tabs: fixed trunk ends
        self.blocked = []     # (owner, (x0, y0, x1, y1)): areas that other trunks keep out of
        self.taken = []       # (x, ylo, yhi): hand-drawn metal-3 risers, which trunks keep off
        self.searched = []    # (net, xa, xb, y): hand-drawn lines that reach their net's nearest track

    def add_pins(self, pins, band):
        for (net, x, y, side) in pins:
            self.pins.append((net, x, y, side, band))

    # ---------------------------------------------------------------- the ring's x plan
    def ring_plan(self, x0):
        """x of every column of the stage rows: [(p token, n token, left x, width, align)], the dummy columns
        included, and each node's riser x. x0 is the stage rows' tap strip's left edge."""
        devs = self.devices
        x = x0 + RING_W + RING_GAP
        cols, riser = [], {}

        def add(col, align="centre"):
            nonlocal x
            w = max(width(t, devs) for t in col if t)
            cols.append((col[0], col[1], x, w, align))
            x += w

        add(DUMMY_LEFT)
        x += COL_GAP
        for k in (1, 2, 3):
            assist, switch, hold, load = stage_columns(k)
            add(assist, "right")
            x += COL_GAP
            add(switch)
            x += COL_GAP
            add(hold)
            riser[NODES[k - 1]] = snap(x + RISER_GAP / 2)
            x += RISER_GAP
            add(load)
            x += COL_GAP
        add(DUMMY_RIGHT, "right")
        return cols, riser, snap(x + RING_GAP + RING_W)

    # ---------------------------------------------------------------- the stage rows (one band)
    def stage_rows(self, y0, band, cols, riser, x0, x1):
        """The p row (gates up) and the n row (drawn upside down, gates down) of the stages, their diffusions'
        gate-side edges aligned on the gate strip between them, and the ring's hand wiring. Returns the band's
        top."""
        c, devs = self.cell, self.devices

        def at(tok, x, w, align):
            return snap(x + (w - width(tok, devs)) if align == "right" else x + (w - width(tok, devs)) / 2)

        wp = max(parse_token(p, devs)[1] for (p, n, x, w, a) in cols if p)
        wn = max(parse_token(n, devs)[1] for (p, n, x, w, a) in cols if n)
        ytp = snap(y0 + RING_W + RING_GAP + wp)            # the p diffusions' top edge
        pad_p = snap(ytp + 0.13 + 0.14 + CT + 0.06)        # the p gate pads' top
        yl = snap(pad_p + PAD_TO_LINE)                     # the gate strip's line
        ybn = snap(yl + PAD_TO_LINE + 0.13 + 0.14 + CT + 0.06)   # the n diffusions' bottom edge
        y1 = snap(ybn + wn + RING_GAP + RING_W)
        ptoks = [(p, at(p, x, w, a), snap(ytp - parse_token(p, devs)[1])) for (p, n, x, w, a) in cols if p]
        ntoks = [(n, at(n, x, w, a), snap(-ybn - parse_token(n, devs)[1])) for (p, n, x, w, a) in cols if n]
        # p row, gates up; its taps below
        ppins, pbox, ptop = devices_at(c, devs, "p", ptoks)
        ppins += tap_u(c, "p", x0, y0, x1, snap(ytp + 0.18), "top")
        # n row drawn gates up with its diffusions' bottom edge at -ybn - w, then mirrored about y = 0
        npins, nbox, ntop = mirrored(c, lambda t: devices_at(t, devs, "n", ntoks), 0.0)
        npins = flip(npins, 0.0)
        nbox = {t: (b[0], snap(-b[3]), b[2], snap(-b[1])) for t, b in nbox.items()}
        ntop = {t: snap(-v) for t, v in ntop.items()}
        npins += tap_u(c, "n", x0, snap(ybn - 0.53 - 0.2), x1, y1, "bottom")
        for t in ptoks + ntoks:
            if not t[0].startswith("D:"):
                self.drawn.add(t[0])
        for tok, *_ in ptoks:
            if tok.startswith("D:"):
                tie_dummy(c, ppins, tok, pbox[tok], ptop[tok])
        for tok, *_ in ntoks:
            if tok.startswith("D:"):
                b = nbox[tok]
                for p in [p for p in npins if p[3] == "down" and b[0] <= p[1] <= b[2] and p[2] < b[1]]:
                    rect(c, "m1", b[0] + SD_END / 2 - 0.115, ntop[tok], p[1] + 0.115, b[1] + 0.3)
                    npins.remove(p)

        # ---- hand wiring: the gate strip's one line holds every gate net in pieces that do not meet ----
        gate_nets = set(NODES) | {"en", "XRING.enb"}
        spans = {}
        gates = [p for p in ppins if p[3] == "up"] + [p for p in npins if p[3] == "down"]
        for (net, x, y, side) in gates:
            if net in gate_nets:
                rect(c, "m1", x - 0.115, min(y, yl), x + 0.115, max(y, yl))
                rect(c, "m1", x - 0.13, yl - 0.16, x + 0.13, yl + 0.16)
                cut(c, "via", x, yl, 0.15)
                spans.setdefault((net, "g"), []).append(x)
        # drains: one metal-2 line along each row's gate-side edge
        ya, yb = snap(ytp - DRAIN_Y), snap(ybn + DRAIN_Y)
        hand = set(NODES)
        for pins_, yd, sd in ((ppins, ya, "down"), (npins, yb, "up")):
            for (net, x, y, side) in pins_:
                if net in hand and side == sd:
                    rect(c, "m1", x - 0.13, yd - 0.16, x + 0.13, yd + 0.16)
                    cut(c, "via", x, yd, 0.15)
                    spans.setdefault((net, "d" + sd), []).append(x)
        # each node's riser: metal 3 from its p drain line to its n drain line, via2 on its three lines,
        # via3 at the top to the metal-4 neck of its capacitor
        ys = {"g": yl, "ddown": ya, "dup": yb}
        for node in NODES:
            xr = riser[node]
            for key in ("ddown", "dup", "g"):
                spans.setdefault((node, key), []).append(xr)
                cut(c, "via2", xr, ys[key], 0.2)
            rect(c, "m3", xr - TRUNK_W / 2, ya - TRUNK_W / 2, xr + TRUNK_W / 2, yb + TRUNK_W / 2)
            cut(c, "via3", xr, yb, 0.2)
            self.taken.append((xr, ya, yb))
        # the ring node's gates: stage 1's input pair at the left end and the buffer's input at the right;
        # the gate line holds a piece at each end, joined by a metal-4 wrap above the line (the line between
        # holds n1's and n2's pieces)
        xs = spans.pop(("ring", "g"))
        left = [x for x in xs if x < riser["XRING.n1"]]
        right = [x for x in xs if x >= riser["ring"] - 1e-6]
        assert len(left) + len(right) == len(xs)
        xw = snap(min(left) - 0.8)
        spans[("ring", "g")] = left + [xw]
        spans[("ring", "g3")] = right
        ys["g3"] = yl
        cut(c, "via2", xw, yl, 0.2)
        rect(c, "m3", xw - TRUNK_W / 2, yl - 0.31, xw + TRUNK_W / 2, yl + 0.31)   # met3.6: 0.24 um2
        for x in (xw, riser["ring"]):
            cut(c, "via3", x, yl, 0.2)
        rect(c, "m4", xw - WRAP_W / 2, yl - WRAP_W / 2, riser["ring"] + WRAP_W / 2, yl + WRAP_W / 2)
        self.taken.append((xw, yl - 0.11, yl + 0.11))
        pieces = []
        for (net, key), xs in spans.items():
            y = ys[key]
            if net in ("en", "XRING.enb"):
                for x in xs:        # the stop-state gates: one short piece each, its own trunk to its net
                    pieces.append((x - TRACK_END, x + TRACK_END, net, y))
                    self.searched.append((net, x - 0.1, x + 0.1, y))
                continue
            pieces.append((min(xs) - TRACK_END, max(xs) + TRACK_END, net, y))
        for (a, b, net, y) in pieces:
            for (a2, b2, net2, y2) in pieces:
                if y2 == y and net2 != net and a < b2 + 0.14 and b > a2 - 0.14:
                    raise RuntimeError(f"gate strip: the pieces of {net} and {net2} meet")
            rect(c, "m2", a, y - TRACK_W / 2, b, y + TRACK_W / 2)
        # the ring's loads: each over the n row right of its riser, its top plate reached by a metal-4 neck
        for k, node in enumerate(NODES):
            self.ring_cap(f"XRING.XC{k + 1}", riser[node], yb)
        # every pin left goes to the channels: the p row's sources and drains down, the n row's up
        keep = [p for p in ppins + npins if not (p[0] in hand or p[0] in gate_nets)]
        self.add_pins(keep, band)
        return y1

    def ring_cap(self, name, xr, yn):
        """A ring load right of its node's riser (x = xr), its plate's lower edge just under the n drain line
        (y = yn); a metal-4 neck joins the riser's via3 to the top plate; the bottom plate's trunk (a fixed
        tab) goes up to the nearest vss track."""
        c, dev = self.cell, self.devices[name]
        w, l = dev["w"], dev["l"]
        bx0 = snap(xr + TRUNK_W / 2 + KEEPOUT_M3 + 0.1)    # other-net metal 3 keeps 1.2 um from the plate
        by0 = snap(yn - 0.3 - devices.CAPM_M3 - devices.M4_IN)
        X0, Y0 = bx0 + devices.CAPM_M3, by0 + devices.CAPM_M3
        X1, Y1 = snap(X0 + w), snap(Y0 + l)
        rect(c, "m3", bx0, by0, X1 + devices.CAPM_M3, Y1 + devices.CAPM_M3)
        rect(c, "capm", X0, Y0, X1, Y1)
        devices._via3_grid(c, X0, Y0, X1, Y1)
        rect(c, "m4", X0 + devices.M4_IN, Y0 + devices.M4_IN, X1 - devices.M4_IN, Y1 - devices.M4_IN)
        rect(c, "m4", xr - TRUNK_W / 2, yn - 0.3, X0 + devices.M4_IN + 0.3, yn + 0.3)
        top = Y1 + devices.CAPM_M3
        self.fixed.append((dev["nets"][1], X0, X1, snap(top - 0.25), 1, name))
        k = KEEPOUT_M3 + 0.1
        self.blocked.append((name, (bx0 - k, by0 - k, X1 + devices.CAPM_M3 + k, top + k)))
        self.drawn.add(name)

    # ---------------------------------------------------------------- wiring
    def _tracks(self, channels):
        slots = {}
        for (net, x, y, side, r) in self.pins:
            ch, zone = (r, "lo") if side == "up" else (r - 1, "hi")
            slots.setdefault((ch, zone), {}).setdefault(net, []).append((x, y))
        track_y = {}
        for ch, (yb, yt) in channels.items():
            y = yb + CH_MARGIN + TRACK_W / 2
            for zone, order in (("lo", -1), ("hi", 1)):
                nets = slots.get((ch, zone), {})
                keys = {}
                for net in nets:
                    keys.setdefault(slot(net), []).append(net)
                for key in sorted(keys, key=lambda k: (order * sum(len(nets[n]) for n in keys[k]), k)):
                    for net in keys[key]:
                        track_y[(ch, zone, net)] = snap(y)
                    y += TRACK_PITCH
            assert y - TRACK_PITCH + TRACK_W / 2 + CH_MARGIN <= yt + 1e-6, f"channel {ch} too small"
        return slots, track_y

    def wire(self, channels):
        c = self.cell
        slots, track_y = self._tracks(channels)
        tracks_of = {}
        for (ch, zone, net), y in track_y.items():
            tracks_of.setdefault(net, []).append((ch, zone, y))
        trunks = []
        taken = list(self.taken)
        self.track_spans = []

        def free(x, ylo, yhi, owner=None):
            for (tx, tlo, thi) in taken:
                # ends: each trunk runs TRUNK_W / 2 past its last track, and metal 3 keeps 0.3 apart (met3.2)
                if abs(tx - x) < TRUNK_PITCH - 1e-6 and not (yhi + TRUNK_W + 0.3 < tlo or ylo - TRUNK_W - 0.3 > thi):
                    return False
            for (cap, (a, b, e, f)) in self.blocked:
                if cap != owner and x + TRUNK_W / 2 > a and x - TRUNK_W / 2 < e \
                        and yhi + TRUNK_W / 2 > b and ylo - TRUNK_W / 2 < f:
                    return False
            return True

        for (net, a, b, yt, sense, cap) in self.fixed:
            ys = [y for (_, _, y) in tracks_of.get(net, []) if (y - yt) * sense > 0]
            if not ys:
                raise RuntimeError(f"capacitor tab of {net} at y={yt} has no track on its side")
            yn = min(ys, key=lambda y: abs(y - yt))
            xt, lo, hi = snap((a + b) / 2), min(yt, yn), max(yt, yn)
            if not free(xt, lo, hi, owner=cap):
                raise RuntimeError(f"capacitor tab of {net} at x={xt} blocked")
            taken.append((xt, lo, hi))
            trunks.append((net, xt, lo, hi))
        # hand-drawn lines: a trunk from the line to the nearest track of its net, at the first free x on it
        for (net, xa, xb, yl) in self.searched:
            ys = sorted((y for (_, _, y) in tracks_of.get(net, [])), key=lambda y: abs(y - yl))
            if not ys:
                raise RuntimeError(f"the line of {net} has no track to reach")
            lo, hi = min(yl, ys[0]), max(yl, ys[0])
            for k in range(int((xb - xa) / 0.05) + 1):
                xt = snap(xa + k * 0.05)
                if free(xt, lo, hi):
                    break
            else:
                raise RuntimeError(f"no room for the trunk of the line of {net}")
            taken.append((xt, lo, hi))
            trunks.append((net, xt, lo, hi))
            cut(c, "via2", xt, yl, 0.2)
        for net in sorted(tracks_of):
            tr = tracks_of[net]
            if len(tr) < 2 and net not in PORTS:
                continue
            ys = [y for (_, _, y) in tr]
            ylo, yhi = min(ys), max(ys)
            if net in PORTS and yhi - ylo < 2.0:
                yhi = ylo + 2.0
            xs = sorted(px for (n, px, py, side, r) in self.pins if n == net)
            want = xs[len(xs) // 2] if xs else 0.0
            for k in range(4000):
                for xt in (want + k * TRUNK_PITCH / 2, want - k * TRUNK_PITCH / 2):
                    xt = snap(xt)
                    if xt > 1.0 and free(xt, ylo, yhi):
                        break
                else:
                    continue
                break
            else:
                raise RuntimeError(f"no room for the trunk of {net}")
            taken.append((xt, ylo, yhi))
            trunks.append((net, xt, ylo, yhi))
        for (net, xt, lo, hi) in trunks:
            rect(c, "m3", xt - TRUNK_W / 2, lo - TRUNK_W / 2, xt + TRUNK_W / 2, hi + TRUNK_W / 2)
        spans = {}
        for (ch, zone, net), y in track_y.items():
            pts = slots[(ch, zone)][net]
            crossing = [xt for (n, xt, lo, hi) in trunks if n == net and lo - 1e-6 <= y <= hi + 1e-6]
            xs = [x for x, _ in pts] + crossing
            x0, x1 = min(xs) - TRACK_END, max(xs) + TRACK_END
            for (a, b, other) in spans.get((ch, y), []):
                if x0 < b + 0.3 and x1 > a - 0.3:
                    raise RuntimeError(f"tracks of {net} and {other} meet in channel {ch}")
            spans.setdefault((ch, y), []).append((x0, x1, net))
            self.track_spans.append((net, ch, y, x0, x1, pts))
            rect(c, "m2", x0, y - TRACK_W / 2, x1, y + TRACK_W / 2)
            for (x, ys) in pts:
                rect(c, "m1", x - 0.115, min(ys, y), x + 0.115, max(ys, y))
                rect(c, "m1", x - 0.13, y - 0.16, x + 0.13, y + 0.16)
                cut(c, "via", x, y, 0.15)
            for xt in crossing:
                cut(c, "via2", xt, y, 0.2)
        self.trunks = trunks

    def labels(self):
        for net in PORTS:
            tr = [t for t in self.trunks if t[0] == net]
            if not tr:
                raise RuntimeError(f"port {net} has no trunk")
            _, xt, lo, hi = tr[0]
            self.cell.add(gdstk.Label(net, (xt, snap(hi)), layer=LAYER["m3txt"][0],
                                      texttype=LAYER["m3txt"][1]))

    # ---------------------------------------------------------------- bands
    def build(self):
        devs = self.devices
        # the ring's columns first: the rows above and below the stages align to them
        cols, riser, ring_x1 = self.ring_plan(0.0)
        # each stage's starving devices centred on its switch column
        stage_x = {k: x + w / 2 for k in (1, 2, 3) for (p, n, x, w, a) in cols
                   if p and p == f"XRING.XS{k}.XPW"}
        pa_items, pa_x1 = self.aligned(stage_x, ["XV2I.XPD*2"], ["XRING.XS{k}.XPS*2"],
                                       ["XRING.XENBP", "XBUF.XI2P", "XBUF.XI3P*2"])
        na_items, na_x1 = self.aligned(stage_x, ["XV2I.XNP", "XV2I.XND"], ["XRING.XS{k}.XNS", "XRING.XS{k}.XNE"],
                                       ["XRING.XENBN", "XBUF.XI2N", "XBUF.XI3N"])
        # shift the ring section right so that every row starts inside the cell
        left = min(min(x for _, x in pa_items), min(x for _, x in na_items), RING_W + RING_GAP)
        dx = snap(RING_W + RING_GAP - left)
        cols = [(p, n, snap(x + dx), w, a) for (p, n, x, w, a) in cols]
        riser = {k: snap(v + dx) for k, v in riser.items()}
        pa_items = [(t, snap(x + dx)) for t, x in pa_items]
        na_items = [(t, snap(x + dx)) for t, x in na_items]
        ring_x1, pa_x1, na_x1 = ring_x1 + dx, pa_x1 + dx, na_x1 + dx

        bands = ["R", "Nv", "Pv", "pA", "stages", "nA"]
        counts = self._count(bands, pa_items, na_items, cols)
        channels = {-1: (0.0, self._ch_height(counts.get(-1, 0)))}
        y = channels[-1][1]
        rows = {r[0]: r for r in V2I_ROWS}
        for i, name in enumerate(bands):
            if name == "R":
                x1, y1, pins = row(self.cell, self.chains(rows["R"][2]), "r", rows["R"][2], 0.0, y, set())
                self.add_pins(pins, i)
                y_cap = y + devs[CAP_V2I]["l"] + 2.4
                self.cap(CAP_V2I, x1 + devices.PAD + 2.0, y_cap)
                ytop = max(y1, y_cap)
            elif name in ("Nv", "Pv"):
                _, kind, toks = rows[name]
                x1, ytop, pins = row(self.cell, devs, kind, toks, 0.0, y, self.drawn)
                self.add_pins(pins, i)
            elif name == "pA":
                ytop = self.flipped_row("p", pa_items, 0.0, y, pa_x1, i)
            elif name == "stages":
                ytop = self.stage_rows(y, i, cols, riser, 0.0, ring_x1)
            elif name == "nA":
                ytop, pins = placed_row(self.cell, devs, "n", na_items, 0.0, y, na_x1)
                self.add_pins(pins, i)
                self.drawn.update(t for t, _ in na_items if not t.startswith("D:"))
            channels[i] = (ytop, ytop + self._ch_height(counts.get(i, 0)))
            y = channels[i][1]
        self.wire(channels)
        self.labels()
        return self

    def chains(self, tokens):
        """The devices with each resistor token's chain (NAME1 ... NAMEn of the schematic, in series) as one
        device NAME from the chain's first node to its last, of their summed length; its segments are drawn."""
        devs = dict(self.devices)
        for tok in tokens:
            _, name, nseg = tok.split(":")
            seg = [devs[f"{name}{k}"] for k in range(1, int(nseg) + 1)]
            for a, b in zip(seg, seg[1:]):
                assert a["nets"][1] == b["nets"][0], f"{name}: not a chain"
            devs[name] = dict(seg[0], nets=[seg[0]["nets"][0], seg[-1]["nets"][1], seg[0]["nets"][2]],
                              l=snap(sum(d["l"] for d in seg)))
            self.drawn.update(f"{name}{k}" for k in range(1, int(nseg) + 1))
        return devs

    def aligned(self, stage_x, left, stage_toks, right):
        """Row items at x: each stage's tokens centred together on that stage's switch column, `left` packed
        leftwards from the first stage, `right` rightwards from the last. Returns (items, right tap edge)."""
        devs = self.devices
        items = []
        for k in (1, 2, 3):
            toks = [t.format(k=k) for t in stage_toks]
            total = sum(width(t, devs) for t in toks) + DEV_GAP * (len(toks) - 1)
            x = stage_x[k] - total / 2
            for t in toks:
                items.append((t, snap(x)))
                x += width(t, devs) + DEV_GAP
        x = items[0][1]
        for t in reversed(left):
            x -= width(t, devs) + DEV_GAP
            items.insert(0, (t, snap(x)))
        last_tok, last_x = items[-1]
        x = last_x + width(last_tok, devs) + DEV_GAP
        for t in right:
            items.append((t, snap(x)))
            x += width(t, devs) + DEV_GAP
        return items, snap(x - DEV_GAP + RING_GAP + RING_W)

    def flipped_row(self, kind, items, x0, y0, x1, band):
        """placed_row drawn upside down (gates down) with its lower edge at y0. Returns its top."""
        devs = self.devices
        height, _ = placed_row(gdstk.Cell("probe"), devs, kind, items, x0, 0.0, x1)
        axis = y0 + height / 2
        _, pins = mirrored(self.cell, lambda t: placed_row(t, devs, kind, items, x0, y0, x1), axis)
        self.add_pins(flip(pins, axis), band)
        self.drawn.update(t for t, _ in items if not t.startswith("D:"))
        return snap(y0 + height)

    def cap(self, name, x, y_edge):
        """A capacitor (devices.mim) with its left edge at x and its pads' top at y_edge, the pads facing up;
        its plates' tabs become fixed trunk ends."""
        dev = self.devices[name]
        height = devices.mim(gdstk.Cell("probe"), 0.0, 0.0, dev["w"], dev["l"])["bbox"][3]
        r = devices.mim(self.cell, x, y_edge - height, dev["w"], dev["l"])
        for net, tab in ((dev["nets"][0], r["top"]), (dev["nets"][1], r["bot"])):
            self.fixed.append((net, tab[0], tab[2], snap(tab[3] - 0.25), 1, name))
        self.drawn.add(name)
        k = KEEPOUT_M3 + 0.1
        bb = r["bbox"]
        self.blocked.append((name, (bb[0] - k, bb[1] - k, bb[2] + k, bb[3] + k)))

    # ---------------------------------------------------------------- channel sizes
    def _count(self, bands, pa_items, na_items, cols):
        """Upper bound of the tracks in each channel: the distinct slots of its two zones."""
        devs = self.chains(V2I_ROWS[0][2])
        up, dn = {}, {}

        def add(i, toks, kind, flipped=False):
            for tok in toks:
                if tok.startswith("R:"):
                    up.setdefault(i, set()).update(slot(n) for n in devs[tok.split(":")[1]]["nets"][:2])
                    continue
                model, wf, l, nfing, d, g, s = parse_token(tok, devs)
                u, w = (dn, up) if flipped else (up, dn)
                u.setdefault(i if not flipped else i - 1, set()).add(slot(g))
                w.setdefault(i - 1 if not flipped else i, set()).update({slot(d), slot(s)})
            sup = "vdd" if kind == "p" else "vss"
            (up.setdefault(i, set()) if flipped else dn.setdefault(i - 1, set())).add(sup)

        rows = {r[0]: r for r in V2I_ROWS}
        for i, name in enumerate(bands):
            if name in rows:
                add(i, rows[name][2], rows[name][1])
            elif name == "pA":
                add(i, [t for t, _ in pa_items], "p", flipped=True)
            elif name == "nA":
                add(i, [t for t, _ in na_items], "n")
            elif name == "stages":
                for (p, n, x, w, a) in cols:
                    if p:
                        model, wf, l, nf, d, g, s = parse_token(p, devs)
                        dn.setdefault(i - 1, set()).update({slot(d), slot(s), "vdd"})
                    if n:
                        model, wf, l, nf, d, g, s = parse_token(n, devs)
                        up.setdefault(i, set()).update({slot(d), slot(s), "vss"})
        return {k: len(up.get(k, set()) - set(NODES)) + len(dn.get(k, set()) - set(NODES))
                for k in set(up) | set(dn)}

    def _ch_height(self, ntracks):
        return 2 * CH_MARGIN + max(ntracks, 1) * TRACK_PITCH


def main(argv):
    return write(Layout().build(), argv, "vco")


if __name__ == "__main__":
    sys.exit(main(sys.argv))
