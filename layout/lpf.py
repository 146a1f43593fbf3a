"""Layout of the HEIPL loop filter `lpf`: C1, C2, R1 with its switches, the code decoder and the discharge
switches (SKY130, gdstk).

    python3 layout/lpf.py [OUT.gds]        (make gds: build/layout/lpf.gds)

The devices and their nets are read from the schematic (circuits/lpf.spice), so that the drawing and the
netlist cannot part. What is drawn by hand here is the floorplan:

- C1's sixteen units stand in a 4 x 4 array at the top, every unit the same tile: its capm square centred
  in a met3 square that abuts its neighbours' (the bottom plates, nb, are one sheet), and its met4 top
  plate with a met4 cross from edge to edge of the tile, so that neighbouring crosses meet and every unit
  sees the same plates and the same wiring. vctrl is met4 over nb's sheet and nothing else: its own
  capacitance to vss stays small, while the sheet's substrate capacitance sits on nb, which R1 holds low.
- Below the array, a band: C2 under the array's first column, its top plate joined to that column's cross
  by a short met4 neck, its bottom plate (vss) by a met3 tab to the band's vss track; beside it the
  vctrl trunk (met3, up to a via3 and a met4 strap into C2's top plate); then a row of nfets (the discharge switches, the
  enable inverter's nfet, the decoder's nfets, R1's switches in four fingers of W/4) under a row of
  pfets (the enable inverter's and the decoder's), each in its tap ring; R1's four bars to the right of
  the nfets in a p-tap ring of their own, the chain's nodes alternating between the bars' bottom heads
  (t1, t3, next to the switches' drains) and top heads (nb, t2; vss joins the ring by li1).
- The wiring follows the pump's scheme (layout/cp.py): gates leave at the top of a row and sources and
  drains at the bottom, as metal-1 stubs into the channel below, between or above the rows; in a
  channel each net has one metal-2 track for the stubs from below and one for those from above (nets
  that do not overlap share a height), and a net on more than one track has one vertical metal-3
  trunk, nb's running on into the array's sheet. Every port is labelled on its metal-3 trunk.

The devices, tap rings and resistor bars are layout/devices.py's primitives; the MIM tiles, the band's
floorplan and its wiring are this script's own.
"""
from __future__ import annotations

import sys
from pathlib import Path

import gdstk

from devices import (write, CAPM_M3, HEAD, M4_IN, RPM_Y, RING_GAP, RING_W, _via3_grid, cut, label,
                     read_schematic, rect, res_bar, row, snap, tap_ring, via)

ROOT = Path(__file__).resolve().parent.parent
SCHEMATIC = [ROOT / "circuits" / "lpf.spice"]
PORTS = "vctrl en icp0 icp1 icp2 vdd vss".split()

# ---- rows, left to right: each gate next to the devices that drive or share its net ----
N_ROW = ["XSW1", "XSW2", "XENBN", "XAN1", "XAN2", "XBN1", "XBN2", "XDN1", "XDN2", "XCN1", "XCN2", "XCIN",
         "XEN1", "XEN2", "XEN3", "XEN4", "XEIN", "XS2*4", "XS3*4", "XS1*4"]
P_ROW = ["XENBP", "XAP1", "XAP2", "XBP1", "XBP2", "XDP1", "XDP2", "XCP1", "XCP2", "XCIP",
         "XEP1", "XEP2", "XEP3", "XEP4", "XEIP"]
R1 = ["XRA", "XRB", "XRC", "XRD"]     # in the chain's order, nb - t1 - t2 - t3 - vss
C1 = [f"XC1_{k}" for k in range(16)]

# ---- sizes (um) ----
UNIT_GAP = 1.2     # capm to capm in the array (capm.2a 0.84); each tile's met3 reaches 0.6 past its capm
STRAP = 2.0        # the met4 cross of a tile, and C2's neck
C2_GAP = 2.5       # C2's capm to the array's: other plates' met3 1.34 from a capm (capm.11, capm.2b_a)
SHEET_GAP = 1.0    # the top channel to the array's sheet (trunks end 0.64 under the channel's top)
VCTRL_GAP = 1.6    # C2's plate to the vctrl trunk's edge (1.8 from its capm)
ROW_GAP = 2.0      # the nfet row's ring to R1's
RPM_SPACE = 0.84   # between two bars' RPM (rpm.2)
TRACK_W = 0.30     # metal-2 track: encloses via1 (0.055/0.085) and via2 (0.04/0.085)
TRACK_PITCH = 0.48
TRUNK_W = 0.40     # metal-3 trunk: encloses via2 0.2 by 0.065+
TRUNK_PITCH = 0.75
CH_MARGIN = 0.60   # channel edge to its first track's centre, less half a pitch (ring metal, stub ends)
TRACK_END = 0.30   # a track's metal past its last stub or trunk
SHARE_GAP = 0.50   # two tracks at one height: metal-2 space between their ends
PORT_LEN = 2.0     # a port's trunk at least this long

