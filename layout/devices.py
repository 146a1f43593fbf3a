"""Drawing primitives of HEIPL's leaf layouts (SKY130, gdstk): MOS fingers, tap rings, MIM, poly resistor,
contacts and vias, implants, labels, and the reader of a leaf's schematic.

Each leaf's script in layout/ places these by its own floorplan and draws its own short wires; nothing
here places or routes. Sizes are the kit's rules with a small margin (SKY130 periphery rules; the values
are beside their use); Magic's and the kit's KLayout DRC pass on the pump drawn with them.
"""
from __future__ import annotations

import re
import sys
from pathlib import Path

import gdstk

ROOT = Path(__file__).resolve().parent.parent

GRID = 0.005
LAYER = dict(nwell=(64, 20), diff=(65, 20), tap=(65, 44), poly=(66, 20), licon=(66, 44), li=(67, 20),
             mcon=(67, 44), m1=(68, 20), via=(68, 44), m2=(69, 20), via2=(69, 44), m3=(70, 20),
             via3=(70, 44), m4=(71, 20), capm=(89, 44), nsdm=(93, 44), psdm=(94, 20), lvtn=(125, 44),
             npc=(95, 20), rpm=(86, 20), polyres=(66, 13), m3txt=(70, 5))

# ---- rule values used (um) ----
SD_END = 0.29     # outer source/drain: licon 0.17 + 0.055 to the gate + 0.065 diff enclosure (poly.7 >= 0.25)
SD_IN = 0.30      # inner source/drain: 0.055 + 0.17 + 0.055, on grid
CT = 0.17         # licon, mcon
CT_PITCH = 0.36   # mcon spacing 0.19 (ct.2)
DEV_GAP = 0.70    # diffusion to diffusion between islands (difftap.3 0.27; lvtn and implants kept apart)
RING_W = 0.41     # tap strip: licon + 0.12 tap enclosure each side
RING_GAP = 0.80   # tap strip to device diffusion (implant enclosures 0.125 each, nwell/tap rules)


def snap(v: float) -> float:
    return round(round(v / GRID) * GRID, 4)


def cut(cell, layer, xc, yc, size=0.17):
    """A square contact or via centred on (xc, yc), the centre snapped first so that the cut keeps its size."""
    xc, yc, h = snap(xc), snap(yc), size / 2
    rect(cell, layer, xc - h, yc - h, xc + h, yc + h)


def rect(cell, layer, x0, y0, x1, y1):
    lay, dt = LAYER[layer]
    cell.add(gdstk.rectangle((snap(min(x0, x1)), snap(min(y0, y1))), (snap(max(x0, x1)), snap(max(y0, y1))),
                             layer=lay, datatype=dt))


# ---------------------------------------------------------------- MIM (cap_mim_m3_1)
CAPM_M3 = 0.2      # met3 around capm (capm.3: 0.14; kept at the kit generator's 0.2)
V3 = 0.2           # via3 square (via3.1)
V3_PITCH = 0.4     # via3 space 0.2 (via3.2), as the kit generator
V3_IN = 0.3        # via3 inside capm (capm.4: 0.14; Magic capm.4 - via3.4); generator uses 0.3
M4_IN = 0.195      # top-plate met4 edge inside capm (met4 still encloses the vias by >= 0.105 > 0.065)
PAD = 0.6          # width of the met3 stubs above the cap (a 0.4 um met3 wire lands on them)
PAD_H = 0.8        # height of the top-plate met3 pad (two via3 in it)
PAD_GAP = 1.4      # capm top edge to the top-plate met3 pad: Magic capm.11 needs 1.34 from mimcap to
                   # unrelated met3, KLayout capm.2b_a 1.2 from (capm & m3) sized by 0.14, i.e. 1.34 too
KEEPOUT_M3 = 1.2   # other-net met3 to the bottom plate (KLayout capm.2b_a / Magic capm.11 from capm)


