* ------------------------------------------------------------------------------------------------
* bias: HEIPL bias distribution from the bench's 10 uA
* ------------------------------------------------------------------------------------------------
* .subckt bias ibias en ib_cp ib_v2i vdd vss
* The bench (or the chip) sources 10 uA into ibias, which lands on a diode-connected nfet_01v8.
* Two equal mirror outputs sink 10 uA each from cp's ib_cp pin and from v2i's ib_v2i pin (each has
* a diode pfet to vdd there). Long channel (L=8) instead of a cascode, so the outputs hold from 0.4 V:
* nfet_01v8 W=16 L=8 at 10 uA: vgs ~0.77 V, gm/ID ~11, Vdsat ~0.18 V (tt and ss tables, L=8),
* gm/gds ~300 (tt): about 1 %/0.3 V against the diode's Vds. W*L = 128 um2 keeps the random
* mismatch of each output near 0.3 %.
* en is not used: the bias runs while the macro is disabled, so that the pump's and the V2I's bias
* lines (over 15 pF of source gates on ib_cp) are settled when en rises. Switched with en, they
* took about 1 us to settle and slowed acquisition (design notes). Disabled, the bias branches
* draw about 30 uA from vdd besides the bench's 10 uA.

.subckt bias ibias en ib_cp ib_v2i vdd vss
* input diode, 10 uA
XMD ibias ibias vss vss sky130_fd_pr__nfet_01v8 w=16 l=8 ad=4.64 as=4.64 pd=32.58 ps=32.58
* outputs: 1:1 copies of the diode (same W, L, orientation), 10 uA each
XMCP ib_cp ibias vss vss sky130_fd_pr__nfet_01v8 w=16 l=8 ad=4.64 as=4.64 pd=32.58 ps=32.58
XMV2I ib_v2i ibias vss vss sky130_fd_pr__nfet_01v8 w=16 l=8 ad=4.64 as=4.64 pd=32.58 ps=32.58
.ends bias