# channels: A under the nfets and R1, B between the nfets and the pfets, C over the pfets and R1
LEVEL = {"A": 0, "B": 2, "C": 4}


class Lpf:
    def __init__(self):
        self.devices = read_schematic(SCHEMATIC, "lpf")
        self.lib = gdstk.Library(unit=1e-6, precision=5e-9)
        self.cell = self.lib.new_cell("lpf")
        self.drawn = set()

    # ---- R1: the four bars in a p-tap ring, lower-left of the ring at (x0, 0) ----
    def r1(self, cell, x0):
        """Returns (x1, y1, pins) with pins (net, x, y, channel, zone)."""
        yb = RING_W + RING_GAP
        xb = x0 + RING_W + RING_GAP
        pins, tops = [], []
        for k, name in enumerate(R1):
            dev = self.devices[name]
            top, bot = (dev["nets"][0], dev["nets"][1]) if k % 2 == 0 else (dev["nets"][1], dev["nets"][0])
            if k + 1 < len(R1):
                nxt = self.devices[R1[k + 1]]["nets"][:2]
                assert (bot if k % 2 == 0 else top) == nxt[0], f"{name}: R1's bars are not a chain"
            r = res_bar(cell, xb, yb, dev["l"])
            self.drawn.add(name)
            tops.append((top, r["a"]))
            pins.append((bot, (r["b"][0] + r["b"][2]) / 2, r["b"][1], "A", "hi"))
            xb = r["bbox"][2] + RPM_SPACE
        x1 = snap(xb - RPM_SPACE + RING_GAP + RING_W)
        y1 = snap(max(self.devices[n]["l"] for n in R1) + 2 * HEAD + 2 * RPM_Y + yb + RING_GAP + RING_W)
        for net, m in tops:
            if net == "vss":
                # the grounded end: its head's li1 runs up into the ring's top strip
                rect(cell, "li", m[0] - 0.05, m[3] - 0.5, m[0] + 0.30, y1 - RING_W / 2)
            else:
                pins.append((net, (m[0] + m[2]) / 2, m[3], "C", "lo"))
        for (net, x, y, side) in tap_ring(cell, "r", x0, 0.0, x1, y1):
            pins.append((net, x, y, "A", "hi"))
        return x1, y1, pins

    # ---- trunks: one x for each net on more than one track, or a port ----
    def place_trunks(self, pins, fixed, x_min, x_max):
        where = {}
        for (net, x, y, g, ch, zone) in pins:
            where.setdefault(net, set()).add((ch, zone))
        taken = [(x, -1, 6) for x in fixed.values()]
        trunks = dict(fixed)
        # the long ones first, each nearest the middle of its pins
        order = sorted((n for n in where if n not in fixed),
                       key=lambda n: (-(n == "nb"), -len(where[n]), n))
        for net in order:
            lv = sorted(LEVEL[ch] for ch, _ in where[net])
            if net == "nb":
                span = (lv[0], 6)                       # on into the array's sheet
            elif len(where[net]) > 1:
                span = (lv[0], lv[-1])
            elif net in PORTS:
                span = (lv[0] - 1, lv[0])               # a port's stub, down from its one track
            else:
                continue
            xs = sorted(x for (n, x, *_r) in pins if n == net)
            want = xs[len(xs) // 2]
            for k in range(4000):
                ok = None
                for xt in (snap(want + k * 0.05), snap(want - k * 0.05)):
                    if x_min <= xt <= x_max and all(abs(tx - xt) >= TRUNK_PITCH - 1e-6 or span[1] < lo or
                                                    span[0] > hi for (tx, lo, hi) in taken):
                        ok = xt
                        break
                if ok is not None:
                    break
            else:
                raise RuntimeError(f"no room for the trunk of {net}")
            trunks[net] = ok
            taken.append((ok, *span))
        return trunks

    # ---- tracks: one a net, channel and zone; nets that do not overlap share a height ----
    def tracks(self, pins, trunks):
        ext = {}
        for (net, x, y, g, ch, zone) in pins:
            a, b = ext.get((ch, zone, net), (x, x))
            ext[(ch, zone, net)] = (min(a, x), max(b, x))
        for (ch, zone, net), (a, b) in list(ext.items()):
            if net in trunks:
                ext[(ch, zone, net)] = (min(a, trunks[net]), max(b, trunks[net]))
        index, count = {}, {}
        for ch in LEVEL:
            k0 = 0
            for zone in ("lo", "hi"):     # the stubs from below end under those from above
                heights = []              # right end of each height's last track
                for (c, z, net), (a, b) in sorted(ext.items(), key=lambda kv: kv[1][0]):
                    if (c, z) != (ch, zone):
                        continue
                    for k, end in enumerate(heights):
                        if a - TRACK_END >= end + SHARE_GAP:
                            break
                    else:
                        k = len(heights)
                        heights.append(0.0)
                    heights[k] = b + TRACK_END
                    index[(ch, zone, net)] = k0 + k
                k0 += len(heights)
            count[ch] = k0
        return ext, index, count

    def build(self):
        c, dev = self.cell, self.devices
        w1, w2 = dev[C1[0]]["w"], dev["XC2"]["w"]
        pitch = snap(w1 + UNIT_GAP)
        # C2 under the array's first column; the vctrl trunk beside it, the rows beside that
        c2x = snap(pitch / 2 - w2 / 2)
        plate_r = snap(c2x + w2 + CAPM_M3)
        x_v = snap(plate_r + VCTRL_GAP + TRUNK_W / 2)
        x_t = snap(plate_r - TRUNK_W / 2)
        x_rows = snap(x_v + TRUNK_W / 2 + 1.0)

        # the rows and R1 drawn at y = 0 first: their pins' x fix the trunks and the tracks, whose
        # counts fix the channels' heights
        tn, tp, tr = gdstk.Cell("n"), gdstk.Cell("p"), gdstk.Cell("r")
        xn1, hn, pn = row(tn, dev, "n", N_ROW, x_rows, 0.0, drawn=self.drawn)
        _, hp, pp = row(tp, dev, "p", P_ROW, x_rows, 0.0, drawn=self.drawn)
        xr1, hr, pr = self.r1(tr, xn1 + ROW_GAP)
        pins = [(n, x, y, "n", "B", "lo") if s == "up" else (n, x, y, "n", "A", "hi") for (n, x, y, s) in pn]
        pins += [(n, x, y, "p", "C", "lo") if s == "up" else (n, x, y, "p", "B", "hi") for (n, x, y, s) in pp]
        pins += [(n, x, y, "r", ch, z) for (n, x, y, ch, z) in pr]
        trunks = self.place_trunks(pins, {"vctrl": x_v, "vss": x_t}, x_v + TRUNK_PITCH, xr1)
        ext, index, count = self.tracks(pins, trunks)
        h = {ch: snap(2 * CH_MARGIN + max(count[ch], 1) * TRACK_PITCH) for ch in LEVEL}

        # heights: channel A at the bottom, the nfets and R1 on it, channel B, the pfets, channel C over
        # the pfets and R1, then the array; C2's plate stands on the nfets' level
        y_n = h["A"]
        y_b = snap(y_n + hn)
        y_p = snap(y_b + h["B"])
        y_c = snap(max(y_p + hp, y_n + hr))
        y_sheet = snap(max(y_c + h["C"] + SHEET_GAP,
                           y_n + 0.3 + CAPM_M3 + w2 + C2_GAP - UNIT_GAP / 2))
        ych = {"A": 0.0, "B": y_b, "C": y_c}
        off = {"n": y_n, "p": y_p, "r": y_n}
        for tmp, g in ((tn, "n"), (tp, "p"), (tr, "r")):
            for poly in tmp.polygons:
                c.add(poly.copy().translate(0, off[g]))
        track_y = {key: snap(ych[key[0]] + CH_MARGIN + TRACK_PITCH / 2 + k * TRACK_PITCH)
                   for key, k in index.items()}

        # C1: sixteen identical tiles
        y_cap1 = snap(y_sheet + UNIT_GAP / 2)
        for k, name in enumerate(C1):
            assert dev[name]["nets"] == ["vctrl", "nb"] and dev[name]["w"] == w1 == dev[name]["l"]
            i, j = k % 4, k // 4
            tx, ty = snap(i * pitch), snap(y_sheet + j * pitch)
            x0, y0 = snap(tx + UNIT_GAP / 2), snap(ty + UNIT_GAP / 2)
            self.plates(x0, y0, w1, UNIT_GAP / 2)
            xm, ym = snap(x0 + w1 / 2), snap(y0 + w1 / 2)
            rect(c, "m4", tx, ym - STRAP / 2, tx + pitch, ym + STRAP / 2)
            rect(c, "m4", xm - STRAP / 2, ty, xm + STRAP / 2, ty + pitch)
            self.drawn.add(name)
        # C2: its top plate's neck up into the first column's cross, its bottom plate's tab down to vss
        assert dev["XC2"]["nets"] == ["vctrl", "vss"]
        y_c2 = snap(y_cap1 - C2_GAP - w2)
        self.plates(c2x, y_c2, w2, CAPM_M3)
        self.drawn.add("XC2")
        xm = snap(c2x + w2 / 2)
        rect(c, "m4", xm - STRAP / 2, y_c2 + w2 - M4_IN - 1.0, xm + STRAP / 2, y_sheet + UNIT_GAP / 2 + 1.0)
        # vctrl's trunk lands on a via3 at C2's middle height, met4 from there into C2's top plate
        y_v = snap(y_c2 + w2 / 2)
        via(c, x_v, y_v, "m3", "m4")
        rect(c, "m4", c2x + w2 - M4_IN - 1.0, y_v - 0.5, x_v + 0.165, y_v + 0.5)

        # trunks: from the lowest track to the highest; nb's on into the sheet, vss's up into C2's plate,
        # vctrl's up to its via3; a port on one track gets a stub down from it
        ys = {}
        for (ch, zone, net), y in track_y.items():
            ys.setdefault(net, []).append(y)
        for net, xt in trunks.items():
            lo, hi = min(ys[net]), max(ys[net])
            if net == "nb":
                hi = y_sheet + 0.2
            elif net == "vss":
                hi = y_c2 - CAPM_M3 + 0.2
            elif net == "vctrl":
                hi = y_v + 0.1
            elif net in PORTS and hi - lo < PORT_LEN:
                lo = hi - PORT_LEN
            rect(c, "m3", xt - TRUNK_W / 2, lo - TRUNK_W / 2, xt + TRUNK_W / 2, hi + TRUNK_W / 2)
        # tracks, stubs and vias
        for (ch, zone, net), y in track_y.items():
            a, b = ext[(ch, zone, net)]
            rect(c, "m2", a - TRACK_END, y - TRACK_W / 2, b + TRACK_END, y + TRACK_W / 2)
            for (n, x, py, g, pch, pz) in pins:
                if (n, pch, pz) != (net, ch, zone):
                    continue
                py = snap(py + off[g])
                rect(c, "m1", x - 0.115, min(py, y), x + 0.115, max(py, y))
                rect(c, "m1", x - 0.13, y - 0.16, x + 0.13, y + 0.16)
                cut(c, "via", x, y, 0.15)
            if net in trunks:
                cut(c, "via2", trunks[net], y, 0.2)
        for net in PORTS:     # on the trunk's lowest track
            label(c, net, trunks[net], min(ys[net]))
        labelled = {lb.text for lb in c.labels}
        if labelled != set(PORTS):
            raise RuntimeError(f"ports labelled {sorted(labelled)}, not {PORTS}")
        return self

    def plates(self, x0, y0, w, margin):
        """A square MIM with its capm's lower-left at (x0, y0): met3 plate `margin` past the capm, the via3
        array, and the met4 top plate M4_IN inside it."""
        c = self.cell
        rect(c, "m3", x0 - margin, y0 - margin, x0 + w + margin, y0 + w + margin)
        rect(c, "capm", x0, y0, x0 + w, y0 + w)
        _via3_grid(c, x0, y0, x0 + w, y0 + w)
        rect(c, "m4", x0 + M4_IN, y0 + M4_IN, x0 + w - M4_IN, y0 + w - M4_IN)


def main(argv):
    return write(Lpf().build(), argv, "lpf")


if __name__ == "__main__":
    sys.exit(main(sys.argv))
