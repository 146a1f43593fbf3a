* bias: HEIPL bias distribution.
* .subckt bias ibias en ib_cp ib_v2i vdd vss
* The bench (or the chip) sources 10 uA into ibias, which lands on a diode-connected nfet_01v8.
* Two equal mirror outputs sink 10 uA each from cp's ib_cp pin and from v2i's ib_v2i pin (each has
* a diode pfet to vdd there). Long channel (L=8) instead of a cascode, so the outputs hold from 0.4 V:
* nfet_01v8 W=16 L=8 at 10 uA: vgs ~0.77 V, gm/ID ~11, Vdsat ~0.18 V (tt and ss tables, L=8),
* gm/gds ~300 (tt): about 1 %/0.3 V against the diode's Vds. W*L = 128 um2 keeps the random
* mismatch of each output near 0.3 %.
* en low: a transmission gate opens the mirror gate line nbm from the diode and an nfet pulls nbm
* to vss, so ib_cp and ib_v2i sink nothing; the diode still takes the bench's current.

.subckt bias ibias en ib_cp ib_v2i vdd vss
* enb = !en (min size)
XI0P enb en vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26
XI0N enb en vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
* input diode, 10 uA
XMD ibias ibias vss vss sky130_fd_pr__nfet_01v8 w=16 l=8 ad=4.64 as=4.64 pd=32.58 ps=32.58
* gate switch: carries no DC current, min size; nfet and pfet so it passes ~0.8 V at every corner
XTN nbm en ibias vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
XTP nbm enb ibias vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26
* off: mirror gate line to vss
XOFF nbm enb vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
* outputs: 1:1 copies of the diode (same W, L, orientation), 10 uA each
XMCP ib_cp nbm vss vss sky130_fd_pr__nfet_01v8 w=16 l=8 ad=4.64 as=4.64 pd=32.58 ps=32.58
XMV2I ib_v2i nbm vss vss sky130_fd_pr__nfet_01v8 w=16 l=8 ad=4.64 as=4.64 pd=32.58 ps=32.58
.ends bias