def _via3_grid(c, x0, y0, x1, y1):
    """A centred via3 array in the box, via edges at least V3_IN inside it."""
    nx = int((x1 - x0 - 2 * V3_IN - V3) / V3_PITCH + 1e-9) + 1
    ny = int((y1 - y0 - 2 * V3_IN - V3) / V3_PITCH + 1e-9) + 1
    ox = snap(x0 + (x1 - x0 - (nx - 1) * V3_PITCH - V3) / 2)
    oy = snap(y0 + (y1 - y0 - (ny - 1) * V3_PITCH - V3) / 2)
    for i in range(nx):
        for j in range(ny):
            vx, vy = ox + i * V3_PITCH, oy + j * V3_PITCH
            rect(c, "via3", vx, vy, vx + V3, vy + V3)


def _top_pad(c, px0, y_from, ytop):
    """Top-plate met4 neck from y_from up to ytop, landing on a met3 pad (two via3) at its top."""
    rect(c, "m4", px0, y_from, px0 + PAD, ytop)
    rect(c, "m3", px0, ytop - PAD_H, px0 + PAD, ytop)
    vx = snap(px0 + (PAD - V3) / 2)
    for vy in (ytop - PAD_H + 0.1, ytop - PAD_H + 0.5):   # m3 0.2/0.1 > 0.06, m4 > 0.065 around each via
        rect(c, "via3", vx, vy, vx + V3, vy + V3)
    return (snap(px0), snap(ytop - PAD_H), snap(px0 + PAD), snap(ytop))


def mim(c, x, y, w, l):
    """One sky130_fd_pr__cap_mim_m3_1 with capm w x l um, lower-left of everything drawn at (x, y).

    Returns bbox, bot (met3 stub of the bottom plate above the cap, left) and top (met3 pad of the
    top plate above the cap, right, reached through a met4 neck and two via3). Other-net met3 must
    stay KEEPOUT_M3 (1.2 um) from the bbox's met3 plate; the pads' tops are the bbox's top edge.
    Neither the KLayout deck nor Magic limits capm's size (the kit's own generator stops at 30 um),
    so 32 and 45 um plates are one piece."""
    assert w >= 2.0 and l >= 2.0, "kit generator minimum 2 um (capm.1 alone allows 1 um)"
    X0, Y0 = snap(x + CAPM_M3), snap(y + CAPM_M3)
    X1, Y1 = snap(X0 + w), snap(Y0 + l)
    ytop = snap(Y1 + PAD_GAP + PAD_H)
    rect(c, "m3", x, y, X1 + CAPM_M3, Y1 + CAPM_M3)                 # bottom plate
    bot = (snap(x), snap(Y1 + CAPM_M3), snap(x + PAD), ytop)
    rect(c, "m3", x, Y1, *bot[2:])                                   # bottom-plate stub, up to the pad's top
    rect(c, "capm", X0, Y0, X1, Y1)
    _via3_grid(c, X0, Y0, X1, Y1)
    rect(c, "m4", X0 + M4_IN, Y0 + M4_IN, X1 - M4_IN, Y1 - M4_IN)    # top plate
    top = _top_pad(c, snap(X1 - M4_IN - PAD), snap(Y1 - M4_IN - 0.6), ytop)
    return dict(bbox=(snap(x), snap(y), snap(X1 + CAPM_M3), ytop), bot=bot, top=top)


# ---------------------------------------------------------------- res_high_po_0p35
RW = 0.35          # body width of the 0p35 device (poly and polyres)
HEAD = 2.08        # poly past the body at each end (Magic 'extend xpc 2.16' = 2.08 + the 0.08 that
                   # Magic gives back to the contact from polyres)
LICON_L = 2.0      # contact slot 0.19 x 2.0 (licon.1b/1c), its inner edge on the body's end
PITCH = 0.83       # segment pitch as the kit generator (poly space 0.48, poly.9 / rpm rules)
RPM_X, RPM_Y = 0.46, 0.2   # RPM beyond poly (generator; rpm.1a min width 1.27)
PSDM_E, NPC_E = 0.11, 0.095


