"""Layout of the HEIPL charge pump `cp` with its matching op-amp and dump follower (SKY130, gdstk).

    python3 layout/cp.py [OUT.gds]        (make layout: build/layout/cp.gds)

The devices and their nets are read from the schematic (circuits/cp.spice, cp_opamp.spice, cp_buf.spice),
so that the drawing and the netlist cannot part. What is drawn by hand here is the floorplan:

- Rows of devices, each in its own tap ring (n-tap in the n-well of a p row, p-tap around an n row or
  the resistors), side by side in bands (BANDS below), bottom to top: the bias, vref and trim-feed
  resistors with the vcn decoupling and Miller capacitors; the down sources and the follower's tail
  (N1); the op-amp's devices with its resistors and the follower's pair (N2, P2op, Rop); the
  switches and the code logic (N3, P3) with the PFD lines' padding capacitors between them; the up
  enables, trims and cascodes (P2); the up sources (P1); the bias and dump capacitors above the stack.
- The matching arrays (ROWS below): the up sources (W=94 L=8) and trim devices (W=3 L=4), and the down
  sources (W=16 L=8), one unit finger each, in one common-centroid line per kind with the replica in the
  middle and a dummy at each end, so that the replica sees the neighbours the groups see: of the nine
  unit places, group 2 holds 1, 4, 6, 9, group 1 holds 3 and 7, groups 0 and 3 hold 2 and 8, the
  replica 5. The op-amp's and the follower's
  pairs and mirrors are split in two and drawn ABBA (the op-amp's input ABCCBA).
- Every device's gate comes out at the top of its row and its source and drain at the bottom, as vertical
  metal-1 stubs into the channel between rows. In a channel each net has one horizontal metal-2 track for
  the stubs from above and one for those from below; a net on more than one track has one vertical
  metal-3 trunk joining its tracks; each capacitor plate has a trunk of its own to the nearest track of its
  net. Tracks and trunks are only ever joined to their own net, so wires of two nets never touch: no
  router, only this fixed scheme. The PFD lines and the op-amp's inner nodes get an empty track on each
  side.
- Every port is labelled on its metal-3 trunk in the top cell.

Sizes are the kit's rules with a small margin (SKY130 periphery rules; the values are beside their use).
"""
from __future__ import annotations

import re
import sys
from pathlib import Path

import gdstk

ROOT = Path(__file__).resolve().parent.parent
SCHEMATIC = [ROOT / "circuits" / f for f in ("cp.spice", "cp_opamp.spice", "cp_buf.spice")]
PORTS = "up upb dn dnb icp0 icp1 icp2 en ib_cp vctrl opa_out pgate vdd vss".split()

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
TRACK_W = 0.30    # metal-2 track: encloses via1 (0.055/0.085) and via2 (0.04/0.085)
TRACK_PITCH = 0.48
TRUNK_W = 0.40    # metal-3 trunk: encloses via2 0.2 by 0.065+
TRUNK_PITCH = 0.75
CH_MARGIN = 0.60  # channel edge to first track (stub ends, ring metal)
# an empty track on each side of: the PFD lines (their load is padded to one value, and a swinging
# neighbour would move it), and the op-amp's source and first-stage nodes (coupling between s1 and s2
# bypasses the degeneration resistor; extracted margin at ss, design notes)
QUIET = {"up", "upb", "dn", "dnb", "XOPA.s1", "XOPA.s2", "XOPA.o1", "XOPA.d2"}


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


# ------------------------------------------------------------------ schematic
def _params(tokens):
    out = {}
    for t in tokens:
        if "=" in t:
            k, v = t.split("=", 1)
            out[k.lower()] = float(v)
    return out


def read_schematic():
    """Flat device list of cp: {name: dict(model, nets, w, l, nf)}; subcircuit nets as XINST.net."""
    subckts, cur = {}, None
    for path in SCHEMATIC:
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

    flatten("cp", "", {p: p for p in subckts["cp"]["ports"]})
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


