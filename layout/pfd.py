"""Layout of the HEIPL phase-frequency detector `pfd` (SKY130, gdstk).

    python3 layout/pfd.py build/layout/pfd.gds

The devices and their nets are read from the schematic (circuits/pfd.spice), so that the drawing and the
netlist cannot part. What is drawn by hand here is the floorplan:

- Columns of devices, a pfet above an nfet, across the cell: the up half (xu) on the left, the down
  half (xd) on the right as its mirror image (the same columns in the reverse order, each device with
  an odd finger count with its source and drain exchanged), the enable inverter on the axis, so that
  up and dn, upb and dnb, ru and rd see the same wiring. A column's two devices share their gate net
  where the circuit allows (an inverter, the flop's clocked pair), and their gate contacts face each
  other across the middle channel, joined by a straight metal-1 jumper.
- The nfets' gates leave at their top and the pfets' (drawn upside down) at their bottom, into the
  middle channel; sources and drains leave outwards, into a channel below the nfets and one above the
  pfets, through a tap strip on each outer side (p-tap below, n-tap above, in the n-well).
- In each channel a net has one horizontal metal-2 track; nets that do not overlap share a track's
  height (a net and its mirror always), so the channels stay a few tracks high. A net on more than one
  channel, and every port, has one vertical metal-3 trunk joining its tracks (mirror pairs mirrored).
- Every port is labelled on its metal-3 trunk in the top cell.

The devices, implants and labels are layout/devices.py's primitives; the columns, the one-sided tap
strips and the wiring are this script's own.
"""
from __future__ import annotations

import math
import sys
from pathlib import Path

import gdstk

from devices import (write, CT, DEV_GAP, RING_W, SD_END, SD_IN, Pins, cut, label,
                     merged, mos, read_schematic, rect, snap)

ROOT = Path(__file__).resolve().parent.parent
SCHEMATIC = [ROOT / "circuits" / "pfd.spice"]
PORTS = "ref fb en up upb dn dnb vdd vss".split()

# ---- the wiring scheme's sizes (um): layout/cp.py's tracks and trunks, tighter margins ----
TRACK_W = 0.30    # metal-2 track: encloses via1 (0.055/0.085) and via2 (0.04/0.085)
TRACK_PITCH = 0.48
TRUNK_W = 0.40    # metal-3 trunk: encloses via2 0.2 by 0.065+
TRUNK_PITCH = 0.75
TRUNK_SPACE = 1.50  # trunks kept this far apart where there is room (less coupling)
CH_MARGIN = 0.40  # channel edge to the first track's centre line less half a pitch (stub ends, pads)
TRACK_END = 0.30  # metal 2 past the outermost stub or trunk
SHARE_GAP = 0.50  # two tracks at one height: metal-2 space between their ends (m2.2: 0.14)
FINGER_MAX = 2.3  # widest finger: wider devices are folded into fingers of at most this width
NWELL_ENC = 0.38  # n-well past the p-diffusion towards the nfets (nwell.5 0.18, with margin)
TAP_GAP = 0.45    # tap strip to diffusion: the implants (0.125 each) stay apart (difftap.3 0.27)

# One half's columns, outer edge to the axis: (pfet, nfet) of the up half. The output drivers stand
# outside, the flop in the middle, and the loop's devices near the axis, where the cross-coupled
# AND inputs ru and rd meet: the r inverter's load (the arm stack's r gate, the AND, the ob driver)
# beside it and the AND's rx device last.
HALF = [("XO_P", "XO_N"), ("XT_P", "XT_N"), ("XM3", "XM5"), ("XA3", "XM4"), ("XKX", None),
        ("XI_P", "XI_N"), ("XA2", "XR1"), ("XA1", "XR3"), ("XOB_P", "XOB_N"), (None, "XR2")]
AXIS = ("XEN_P", "XEN_N")


