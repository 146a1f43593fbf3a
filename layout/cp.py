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

The devices, tap rings, capacitors and resistors are layout/devices.py's primitives; the wiring scheme is this
script's own.
"""
from __future__ import annotations

import sys
from pathlib import Path

import gdstk

from devices import (write, KEEPOUT_M3, LAYER, cut, mim, parse_token,
                     read_schematic, rect, row, snap)

ROOT = Path(__file__).resolve().parent.parent
SCHEMATIC = [ROOT / "circuits" / f for f in ("cp.spice", "cp_opamp.spice", "cp_buf.spice")]
PORTS = "up upb dn dnb icp0 icp1 icp2 en ib_cp vctrl opa_out pgate vdd vss".split()

# ---- the wiring scheme's sizes (um) ----
TRACK_W = 0.30    # metal-2 track: encloses via1 (0.055/0.085) and via2 (0.04/0.085)
TRACK_PITCH = 0.48
TRUNK_W = 0.40    # metal-3 trunk: encloses via2 0.2 by 0.065+
TRUNK_PITCH = 0.75
CH_MARGIN = 0.60  # channel edge to first track (stub ends, ring metal)
# an empty track on each side of: the PFD lines (their load is padded to one value, and a swinging
# neighbour would move it), and the op-amp's source and first-stage nodes (coupling between s1 and s2
# bypasses the degeneration resistor; extracted margin at ss, design notes)
QUIET = {"up", "upb", "dn", "dnb", "XOPA.s1", "XOPA.s2", "XOPA.o1", "XOPA.d2"}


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
        self.devices = read_schematic(SCHEMATIC, "cp")
        self.lib = gdstk.Library(unit=1e-6, precision=5e-9)
        self.cell = self.lib.new_cell("cp")
        self.drawn = set()
        self.rows = []        # (name, kind, x0, y0, x1, y1)
        self.pins = []        # (net, x, y, side, row index)
        self.fixed = []       # (net, x0, x1, y, +1 up / -1 down, capacitor) tabs: fixed trunk ends
        self.blocked = []     # (capacitor, (x0, y0, x1, y1)): areas that other trunks keep out of

    # ---- one row of MOS devices (or of resistors, tokens R:NAME:SEGMENTS) in its tap ring ----
    def mos_row(self, name, kind, tokens, y0, x0=0.0, band=0):
        X1, Y1, pins = row(self.cell, self.devices, kind, tokens, x0, y0, self.drawn)
        self.rows.append((name, kind, x0, y0, X1, Y1))
        for (net, px, py, side) in pins:
            self.pins.append((net, px, py, side, band))
        return X1, Y1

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


def main(argv):
    return write(Layout().build(), argv, "cp")


if __name__ == "__main__":
    sys.exit(main(sys.argv))
