"""Layout of the HEIPL bias `bias`: the input diode and its two 1:1 copies (SKY130, gdstk).

    python3 layout/bias.py build/layout/bias.gds

The devices and their nets are read from the schematic (circuits/bias.spice), so that the drawing and the
netlist cannot part. What is drawn by hand here is the floorplan:

- Each device is two fingers of half its width, each finger an island of its own with its source on the
  left, so every finger of every device sees the same diffusion, contacts and orientation. The six fingers
  stand in three rows of two, common-centroid: the diode's two in the middle row, the pump's copy and the
  V2I's copy on the two diagonals of the outer rows. Each row ends in a short dummy (the fingers' width,
  L=0.5, every terminal on vss) at the island spacing, so the outer side of each finger sees a
  neighbour's poly as the inner side does.
- Each row sits in its own p-tap ring; neighbouring rings share a strip.
- Sources and drains are joined by horizontal metal-2 tracks across the diffusion (one a net and row, a
  via1 on each column's metal-1 strip), the gates by a metal-2 line over their contacts at the row's top;
  one vertical metal-3 trunk a net joins the rows and carries the port's label. vss also lands on the
  rings' vertical strips. en and vdd, unused inside the bias, are labelled metal-3 stubs.

The devices, tap rings, vias and labels are layout/devices.py's primitives; the wiring is this script's own.
"""
from __future__ import annotations

import sys
from pathlib import Path

import gdstk

from devices import write, RING_GAP, RING_W, cut, label, read_schematic, rect, row, snap, via

ROOT = Path(__file__).resolve().parent.parent
SCHEMATIC = [ROOT / "circuits" / "bias.spice"]
PORTS = "ibias en ib_cp ib_v2i vdd vss".split()

# common-centroid rows, bottom to top: two fingers of each device (XNAME*2#I = finger I of two); each
# row ends in a dummy ("D", drawn with the fingers' width and a short gate: only its poly edge matters)
ROWS = [
    ["D", "XMCP*2#0", "XMV2I*2#0", "D"],
    ["D", "XMD*2#0", "XMD*2#1", "D"],
    ["D", "XMV2I*2#1", "XMCP*2#1", "D"],
]
DUMMY_L = 0.5

# ---- wiring sizes (um) ----
TRACK_W = 0.30    # metal-2 track: holds via1 (0.15) and via2 (0.2) landing pads
TRUNK_W = 0.40    # metal-3 trunk: encloses via2 by 0.1
TRUNK_PITCH = 1.5
# metal-2 tracks across the diffusion, height above its lower edge as a share of the finger's width
# (the fingers' metal-1 strips cover their contacts, to about 0.15 um inside the diffusion's edges)
TRACKS = {"vss": 0.15, "ib_cp": 0.38, "ibias": 0.62, "ib_v2i": 0.85}
# trunk order, left to right, centred between the two columns
TRUNKS = ["vss", "ib_cp", "ibias", "ib_v2i"]


class Bias:
    def __init__(self):
        self.devices = read_schematic(SCHEMATIC, "bias")
        self.lib = gdstk.Library(unit=1e-6, precision=5e-9)
        self.cell = self.lib.new_cell("bias")
        self.drawn = set()
        self.m2 = {}      # net -> [[y, x0, x1]] metal-2 tracks (the x range grows to reach the trunk)

    def draw_row(self, tokens, y0):
        c = self.cell
        wf = snap(self.devices["XMD"]["w"] / 2)
        tokens = [f"D:nfet_01v8:{wf}:{DUMMY_L}" if t == "D" else t for t in tokens]
        x1, y1, pins = row(c, self.devices, "n", tokens, 0.0, y0, drawn=self.drawn)
        yd = y0 + RING_W + RING_GAP                # diffusion's lower edge
        # pins come token by token: source, drain ("down"), then the gate ("up"); the ring's two come last
        islands = [pins[3 * k:3 * k + 3] for k in range(len(tokens))]
        tracks = {net: [] for net in TRACKS}
        gates = []
        for tok, (s, d, g) in zip(tokens, islands):
            if tok.startswith("D:"):
                # dummy: gate, source and drain joined in metal 1 over its top, then to the vss track
                rect(c, "m1", s[1] - 0.115, yd + wf - 0.4, d[1] + 0.115, g[2])
                tracks["vss"] += [s[1], d[1]]
                continue
            tracks[s[0]].append(s[1])
            tracks[d[0]].append(d[1])
            gates.append(g[1])
        # vss on the ring's vertical strips (li1): mcon at the vss track's height, and metal 1 down the
        # strip to the ring's corner contact (alone it is under metal 1's minimum area)
        yv = snap(yd + TRACKS["vss"] * wf)
        for (net, xr, yr, side) in pins[-2:]:
            cut(c, "mcon", xr, yv)
            rect(c, "m1", xr - 0.115, yr, xr + 0.115, yv)
            tracks["vss"].append(xr)
        for net, xs in tracks.items():
            if not xs:
                continue
            y = snap(yd + TRACKS[net] * wf)
            for x in xs:
                via(c, x, y, "m1", "m2")
            self.m2.setdefault(net, []).append([y, min(xs), max(xs)])
        # the gate line over the contacts (a gate pin is the top of its contact's metal 1: 0.06 over the
        # 0.17 cut)
        ygate = snap(islands[1][2][2] - 0.06 - 0.085)
        for x in gates:
            via(c, x, ygate, "m1", "m2")
        self.m2.setdefault("ibias", []).append([ygate, min(gates), max(gates)])
        self.mid = (gates[0] + gates[-1]) / 2
        return x1, y1

    def build(self):
        y = RING_W
        for tokens in ROWS:
            _, y = self.draw_row(tokens, y - RING_W)       # neighbouring rings share a strip
        c = self.cell
        # trunks between the two columns: each joins its net's tracks in every row
        xs = {net: snap(self.mid + (k - (len(TRUNKS) - 1) / 2) * TRUNK_PITCH) for k, net in enumerate(TRUNKS)}
        for net, xt in xs.items():
            ys = [t[0] for t in self.m2[net]]
            for t in self.m2[net]:
                t[1], t[2] = min(t[1], xt), max(t[2], xt)
                via(c, xt, t[0], "m2", "m3")
            rect(c, "m3", xt - TRUNK_W / 2, min(ys) - TRUNK_W / 2, xt + TRUNK_W / 2, max(ys) + TRUNK_W / 2)
            label(c, net, xt, max(ys))
        for net, tracks in self.m2.items():
            for (y, a, b) in tracks:
                rect(c, "m2", a - 0.16, y - TRACK_W / 2, b + 0.16, y + TRACK_W / 2)
        # en and vdd: labelled metal-3 stubs at the top left, connected to nothing inside the bias
        for k, net in enumerate(("en", "vdd")):
            xt = snap(2.0 + k * TRUNK_PITCH)
            rect(c, "m3", xt - TRUNK_W / 2, y - 5.0, xt + TRUNK_W / 2, y - 2.0)
            label(c, net, xt, y - 2.2)
        labelled = {lb.text for lb in c.labels}
        if labelled != set(PORTS):
            raise RuntimeError(f"ports labelled {sorted(labelled)}, not {PORTS}")
        return self


def main(argv):
    return write(Bias().build(), argv, "bias")


if __name__ == "__main__":
    sys.exit(main(sys.argv))