def _head(c, px, yb, up, metal):
    """Contact head on the poly column at px. yb is the body end, up=True for the head above it."""
    sgn = 1 if up else -1
    ye = yb + sgn * HEAD
    rect(c, "licon", px + 0.08, yb, px + 0.27, yb + sgn * LICON_L)
    rect(c, "li", px, yb - sgn * 0.08, px + RW, ye)
    if not metal:
        return None
    # six mcon at pitch 0.36 over the slot, as the kit generator
    base = yb + 0.01 if up else yb - 0.01 - 0.17 - 5 * 0.36
    for k in range(6):
        yy = base + k * 0.36
        rect(c, "mcon", px + 0.09, yy, px + 0.26, yy + 0.17)
    m = (px + 0.05, yb - 0.055, px + 0.30, yb + 2.05) if up else (px + 0.05, yb - 2.05, px + 0.30, yb + 0.055)
    rect(c, "m1", *m)
    return tuple(snap(v) for v in m)


def res_hpo(c, x, y, l, nseg):
    """sky130_fd_pr__res_high_po_0p35, total body l um in nseg vertical segments of snap(l/nseg), side by
    side at pitch 0.83, joined in series by li1 links over neighbouring heads (bottom, top, bottom ...).
    Lower-left of everything drawn (the RPM) at (x, y). Returns bbox, a (met1 on the top head of the
    first segment) and b (met1 on the last segment's top head if nseg is even, else its bottom head).
    Magic extracts each segment with l = its polyres (66/13) length, i.e. the body between the heads."""
    assert nseg % 2 == 0, "an even segment count puts both ends on the top heads, where the row's stubs leave"
    seg = snap(l / nseg)
    yb0 = snap(y + RPM_Y + HEAD)             # body bottom
    yb1 = snap(yb0 + seg)                    # body top
    px = [snap(x + RPM_X + k * PITCH) for k in range(nseg)]
    for k, p in enumerate(px):
        rect(c, "poly", p, yb0 - HEAD, p + RW, yb1 + HEAD)
        rect(c, "polyres", p, yb0, p + RW, yb1)
    ends = {}
    for k, p in enumerate(px):
        for up in (False, True):
            linked_right = k + 1 < nseg and (up == (k % 2 == 1))
            linked_left = k > 0 and (up == ((k - 1) % 2 == 1))
            m = _head(c, p, yb1 if up else yb0, up, metal=not (linked_left or linked_right))
            if m:
                ends[(k, up)] = m
            if linked_right:   # li link to the next segment's head
                yy = (yb1 - 0.08, yb1 + HEAD) if up else (yb0 - HEAD, yb0 + 0.08)
                rect(c, "li", p, yy[0], px[k + 1] + RW, yy[1])
    X1 = px[-1] + RW
    rect(c, "psdm", px[0] - PSDM_E, yb0 - HEAD - PSDM_E, X1 + PSDM_E, yb1 + HEAD + PSDM_E)
    rect(c, "npc", px[0] - NPC_E, yb0 - HEAD - NPC_E, X1 + NPC_E, yb1 + HEAD + NPC_E)
    rect(c, "rpm", x, y, X1 + RPM_X, yb1 + HEAD + RPM_Y)
    a = ends[(0, True)]
    b = ends[(nseg - 1, True)] if (nseg - 1, True) in ends else ends[(nseg - 1, False)]
    return dict(bbox=(snap(x), snap(y), snap(X1 + RPM_X), snap(yb1 + HEAD + RPM_Y)), a=a, b=b)


def res_bar(c, x, y, l):
    """One sky130_fd_pr__res_high_po_0p35 as a single vertical bar of body l um with a contact head at
    each end (an instance of its own length; res_hpo draws a chain of equal segments). Lower-left of
    everything drawn (the RPM) at (x, y). Returns bbox, a (met1 on the top head) and b (met1 on the
    bottom head); Magic extracts the bar with l = its polyres length."""
    yb0 = snap(y + RPM_Y + HEAD)             # body bottom
    yb1 = snap(yb0 + l)                      # body top
    px = snap(x + RPM_X)
    rect(c, "poly", px, yb0 - HEAD, px + RW, yb1 + HEAD)
    rect(c, "polyres", px, yb0, px + RW, yb1)
    a = _head(c, px, yb1, True, True)
    b = _head(c, px, yb0, False, True)
    X1 = px + RW
    rect(c, "psdm", px - PSDM_E, yb0 - HEAD - PSDM_E, X1 + PSDM_E, yb1 + HEAD + PSDM_E)
    rect(c, "npc", px - NPC_E, yb0 - HEAD - NPC_E, X1 + NPC_E, yb1 + HEAD + NPC_E)
    rect(c, "rpm", x, y, X1 + RPM_X, yb1 + HEAD + RPM_Y)
    return dict(bbox=(snap(x), snap(y), snap(X1 + RPM_X), snap(yb1 + HEAD + RPM_Y)), a=a, b=b)