def mirror_net(net):
    """The down half's name of an up-half net, and back; nets of both halves map to themselves."""
    pairs = {"ref": "fb", "up": "dn", "upb": "dnb", "ru": "rd"}
    pairs.update({b: a for a, b in pairs.items()})
    if net in pairs:
        return pairs[net]
    if net.startswith("XU."):
        return "XD." + net[3:]
    if net.startswith("XD."):
        return "XU." + net[3:]
    return net


def fingers(w):
    """Fewest fingers of at most FINGER_MAX whose width lies on the grid."""
    n = max(1, math.ceil(w / FINGER_MAX - 1e-9))
    while abs(snap(w / n) * n - w) > 1e-6:
        n += 1
    return n


def tap_strip(cell, kind, x0, x1, y0):
    """A horizontal tap strip (p-tap for "n", n-tap for "p") from x0 to x1 with its lower edge at y0:
    tap, implant, contacts and li1, and metal-1 pins over both ends. Returns the pins [(net, x, y)]."""
    rect(cell, "tap", x0, y0, x1, y0 + RING_W)
    merged(cell, "nsdm" if kind == "p" else "psdm", [(x0, y0, x1, y0 + RING_W)], 0.125)
    h = RING_W / 2
    n = int((x1 - x0 - 1.0) / 0.68)
    for i in range(n + 1):
        cut(cell, "licon", x0 + 0.5 + i * 0.68, y0 + h)
    rect(cell, "li", x0, y0, x1, y0 + RING_W)
    pins = []
    for xc in (x0 + h, x1 - h):
        cut(cell, "mcon", xc, y0 + h)
        rect(cell, "m1", xc - 0.115, y0 + h - CT / 2 - 0.06, xc + 0.115, y0 + h + CT / 2 + 0.06)
        pins.append(("vdd" if kind == "p" else "vss", snap(xc), snap(y0 + h)))
    return pins