# ------------------------------------------------------------------ floorplan
# up-source order (P1) and its copies for the trim (P2) and down sources (N1): replica in the middle
CC = ["2#0", "0", "1#0", "2#1", "R", "2#2", "1#1", "3", "2#3"]


def cc(prefix, rep):
    out = []
    for t in CC:
        if t == "R":
            out.append(rep)
        else:
            grp, _, fing = t.partition("#")
            out.append(f"{prefix}{grp}#{fing}" if fing else f"{prefix}{grp}")
    return out


ROWS = [
    # name, kind, tokens (left to right)
    ("R", "r", ["R:XRBP:2", "R:XRCN:2", "R:XRV1:6", "R:XRPG:4"]),
    # the op-amp's degeneration and nulling resistors beside its devices, which shortens the wiring of
    # its source and first-stage nodes (o1 53 -> 29 fF); its margin itself was mended by the trim-gate
    # feed XRPG (design notes, "What extraction moved")
    ("Rop", "r", ["R:XOPA.XRS:12", "R:XOPA.XRZ:12"]),
    ("N1", "n", ["D:nfet_01v8:16:8", *cc("XNS", "XRNS"), "XBN", "D:nfet_01v8:16:8",
                 "XDB.XM5*4"]),
    ("N2", "n", ["XOPA.XM1*2#0", "XOPA.XM2*2#0", "XOPA.XM2R*2#0", "XOPA.XM2R*2#1", "XOPA.XM2*2#1",
                 "XOPA.XM1*2#1", "XOPA.XT1", "XOPA.XT2", "XOPA.XM6*2",
                 "XDB.XM1*2#0", "XDB.XM2*2#0", "XDB.XM2*2#1", "XDB.XM1*2#1"]),
    ("P2op", "p", ["XOPA.XM3*2#0", "XOPA.XM4*2#0", "XOPA.XM4*2#1", "XOPA.XM3*2#1", "XOPA.XM5"]),
    # the switches of both rows meet at the N3/P3 boundary, each PFD line's gates side by side, so that
    # the lines' tracks stay short (the PFD drives them; their loads are padded to one value)
    ("N3", "n", ["XVD", "XNE0", "XNE1", "XNE2", "XNE3", "XRNE", "XNC0", "XNC1", "XNC2", "XNC3", "XRNC",
                 "XLZN1", "XLZN2", "XLZN3", "XL3N", "XL0N1", "XL0N2", "XL0IN", "XL1N1", "XL1N2",
                 "XL1IN", "XL2N1", "XL2N2", "XL2IN", "XLEN", "XGNN", "XGPN",
                 "XNON0", "XNON1", "XNON2", "XNON3", "XRNSN", "XNDN0", "XNDN1", "XNDN2", "XNDN3",
                 "XPDN0", "XPDN1", "XPDN2", "XPDN3", "XRPSN", "XPON0", "XPON1", "XPON2", "XPON3"]),
    ("P3", "p", ["XPDP0", "XPDP1", "XPDP2", "XPDP3", "XRPSP", "XPOP0", "XPOP1", "XPOP2", "XPOP3",
                 "XL3P", "XL0P1", "XL0P2", "XL0IP", "XL1P1", "XL1P2", "XL1IP", "XL2P1", "XL2P2",
                 "XL2IP", "XLEP", "XGPP", "XGNP", "XLZP"]),
    ("P2", "p", ["XPE0", "XPE1", "XPE2", "XPE3", "XRPE", "D:pfet_01v8_lvt:3:4", *cc("XPT", "XRPT"),
                 "D:pfet_01v8_lvt:3:4", "XPC0", "XPC1", "XPC2", "XPC3", "XRPC",
                 "XDB.XM3*2#0", "XDB.XM4*2#0", "XDB.XM4*2#1", "XDB.XM3*2#1"]),
    ("P1", "p", ["D:pfet_01v8_lvt:94:8", "XBD", *cc("XPF", "XRPF"), "XBC", "D:pfet_01v8_lvt:94:8"]),
]