# ------------------------------------------------------------------ schematic
def _params(tokens):
    out = {}
    for t in tokens:
        if "=" in t:
            k, v = t.split("=", 1)
            out[k.lower()] = float(v)
    return out


def read_schematic(files, top):
    """Flat device list of subcircuit `top` read from the schematic files: {name: dict(model, nets, w, l,
    nf)}; the nets of a subcircuit's instance are named XINST.net."""
    subckts, cur = {}, None
    for path in files:
        for line in path.read_text().splitlines():
            line = line.split("$")[0].strip()
            if not line or line.startswith("*"):
                continue
            tok = line.split()
            if tok[0].lower() == ".subckt":
                cur = tok[1]
                subckts[cur] = {"ports": tok[2:], "lines": []}
            elif tok[0].lower() == ".ends":
                cur = None
            elif cur:
                subckts[cur]["lines"].append(tok)

    devices = {}

    def flatten(name, prefix, netmap):
        for tok in subckts[name]["lines"]:
            inst = tok[0].upper()
            pos = [t for t in tok[1:] if "=" not in t]
            model, nets = pos[-1], pos[:-1]
            nets = [netmap.get(n, f"{prefix}{n}") for n in nets]
            if model in subckts:
                flatten(model, f"{prefix}{inst}.", dict(zip(subckts[model]["ports"], nets)))
                continue
            p = _params(tok)
            devices[f"{prefix}{inst}"] = dict(model=model.replace("sky130_fd_pr__", ""), nets=nets,
                                              w=p.get("w", 0.0), l=p.get("l", 0.0), nf=int(p.get("nf", 1)))

    flatten(top, "", {p: p for p in subckts[top]["ports"]})
    return devices


# ------------------------------------------------------------------ devices
class Pins:
    """Stub starts: (net, x, y, side) with side 'up' (gate, to the channel above) or 'down' (source, drain)."""

    def __init__(self):
        self.items = []

    def add(self, net, x, y, side):
        self.items.append((net, snap(x), snap(y), side))


def mos(cell, x, y, model, wf, l, nfing, d, g, s, pins):
    """nfing contiguous fingers of width wf, source first (S D S ...). Lower-left of the diffusion at (x, y).
    Returns the diffusion's right edge. Draws diffusion, poly with a top bar and one gate contact, contacts,
    li1 and metal-1 strips; implants and wells are drawn per row."""
    width = 2 * SD_END + nfing * l + (nfing - 1) * SD_IN
    rect(cell, "diff", x, y, x + width, y + wf)
    # source/drain columns
    ncon = max(1, int((wf - 0.12 - CT) / CT_PITCH) + 1)
    y_first = y + (wf - (ncon - 1) * CT_PITCH - CT) / 2
    gates = []
    cx = x + SD_END
    for k in range(nfing):
        gates.append(cx)
        cx += l + SD_IN
    # source/drain column k sits between gate k-1 and gate k
    cols = []
    for k in range(nfing + 1):
        left = x if k == 0 else gates[k - 1] + l
        right = x + width if k == nfing else gates[k]
        cols.append((left + right) / 2)
    for k, col in enumerate(cols):
        for i in range(ncon):
            yc = y_first + i * CT_PITCH + CT / 2
            cut(cell, "licon", col, yc)
            cut(cell, "mcon", col, yc)
        ytop = y_first + (ncon - 1) * CT_PITCH + CT
        rect(cell, "li", col - CT / 2, y_first - 0.08, col + CT / 2, ytop + 0.08)
        # metal-1 strip from the top contact down to the diffusion's bottom edge (the stub goes on from there)
        rect(cell, "m1", col - 0.115, min(y, y_first - 0.06), col + 0.115, ytop + 0.06)
        pins.add(s if k % 2 == 0 else d, col, min(y, y_first - 0.06), "down")
    # gates and the top bar
    for gx in gates:
        rect(cell, "poly", gx, y - 0.13, gx + l, y + wf + 0.13)
    gmid = (gates[0] + gates[-1] + l) / 2
    bx0, bx1 = min(gates[0], gmid - 0.165), max(gates[-1] + l, gmid + 0.165)
    yb = y + wf + 0.13
    rect(cell, "poly", bx0, yb, bx1, yb + 0.40)
    yc = yb + 0.14    # licon on poly 0.27 from the p-diffusion (licon.9 + psdm.5a: 0.235)
    cut(cell, "licon", gmid, yc + CT / 2)
    rect(cell, "npc", gmid - 0.185, yc - 0.1, gmid + 0.185, yc + CT + 0.1)
    rect(cell, "li", gmid - 0.165, yc, gmid + 0.165, yc + CT)
    cut(cell, "mcon", gmid, yc + CT / 2)
    rect(cell, "m1", gmid - 0.115, yc - 0.06, gmid + 0.115, yc + CT + 0.06)
    pins.add(g, gmid, yc + CT + 0.06, "up")
    return x + width