class Pfd:
    def __init__(self):
        self.devices = read_schematic(SCHEMATIC, "pfd")
        # the down half drawn as a mirror image: a device with an odd finger count has its source and
        # drain exchanged, so that its drain column stands where the up half's does
        for name, dev in self.devices.items():
            if name.startswith("XD.") and fingers(dev["w"]) % 2:
                d, g, s, b = dev["nets"]
                dev["nets"] = [s, g, d, b]
        self.lib = gdstk.Library(unit=1e-6, precision=5e-9)
        self.cell = self.lib.new_cell("pfd")
        self.drawn = set()

    def columns(self):
        up = [tuple(f"XU.{d}" if d else None for d in col) for col in HALF]
        dn = [tuple(f"XD.{d}" if d else None for d in col) for col in reversed(HALF)]
        return up + [AXIS] + dn

    def width(self, name):
        if name is None:
            return 0.0
        dev = self.devices[name]
        n = fingers(dev["w"])
        return 2 * SD_END + n * dev["l"] + (n - 1) * SD_IN

    def draw_devices(self, cell, kind, placed, yd, flip_at=None):
        """Each device centred on its column at diffusion edge yd; with flip_at, drawn upside down about
        y = flip_at (gate at the bottom). Returns pins [(net, x, y, "gate" | "sd")] and implant boxes."""
        tmp = gdstk.Cell("tmp")
        pins = Pins()
        boxes, lvts = [], []
        for name, xc in placed:
            dev = self.devices[name]
            n = fingers(dev["w"])
            wf = snap(dev["w"] / n)
            x = snap(xc - self.width(name) / 2)
            d, g, s, _b = dev["nets"]
            mos(tmp, x, yd, dev["model"], wf, dev["l"], n, d, g, s, pins)
            self.drawn.add(name if n == 1 else f"{name}*{n}")
            boxes.append((x, yd, x + self.width(name), yd + wf))
            if dev["model"].endswith("_lvt"):
                lvts.append(boxes[-1])
        merged(tmp, "psdm" if kind == "p" else "nsdm", boxes, 0.125)
        merged(tmp, "lvtn", lvts, 0.18)
        out = []
        for poly in tmp.polygons:
            if flip_at is not None:
                poly = poly.copy().mirror((0, flip_at), (1, flip_at))
            cell.add(poly)
        for (net, x, y, side) in pins.items:
            yy = 2 * flip_at - y if flip_at is not None else y
            out.append((net, x, snap(yy), "gate" if side == "up" else "sd"))
        if flip_at is not None:
            boxes = [(a, 2 * flip_at - f, e, 2 * flip_at - b) for (a, b, e, f) in boxes]
        return out, boxes

    def build(self):
        c = self.cell
        cols = self.columns()
        # column centres: each column as wide as its wider device, DEV_GAP apart, centred on x = 0
        widths = [max(self.width(p), self.width(n)) for (p, n) in cols]
        total = sum(widths) + DEV_GAP * (len(cols) - 1)
        xs, x = [], -total / 2
        for w in widths:
            xs.append(snap(x + w / 2))
            x += w + DEV_GAP
        nplaced = [(n, xc) for (p, n), xc in zip(cols, xs) if n]
        pplaced = [(p, xc) for (p, n), xc in zip(cols, xs) if p]
        wn = max(self.devices[n]["w"] / fingers(self.devices[n]["w"]) for n, _ in nplaced)
        wp = max(self.devices[p]["w"] / fingers(self.devices[p]["w"]) for p, _ in pplaced)
        x0 = snap(-total / 2 - TAP_GAP - RING_W)
        x1 = snap(total / 2 + TAP_GAP + RING_W)

        # a first pass at y = 0 gives every pin's x and channel, hence the tracks and channel heights
        def layout(y_ch0, h0, h1, cell):
            y_tap_n = y_ch0 + h0                      # p-tap strip above channel 0
            yd_n = snap(y_tap_n + RING_W + TAP_GAP)   # nfet diffusion
            top_n = yd_n + wn + 0.13 + 0.40           # highest nfet gate bar
            y_ch1 = snap(top_n)
            yb_p = snap(y_ch1 + h1)                   # lowest pfet gate bar (upside down)
            yd_p = snap(yb_p + 0.40 + 0.13 + wp)      # pfet diffusion, upper edge
            flip = snap(yd_p - wp / 2)                # drawn at yd_p - wp ... and mirrored about flip
            npins, nbox = self.draw_devices(cell, "n", nplaced, yd_n)
            ppins, pbox = self.draw_devices(cell, "p", pplaced, snap(2 * flip - yd_p), flip_at=flip)
            # the pfets drawn upside down have their diffusion's top edge at the tallest one's
            y_tap_p = snap(max(b[3] for b in pbox) + TAP_GAP)
            y_ch2 = snap(y_tap_p + RING_W)
            pins = []
            for (net, x, y, kind) in npins:
                pins.append((net, x, y, 1 if kind == "gate" else 0))
            for (net, x, y, kind) in ppins:
                pins.append((net, x, y, 1 if kind == "gate" else 2))
            taps = tap_strip(cell, "n", x0, x1, y_tap_n) + tap_strip(cell, "p", x0, x1, y_tap_p)
            pins += [(net, x, y, 0 if net == "vss" else 2) for (net, x, y) in taps]
            rect(cell, "nwell", x0 - 0.18, snap(min(b[1] for b in pbox) - NWELL_ENC), x1 + 0.18,
                 y_tap_p + RING_W + 0.18)
            return pins, (y_ch0, y_ch1, y_ch2), (nbox, pbox)

        self.pins, _, _ = layout(0.0, 4.0, 4.0, gdstk.Cell("probe"))
        jumpers = self.jumpers(cols, xs)
        trunks = self.place_trunks()
        tracks, ntr = self.assign_tracks(trunks, jumpers)
        heights = [2 * CH_MARGIN + max(ntr.get(ch, 0), 1) * TRACK_PITCH for ch in range(3)]
        self.drawn = set()
        pins, chy, _ = layout(0.0, heights[0], heights[1], c)
        self.pins = pins
        track_y = {}
        for (ch, k), nets in tracks.items():
            y = snap(chy[ch] + CH_MARGIN + TRACK_PITCH / 2 + k * TRACK_PITCH)
            for net in nets:
                track_y[(ch, net)] = y
        self.wire(track_y, trunks, self.jumpers(cols, xs))
        return self

    def jumpers(self, cols, xs):
        """Columns whose two gates share a net: (net, x) of the metal-1 jumper between their contacts."""
        out = []
        for (p, n), xc in zip(cols, xs):
            if p and n and self.devices[p]["nets"][1] == self.devices[n]["nets"][1]:
                out.append((self.devices[p]["nets"][1], xc))
        return out

    # ---- trunks: x of each net's metal-3 trunk, mirror pairs mirrored ----
    def place_trunks(self):
        chans = {}
        for (net, x, y, ch) in self.pins:
            chans.setdefault(net, set()).add(ch)
        need = sorted(n for n in chans if len(chans[n]) > 1 or n in PORTS)
        span = {n: (min(chans[n]), max(chans[n])) for n in need}
        taken = []   # (x, ch_lo, ch_hi)

        def free(x, s, pitch):
            return all(abs(tx - x) >= pitch - 1e-6 or s[1] < lo or s[0] > hi for (tx, lo, hi) in taken)

        trunks = {}
        # the up half's nets and the shared ones; a down-half net takes its mirror's trunk, mirrored
        order = sorted((n for n in need if not n.startswith("XD.") and n not in ("fb", "dn", "dnb", "rd")),
                       key=lambda n: (mirror_net(n) == n, n))
        for net in order:
            m = mirror_net(net)
            xs = sorted(x for (n, x, y, ch) in self.pins if n == net)
            want = 0.0 if m == net else xs[len(xs) // 2]
            s, sm = span[net], span.get(m, span[net])
            ok = None
            # first within a few um at the wide spacing, else anywhere at the minimum pitch
            for pitch, reach in ((TRUNK_SPACE, 3.0), (TRUNK_PITCH, 100.0)):
                for k in range(int(reach / 0.05) + 1):
                    for xt in ([want] if k == 0 else [want + k * 0.05, want - k * 0.05]):
                        xt = snap(xt)
                        if m == net:
                            if free(xt, s, pitch):
                                ok = xt
                        elif xt <= -pitch / 2 and free(xt, s, pitch) and free(-xt, sm, pitch):
                            ok = xt
                        if ok is not None:
                            break
                    if ok is not None:
                        break
                if ok is not None:
                    break
            if ok is None:
                raise RuntimeError(f"no room for the trunk of {net}")
            trunks[net] = ok
            taken.append((ok, *s))
            if m != net and m in need:
                trunks[m] = -ok
                taken.append((-ok, *sm))
        return trunks

    # ---- tracks: one a net and channel, packed: nets that do not overlap share a height (a net and
    # its mirror always do, so that the halves' wiring stays mirrored). In the middle channel the nets
    # reached only from below lie lowest and those reached only from above highest, so that two
    # different gates in one column never meet ----
    def assign_tracks(self, trunks, jumpers):
        ext = {}
        for (net, x, y, ch) in self.pins:
            a, b = ext.get((ch, net), (x, x))
            ext[(ch, net)] = (min(a, x), max(b, x))
        for key, (a, b) in list(ext.items()):
            if key[1] in trunks:
                ext[key] = (min(a, trunks[key[1]]), max(b, trunks[key[1]]))
        jnets = {n for n, _ in jumpers}
        tracks, ntr = {}, {}
        for ch in range(3):
            nets = [n for (c, n) in ext if c == ch]
            # a net that needs no track: one jumper and nothing else in the middle channel, no trunk
            if ch == 1:
                nets = [n for n in nets if not (n in jnets and n not in trunks and
                                                len({x for (m, x, y, c) in self.pins if m == n and c == 1}) == 1)]
            cls = {n: self.side_class(ch, n) for n in nets}
            k0 = 0
            for klass in ("below", "both", "above"):
                group_nets = [n for n in nets if cls[n] == klass]
                groups, seen = [], set()
                for net in sorted(group_nets, key=lambda n: (n.startswith("XD."), n)):
                    if net in seen:
                        continue
                    m = mirror_net(net)
                    g = [net]
                    if m != net and m in group_nets:
                        a, b = ext[(ch, net)]
                        p, q = ext[(ch, m)]
                        if b + 2 * TRACK_END + SHARE_GAP <= p or q + 2 * TRACK_END + SHARE_GAP <= a:
                            g.append(m)
                    seen.update(g)
                    groups.append(g)
                groups.sort(key=lambda g: min(ext[(ch, n)][0] for n in g))
                rows = []
                for g in groups:
                    spans = [ext[(ch, n)] for n in g]
                    for k, taken in enumerate(rows):
                        if all(b + 2 * TRACK_END + SHARE_GAP <= p or q + 2 * TRACK_END + SHARE_GAP <= a
                               for (a, b) in spans for (p, q) in taken):
                            break
                    else:
                        k = len(rows)
                        rows.append([])
                    rows[k] += spans
                    tracks.setdefault((ch, k0 + k), []).extend(g)
                k0 += len(rows)
            ntr[ch] = k0
        return tracks, ntr

    def side_class(self, ch, net):
        """Middle channel: is the net reached from the nfets below, the pfets above, or both?"""
        if ch != 1:
            return "both"
        kinds = {self.devices[d]["model"][0] for d in self.devices
                 if self.devices[d]["nets"][1] == net}
        return "below" if kinds == {"n"} else "above" if kinds == {"p"} else "both"

    def wire(self, track_y, trunks, jumpers):
        c = self.cell
        ys = {}
        for (ch, net), y in track_y.items():
            ys.setdefault(net, []).append(y)
        for net, xt in trunks.items():
            lo, hi = min(ys[net]), max(ys[net])
            if net in PORTS and hi - lo < 2.0:
                hi = lo + 2.0
            rect(c, "m3", xt - TRUNK_W / 2, lo - TRUNK_W / 2, xt + TRUNK_W / 2, hi + TRUNK_W / 2)
            if net in PORTS:
                label(c, net, xt, hi)
        # the jumpers: metal 1 from the nfet's gate pad up to the pfet's
        gate_pins = {}
        for (net, x, y, ch) in self.pins:
            if ch == 1:
                gate_pins.setdefault((net, x), []).append(y)
        jumped = set()
        for (net, xj) in jumpers:
            yy = gate_pins[(net, xj)]
            rect(c, "m1", xj - 0.115, min(yy), xj + 0.115, max(yy))
            jumped.add((net, xj))
        for (ch, net), y in track_y.items():
            pts = [(x, py) for (n, x, py, pc) in self.pins if n == net and pc == ch]
            if ch == 1:
                # a jumper reaches the track by a via where it crosses it; its two pins need no stubs
                pts = [(x, py) for (x, py) in pts if (net, x) not in jumped] + \
                      [(x, y) for (n, x) in jumpers if n == net]
            xs = [x for x, _ in pts] + ([trunks[net]] if net in trunks else [])
            rect(c, "m2", min(xs) - TRACK_END, y - TRACK_W / 2, max(xs) + TRACK_END, y + TRACK_W / 2)
            for (x, py) in pts:
                rect(c, "m1", x - 0.115, min(py, y), x + 0.115, max(py, y))
                rect(c, "m1", x - 0.13, y - 0.16, x + 0.13, y + 0.16)
                cut(c, "via", x, y, 0.15)
            if net in trunks:
                cut(c, "via2", trunks[net], y, 0.2)


def main(argv):
    return write(Pfd().build(), argv, "pfd")


if __name__ == "__main__":
    sys.exit(main(sys.argv))