# bands of rows, bottom to top; rows of one band stand side by side and share the channels above and below
BANDS = [["R", "caps:bottom"], ["N1"], ["N2", "P2op", "Rop"], ["N3", "caps:pad", "P3"], ["P2"], ["P1"]]
ROW_GAP = 2.0      # between the rings of two rows in one band (n-well to n-diffusion and tap rules)

# MIM capacitors: above the stack (plates reached from below) and below it (reached from above)
TOP_CAPS = ["XCVCP", "XCREP", "XCDMP"]
# capacitors standing in a band beside its rows, plates reached from the channel above: the filter-side
# ones beside the resistors, the PFD lines' padding between the n and p switch rows
CAP_GROUPS = {"caps:bottom": ["XCVCN", "XOPA.XCC"], "caps:pad": ["XCLDN", "XCLDB", "XCLUB"]}
CAP_GAP = 2.0      # between capacitors and from the stack: other-net metal 3 keeps 1.2 um from a plate


class Layout:
    def __init__(self):
        self.devices = read_schematic()
        self.lib = gdstk.Library(unit=1e-6, precision=5e-9)
        self.cell = self.lib.new_cell("cp")
        self.drawn = set()
        self.rows = []        # (name, kind, x0, y0, x1, y1)
        self.pins = []        # (net, x, y, side, row index)
        self.fixed = []       # (net, x0, x1, y, +1 up / -1 down, capacitor) tabs: fixed trunk ends
        self.blocked = []     # (capacitor, (x0, y0, x1, y1)): areas that other trunks keep out of

    # ---- one row of MOS devices (or of resistors, tokens R:NAME:SEGMENTS) in its tap ring ----
    def mos_row(self, name, kind, tokens, y0, x0=0.0, band=0):
        c = self.cell
        pins = Pins()
        x = x0 + RING_W + RING_GAP
        yd = y0 + RING_W + RING_GAP
        top = yd
        implants, lvts = [], []
        parsed = [None if tok.startswith("R:") else parse_token(tok, self.devices) for tok in tokens]
        # rows of tall devices get a tap strip between every two islands: no diffusion may lie 15 um
        # or more from a tap (LU.3)
        tall = max((p[1] for p in parsed if p), default=0.0) > 25.0
        gap = 2 * RING_GAP + RING_W if tall else 1.0 if kind == "r" else DEV_GAP
        strips_x = []
        for tok, parsed_tok in zip(tokens, parsed):
            if tok.startswith("R:"):
                # a poly resistor in segments; both ends on metal 1 at its top (even segment count)
                _, rname, nseg = tok.split(":")
                dev = self.devices[rname]
                r = res_hpo(c, x, yd, dev["l"], int(nseg))
                for net, m in ((dev["nets"][0], r["a"]), (dev["nets"][1], r["b"])):
                    pins.add(net, (m[0] + m[2]) / 2, m[3], "up")
                self.drawn.add(rname)
                top = max(top, r["bbox"][3])
                x = r["bbox"][2] + gap
                strips_x.append(r["bbox"][2] + RING_GAP)
                continue
            model, wf, l, nfing, d, g, s = parsed_tok
            if _kind(model) != kind:
                raise ValueError(f"{tok} is not a {kind} device")
            if not tok.startswith("D:"):
                self.drawn.add(tok)
            x1 = mos(c, x, yd, model, wf, l, nfing, d, g, s, pins)
            implants.append((x, yd, x1, yd + wf))
            if _lvt(model):
                lvts.append((x, yd, x1, yd + wf))
            top = max(top, yd + wf + 0.13 + 0.40)
            x = x1 + gap
            strips_x.append(x1 + RING_GAP)
        x_end = x - gap + RING_GAP + RING_W
        y1 = top + RING_GAP + RING_W
        # implants of the devices (merged across the row, grown 0.125 past diffusion), lvtn 0.18 past gates
        sd = "psdm" if kind == "p" else "nsdm"
        self._merged(sd, implants, 0.125)
        self._merged("lvtn", lvts, 0.18)
        # tap ring: tap (65/44) with the opposite implant, licons, li1 ring; n-well over a p row
        tapimp = "nsdm" if kind == "p" else "psdm"    # kind "r" (resistors) sits in a p-tap ring
        sup = "vdd" if kind == "p" else "vss"
        X0, X1, Y0, Y1 = x0, x_end, y0, y1
        strips = [(X0, Y0, X1, Y0 + RING_W), (X0, Y1 - RING_W, X1, Y1),
                  (X0, Y0, X0 + RING_W, Y1), (X1 - RING_W, Y0, X1, Y1)]
        if tall:
            strips += [(sx, Y0, sx + RING_W, Y1) for sx in strips_x[:-1]]
        for (a, b, e, f) in strips:
            rect(c, "tap", a, b, e, f)
        self._merged(tapimp, strips, 0.125)
        h = RING_W / 2
        verticals = [X0 + h, X1 - h] + ([sx + h for sx in strips_x[:-1]] if tall else [])
        for yy in (Y0 + h, Y1 - h):
            n = int((X1 - X0) / 0.68)
            for i in range(n + 1):
                xc = X0 + h + i * 0.68
                if min(abs(xc - v) for v in verticals) > 0.5 and xc < X1 - h - 0.5:
                    cut(c, "licon", xc, yy)
            rect(c, "li", X0, yy - h, X1, yy + h)
        for v in verticals:
            n = int((Y1 - Y0 - 2 * RING_W) / 0.68)
            for i in range(n + 1):
                cut(c, "licon", v, Y0 + h + 0.5 + i * 0.68) if Y0 + h + 0.5 + i * 0.68 < Y1 - h - 0.5 else None
            rect(c, "li", v - h, Y0, v + h, Y1)
        # ring pins: metal-1 over the bottom-left and bottom-right corners, stubs down
        for xc in (X0 + h, X1 - h):
            cut(c, "mcon", xc, Y0 + h)
            rect(c, "m1", xc - 0.115, Y0 + h - CT / 2 - 0.06, xc + 0.115, Y0 + h + CT / 2 + 0.06)
            pins.add(sup, xc, Y0 + h - CT / 2 - 0.06, "down")
        if kind == "p":
            rect(c, "nwell", X0 - 0.18, Y0 - 0.18, X1 + 0.18, Y1 + 0.18)
        self.rows.append((name, kind, X0, Y0, X1, Y1))
        for (net, px, py, side) in pins.items:
            self.pins.append((net, px, py, side, band))
        return X1, Y1

    def _merged(self, layer, boxes, grow):
        if not boxes:
            return
        polys = [gdstk.rectangle((a - grow, b - grow), (e + grow, f + grow)) for (a, b, e, f) in boxes]
        # close gaps under the implant's minimum spacing (0.38) so that no notch is left between islands
        merged = gdstk.offset(gdstk.offset(polys, 0.2, join="miter"), -0.2, join="miter")
        lay, dt = LAYER[layer]
        for p in merged:
            self.cell.add(gdstk.Polygon([(snap(a), snap(b)) for a, b in p.points], layer=lay, datatype=dt))

    # ---- wiring ----
    def wire(self, channels):
        """channels: {c: (y0, y1)} for channel c between band c and band c + 1; channel -1 lies below
        band 0 and the last one above the top band. Pins, capacitor tabs and capacitor areas are the
        ones the drawing steps collected."""
        c = self.cell
        # group the pins by (channel, zone)
        slots = {}
        for (net, x, y, side, r) in self.pins:
            ch, zone = (r, "lo") if side == "up" else (r - 1, "hi")
            slots.setdefault((ch, zone), {}).setdefault(net, []).append((x, y))
        # track y per (channel, zone, net)
        track_y = {}
        for ch, (yb, yt) in channels.items():
            lo = sorted(slots.get((ch, "lo"), {}), key=lambda n: -len(slots[(ch, "lo")][n]))
            hi = sorted(slots.get((ch, "hi"), {}), key=lambda n: len(slots[(ch, "hi")][n]))
            y = yb + CH_MARGIN + TRACK_W / 2
            for zone, nets in (("lo", lo), ("hi", hi)):
                for net in nets:
                    if net in QUIET:
                        y += TRACK_PITCH
                    track_y[(ch, zone, net)] = y
                    y += TRACK_PITCH * (2 if net in QUIET else 1)
            assert y - TRACK_PITCH + TRACK_W / 2 + CH_MARGIN <= yt + 1e-6, f"channel {ch} too small"
        # nets that need a trunk: on more than one track, or a port
        tracks_of = {}
        for (ch, zone, net), y in track_y.items():
            tracks_of.setdefault(net, []).append((ch, zone, y))
        trunks = []   # (net, x, ylo, yhi)
        taken = []    # (x, ylo, yhi)

        def free(x, ylo, yhi, owner=None):
            """No other trunk beside it, and no capacitor area but its owner's (a tab's own plate)."""
            for (tx, tlo, thi) in taken:
                if abs(tx - x) < TRUNK_PITCH - 1e-6 and not (yhi + 0.4 < tlo or ylo - 0.4 > thi):
                    return False
            for (cap, (a, b, e, f)) in self.blocked:
                if cap != owner and x + TRUNK_W / 2 > a and x - TRUNK_W / 2 < e \
                        and yhi + TRUNK_W / 2 > b and ylo - TRUNK_W / 2 < f:
                    return False
            return True

        # capacitor tabs first (fixed x): each tab's trunk runs from the tab, away from its plate, to the
        # nearest track of its net; then one trunk a net over all its tracks, nearest its pins' middle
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
        # tracks, stubs and vias: a via2 wherever one of the net's trunks crosses one of its tracks
        for (ch, zone, net), y in track_y.items():
            pts = slots[(ch, zone)][net]
            crossing = [xt for (n, xt, lo, hi) in trunks if n == net and lo - 1e-6 <= y <= hi + 1e-6]
            xs = [x for x, _ in pts] + crossing
            rect(c, "m2", min(xs) - 0.3, y - TRACK_W / 2, max(xs) + 0.3, y + TRACK_W / 2)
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

    def build(self):
        rows = {r[0]: r for r in ROWS}
        counts = self._count_tracks(rows)
        n = len(BANDS)
        channels = {-1: (0.0, self._ch_height(counts.get(-1, 0)))}
        y = channels[-1][1]
        for i, band in enumerate(BANDS):
            x0, ytop = 0.0, y
            for name in band:
                if name in CAP_GROUPS:
                    group = CAP_GROUPS[name]
                    y_cap = y + max(self.devices[c]["l"] for c in group) + 2.4
                    x0 = self.caps(group, y_cap, top=False, x=x0 + CAP_GAP) + ROW_GAP - CAP_GAP
                    ytop = max(ytop, y_cap)
                    continue
                _, kind, toks = rows[name]
                x1, y1 = self.mos_row(name, kind, toks, y, x0, band=i)
                x0, ytop = x1 + ROW_GAP, max(ytop, y1)
            channels[i] = (ytop, ytop + self._ch_height(counts.get(i, 0)))
            y = channels[i][1]
        self.caps(TOP_CAPS, channels[n - 1][1] + CAP_GAP, top=True)
        self.wire(channels)
        self.labels()
        return self

    def caps(self, names, y_edge, top, x=1.0):
        """Capacitors side by side from the left; with top=True drawn mirrored above y_edge (plates'
        tabs facing down), else below y_edge (tabs facing up). Tabs become fixed trunk ends."""
        for name in names:
            dev = self.devices[name]
            tmp = gdstk.Cell("tmp")
            r = mim(tmp, x, 0.0, dev["w"], dev["l"])
            height = r["bbox"][3]
            for poly in tmp.polygons:
                q = poly.copy()
                if top:
                    q.mirror((0, 0), (1, 0))
                    q.translate(0, y_edge + height)
                else:
                    q.translate(0, y_edge - height)
                self.cell.add(q)
            for net, tab in ((dev["nets"][0], r["top"]), (dev["nets"][1], r["bot"])):
                # the trunk lands 0.25 um inside the tab's outer edge and stays off the plate's keep-out
                yc = tab[3] - 0.25
                yc = y_edge + height - yc if top else y_edge - height + yc
                self.fixed.append((net, tab[0], tab[2], snap(yc), -1 if top else 1, name))
            self.drawn.add(name)
            # no other trunk within the plate's keep-out (and 0.1 um of margin)
            k = KEEPOUT_M3 + 0.1
            y_lo, y_hi = (y_edge, y_edge + height) if top else (y_edge - height, y_edge)
            self.blocked.append((name, (r["bbox"][0] - k, y_lo - k, r["bbox"][2] + k, y_hi + k)))
            x = r["bbox"][2] + CAP_GAP
        return x

    def _count_tracks(self, rows):
        """Upper bound of the tracks in each channel: the distinct nets of its two zones."""
        up, dn = {}, {}
        for i, band in enumerate(BANDS):
            for name in band:
                if name in CAP_GROUPS:
                    continue
                _, kind, toks = rows[name]
                for tok in toks:
                    if tok.startswith("R:"):
                        up.setdefault(i, set()).update(self.devices[tok.split(":")[1]]["nets"][:2])
                        continue
                    model, wf, l, nfing, d, g, s = parse_token(tok, self.devices)
                    up.setdefault(i, set()).add(g)
                    dn.setdefault(i - 1, set()).update({d, s})
                dn.setdefault(i - 1, set()).add("vdd" if kind == "p" else "vss")
        return {k: len(up.get(k, ())) + len(dn.get(k, ())) + 2 * len((up.get(k, set()) | dn.get(k, set())) & QUIET)
                for k in set(up) | set(dn)}

    def _ch_height(self, ntracks):
        return 2 * CH_MARGIN + max(ntracks, 1) * TRACK_PITCH

    def check_complete(self):
        """Every device of the schematic drawn in full: each MOS token's fingers add up to the device's
        width, and every resistor and capacitor is placed."""
        drawn_w = {}
        for tok in self.drawn:
            name = TOKEN.fullmatch(tok).group(1)
            if not self.devices[name]["model"].startswith(("nfet", "pfet")):
                drawn_w[name] = self.devices[name]["w"]
                continue
            model, wf, l, nfing, *_ = parse_token(tok, self.devices)
            drawn_w[name] = drawn_w.get(name, 0.0) + wf * nfing
        return [f"{name} (drawn W {drawn_w.get(name, 0.0)} of {dev['w']})"
                for name, dev in self.devices.items() if abs(drawn_w.get(name, 0.0) - dev["w"]) > 1e-6]


def main(argv):
    out = Path(argv[1]) if len(argv) > 1 else ROOT / "build" / "layout" / "cp.gds"
    lay = Layout().build()
    miss = lay.check_complete()
    if miss:
        print("layout/cp.py: not drawn:", ", ".join(miss), file=sys.stderr)
        return 1
    out.parent.mkdir(parents=True, exist_ok=True)
    lay.lib.write_gds(str(out))
    bb = lay.cell.bounding_box()
    print(f"layout/cp.py: wrote {out} ({bb[1][0] - bb[0][0]:.1f} x {bb[1][1] - bb[0][1]:.1f} um)")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