def _kind(model):
    return "p" if model.startswith("pfet") else "n"


def _lvt(model):
    return model.endswith("_lvt")


TOKEN = re.compile(r"([A-Za-z0-9_.]+?)(?:\*(\d+))?(?:#(\d+))?")


def parse_token(tok, devices):
    """Row token -> (model, finger width, l, fingers drawn, d, g, s).
    NAME          the device, all fingers contiguous (nf of the schematic)
    NAME*S        drawn as S contiguous fingers of W/S
    NAME#I        finger I of the schematic's nf, alone on its own diffusion (W/nf)
    NAME*S#I      finger I of S, alone
    D:MODEL:W:L   a dummy, every terminal on the row's supply"""
    if tok.startswith("D:"):
        _, model, w, l = tok.split(":")
        sup = "vdd" if _kind(model) == "p" else "vss"
        return model, float(w), float(l), 1, sup, sup, sup
    m = TOKEN.fullmatch(tok)
    name, split, idx = m.group(1), m.group(2), m.group(3)
    dev = devices[name]
    d, g, s, _b = dev["nets"]
    n = int(split) if split else dev["nf"]
    wf = snap(dev["w"] / n)
    if abs(wf * n - dev["w"]) > 1e-6:
        raise ValueError(f"{tok}: W={dev['w']} does not split into {n} fingers on the grid")
    return dev["model"], wf, dev["l"], (1 if idx is not None else n), d, g, s




# ------------------------------------------------------------------ implants, rings, rows
def merged(cell, layer, boxes, grow):
    """The boxes grown by `grow` and merged, gaps under the implant's minimum spacing (0.38) closed so
    that no notch is left between islands."""
    if not boxes:
        return
    polys = [gdstk.rectangle((a - grow, b - grow), (e + grow, f + grow)) for (a, b, e, f) in boxes]
    # the shrink back is the complement grown: gdstk joins a hole to its outline by a zero-width cut,
    # which a negative offset would open into a 0.4 um slot through a ring's implant
    m = grow + 1.0
    frame = gdstk.rectangle((min(b[0] for b in boxes) - m, min(b[1] for b in boxes) - m),
                            (max(b[2] for b in boxes) + m, max(b[3] for b in boxes) + m))
    gaps = gdstk.boolean(frame, gdstk.offset(polys, 0.2, join="miter"), "not")
    out = gdstk.boolean(frame, gdstk.offset(gaps, 0.2, join="miter"), "not")
    lay, dt = LAYER[layer]
    for p in out:
        cell.add(gdstk.Polygon([(snap(a), snap(b)) for a, b in p.points], layer=lay, datatype=dt))


