* ------------------------------------------------------------------------------------------------
* bias: the bench's 10 uA mirrored to the pump and V2I
* ------------------------------------------------------------------------------------------------
.subckt bias ibias en ib_cp ib_v2i vdd vss
* en and vdd are unused: the bias runs while en is low, so its lines are settled when en rises

* ---- input diode ----
* nfet_01v8 W=12 L=12: long channel in place of a cascode; vgs 0.81 V, mid drain range (bias bench, tt)
XMD ibias ibias vss vss sky130_fd_pr__nfet_01v8 w=12 l=12 ad=3.48 as=3.48 pd=24.58 ps=24.58

* ---- outputs, 1:1 copies of the diode ----
* the pump's ib_cp: within 0.73 % of the input from 0.5 to 1.2 V of drain (bias bench, tt; 0.86 % ss)
XMCP ib_cp ibias vss vss sky130_fd_pr__nfet_01v8 w=12 l=12 ad=3.48 as=3.48 pd=24.58 ps=24.58
* the V2I's ib_v2i, the same copy; W*L = 144 um2: at most 1.79 % in 30 mismatch samples (bias bench, ss)
XMV2I ib_v2i ibias vss vss sky130_fd_pr__nfet_01v8 w=12 l=12 ad=3.48 as=3.48 pd=24.58 ps=24.58
.ends bias