def tap_ring(cell, kind, X0, Y0, X1, Y1, inner=()):
    """A tap ring on the box with its contacts and li1: n-tap in an n-well around a p row ("p"), p-tap
    around an n row or resistors ("n", "r"); `inner` adds vertical strips at those x (lower edges).
    Returns the ring's two pins, metal 1 over the bottom corners: [(net, x, y, "down")]. Each pin's
    metal-1 pad alone (0.067 um2) is under metal 1's minimum area (0.083): a wire must extend it."""
    tapimp = "nsdm" if kind == "p" else "psdm"
    sup = "vdd" if kind == "p" else "vss"
    strips = [(X0, Y0, X1, Y0 + RING_W), (X0, Y1 - RING_W, X1, Y1),
              (X0, Y0, X0 + RING_W, Y1), (X1 - RING_W, Y0, X1, Y1)]
    strips += [(sx, Y0, sx + RING_W, Y1) for sx in inner]
    for (a, b, e, f) in strips:
        rect(cell, "tap", a, b, e, f)
    merged(cell, tapimp, strips, 0.125)
    h = RING_W / 2
    verticals = [X0 + h, X1 - h] + [sx + h for sx in inner]
    for yy in (Y0 + h, Y1 - h):
        n = int((X1 - X0) / 0.68)
        for i in range(n + 1):
            xc = X0 + h + i * 0.68
            if min(abs(xc - v) for v in verticals) > 0.5 and xc < X1 - h - 0.5:
                cut(cell, "licon", xc, yy)
        rect(cell, "li", X0, yy - h, X1, yy + h)
    for v in verticals:
        n = int((Y1 - Y0 - 2 * RING_W) / 0.68)
        for i in range(n + 1):
            if Y0 + h + 0.5 + i * 0.68 < Y1 - h - 0.5:
                cut(cell, "licon", v, Y0 + h + 0.5 + i * 0.68)
        rect(cell, "li", v - h, Y0, v + h, Y1)
    pins = []
    for xc in (X0 + h, X1 - h):
        cut(cell, "mcon", xc, Y0 + h)
        rect(cell, "m1", xc - 0.115, Y0 + h - CT / 2 - 0.06, xc + 0.115, Y0 + h + CT / 2 + 0.06)
        pins.append((sup, snap(xc), snap(Y0 + h - CT / 2 - 0.06), "down"))
    if kind == "p":
        rect(cell, "nwell", X0 - 0.18, Y0 - 0.18, X1 + 0.18, Y1 + 0.18)
    return pins


def row(cell, devices, kind, tokens, x0, y0, drawn=None, gap=None):
    """One row of devices in its tap ring, lower-left of the ring at (x0, y0), left to right in the order
    of `tokens` (parse_token's forms, and R:NAME:SEGMENTS for a poly resistor in that many segments).
    Each MOS gate leaves at the top of the row and each source and drain at the bottom, as metal-1 stub
    starts; a resistor's two ends leave at its top. Rows of devices wider than 25 um get a tap strip
    between every two islands (no diffusion 15 um or more from a tap, LU.3). `gap` overrides the
    island spacing. Returns (x1, y1, pins) with pins [(net, x, y, "up" | "down")]; the names of the
    drawn devices go into the set `drawn`."""
    pins = Pins()
    x = x0 + RING_W + RING_GAP
    yd = y0 + RING_W + RING_GAP
    top = yd
    implants, lvts = [], []
    parsed = [None if tok.startswith("R:") else parse_token(tok, devices) for tok in tokens]
    tall = max((p[1] for p in parsed if p), default=0.0) > 25.0
    if gap is None:
        gap = 2 * RING_GAP + RING_W if tall else 1.0 if kind == "r" else DEV_GAP
    strips_x = []
    for tok, parsed_tok in zip(tokens, parsed):
        if tok.startswith("R:"):
            _, rname, nseg = tok.split(":")
            dev = devices[rname]
            r = res_hpo(cell, x, yd, dev["l"], int(nseg))
            for net, m in ((dev["nets"][0], r["a"]), (dev["nets"][1], r["b"])):
                pins.add(net, (m[0] + m[2]) / 2, m[3], "up")
            if drawn is not None:
                drawn.add(rname)
            top = max(top, r["bbox"][3])
            x = r["bbox"][2] + gap
            strips_x.append(r["bbox"][2] + RING_GAP)
            continue
        model, wf, l, nfing, d, g, s = parsed_tok
        if _kind(model) != kind:
            raise ValueError(f"{tok} is not a {kind} device")
        if not tok.startswith("D:") and drawn is not None:
            drawn.add(tok)
        x1 = mos(cell, x, yd, model, wf, l, nfing, d, g, s, pins)
        implants.append((x, yd, x1, yd + wf))
        if _lvt(model):
            lvts.append((x, yd, x1, yd + wf))
        top = max(top, yd + wf + 0.13 + 0.40)
        x = x1 + gap
        strips_x.append(x1 + RING_GAP)
    x_end = x - gap + RING_GAP + RING_W
    y1 = top + RING_GAP + RING_W
    merged(cell, "psdm" if kind == "p" else "nsdm", implants, 0.125)
    merged(cell, "lvtn", lvts, 0.18)
    ring_pins = tap_ring(cell, kind, x0, y0, x_end, y1, strips_x[:-1] if tall else ())
    for p in ring_pins:
        pins.add(*p)
    return x_end, y1, pins.items


def drawn_widths(drawn, devices):
    """The schematic's devices not drawn in full: each MOS token's fingers must add up to the device's
    width, and every resistor and capacitor must be placed. Returns a list of descriptions."""
    got = {}
    for tok in drawn:
        name = TOKEN.fullmatch(tok).group(1)
        if not devices[name]["model"].startswith(("nfet", "pfet")):
            got[name] = devices[name]["w"]
            continue
        model, wf, l, nfing, *_ = parse_token(tok, devices)
        got[name] = got.get(name, 0.0) + wf * nfing
    return [f"{name} (drawn W {got.get(name, 0.0)} of {dev['w']})"
            for name, dev in devices.items() if abs(got.get(name, 0.0) - dev["w"]) > 1e-6]


# ------------------------------------------------------------------ vias and labels
VIA = {("m1", "m2"): ("via", 0.15, 0.055, 0.085), ("m2", "m3"): ("via2", 0.20, 0.04, 0.085),
       ("m3", "m4"): ("via3", 0.20, 0.06, 0.065)}
TEXT = {"li": (67, 5), "m1": (68, 5), "m2": (69, 5), "m3": (70, 5), "m4": (71, 5)}


def via(cell, x, y, lower, upper):
    """One via between two adjacent metals at (x, y) with square landing pads on both (the larger of the
    two enclosures all round, so the pads meet the minimum area with the wires they land on)."""
    name, size, _, enc = VIA[(lower, upper)]
    cut(cell, name, x, y, size)
    h = size / 2 + enc
    rect(cell, lower, x - h, y - h, x + h, y + h)
    rect(cell, upper, x - h, y - h, x + h, y + h)


def stack(cell, x, y, lower, upper):
    """Vias from metal `lower` up to metal `upper` (m1 ... m4) at one point."""
    order = ["m1", "m2", "m3", "m4"]
    for a, b in zip(order[order.index(lower):order.index(upper)], order[order.index(lower) + 1:]):
        via(cell, x, y, a, b)


def label(cell, net, x, y, layer="m3"):
    """A port label on a metal's text layer, for Magic's extraction and LVS."""
    lay, dt = TEXT[layer]
    cell.add(gdstk.Label(net, (snap(x), snap(y)), layer=lay, texttype=dt))


# ------------------------------------------------------------------ output
def write(lay, argv, name):
    """A leaf script's end: every device of the schematic drawn in full (drawn_widths over
    lay.drawn and lay.devices), then lay.lib written to argv[1] (default build/layout/NAME.gds).
    Returns the script's exit code."""
    out = Path(argv[1]) if len(argv) > 1 else ROOT / "build" / "layout" / f"{name}.gds"
    miss = drawn_widths(lay.drawn, lay.devices)
    if miss:
        print(f"layout/{name}.py: not drawn:", ", ".join(miss), file=sys.stderr)
        return 1
    out.parent.mkdir(parents=True, exist_ok=True)
    lay.lib.write_gds(str(out))
    (x0, y0), (x1, y1) = lay.cell.bounding_box()
    print(f"layout/{name}.py: wrote {out} ({x1 - x0:.2f} x {y1 - y0:.2f} um)")
    return 0
