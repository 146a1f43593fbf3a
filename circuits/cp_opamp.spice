* cp_opamp: the charge pump's matching op-amp (HEIPL). Two-stage Miller amplifier with a
* complementary (rail-to-rail) input pair and a folded-cascode first stage.
*
* Ports:  inp   non-inverting input (the replica node rep)
*         inn   inverting input (vctrl)
*         out   output (opa_out); rises when inp > inn, i.e. it raises pgate and turns the
*               up-trim devices down when the replica node sits above vctrl
*         vbp   PMOS bias line of cp (pfet_01v8_lvt W=28 L=8 diode carries 10 uA)
*         vbn   NMOS bias line of cp (nfet_01v8 W=8 L=8 diode carries 10 uA)
*         en    low: the second stage is off and out is left to cp's preset (the first stage
*               stays biased, ~6 uA, so the amplifier starts at once when en rises)
*         vdd vss
*
* Input range 0.3 V ... VDD-0.4 V at ss, -40 C, 1.62 V (DR-2): the nfet_01v8_lvt pair works from
* about 0.65 V up, the pfet_01v8_lvt pair from 0 V to about 0.8 V; the folded cascode sums both.
* Loop (through cp's replica branch): the replica node is an integrator gm_trim/(s*C_rep) above
* its low pole, so the op-amp is made flat near the crossover by the Miller zero
* 1/(2*pi*Cc*Rz); the crossover then is gm1*Rz*gm_trim/(2*pi*C_rep), set by Rz and C_rep, and does
* not depend on the replica's output resistance (which varies 10x over the window).
* Currents: tails 1 uA each, folding sources 1.5 uA each, cascode bias legs 1 uA each,
* second stage 7.5 uA: about 14 uA in all.

.subckt cp_opamp inp inn out vbp vbn en vdd vss

* ---- input pairs (the inn devices feed the mirror's reference side) ----
* nfet_01v8_lvt W=4 L=1 at 0.5 uA: weak inversion (tt table L=1, vgs~0.45 V: gm/ID ~24), low Vgs so the
* pair still works with its tail at 0.65 V input at ss, -40 C
XMN1 fpa inn tn vss sky130_fd_pr__nfet_01v8_lvt w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMN2 fpb inp tn vss sky130_fd_pr__nfet_01v8_lvt w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
* NMOS tail: 1/10 of the W=8 L=8 pump diode's current density at equal L: W=0.84 -> 1.05 uA
XMNT tn vbn vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=8 ad=0.244 as=0.244 pd=2.26 ps=2.26
* pfet_01v8_lvt W=4 L=1 at 0.5 uA: weak inversion (gm/ID ~20), works down to 0 V input
XMP1 fna inn tp vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMP2 fnb inp tp vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
* PMOS tail: 1/10 of the W=28 L=8 pump diode -> 1 uA
XMPT tp vbp vdd vdd sky130_fd_pr__pfet_01v8_lvt w=2.8 l=8 ad=0.812 as=0.812 pd=6.18 ps=6.18

* ---- folded cascode ----
* top sources 1.5 uA each (> the NMOS tail, so the cascodes never starve): W=4.2 L=8 of the diode's 28/8
XMP3 fpa vbp vdd vdd sky130_fd_pr__pfet_01v8_lvt w=4.2 l=8 ad=1.22 as=1.22 pd=8.98 ps=8.98
XMP4 fpb vbp vdd vdd sky130_fd_pr__pfet_01v8_lvt w=4.2 l=8 ad=1.22 as=1.22 pd=8.98 ps=8.98
* PMOS cascodes, ~1 uA: W=2 L=1, gate at vcp keeps the top sources 0.4 V or more in saturation
XMP5 o1a vcp fpa vdd sky130_fd_pr__pfet_01v8_lvt w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMP6 o1b vcp fpb vdd sky130_fd_pr__pfet_01v8_lvt w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
* NMOS cascodes: W=2 L=1, gate at vcn keeps the bottom mirror 0.2 V or more in saturation
XMN5 o1a vcn fna vss sky130_fd_pr__nfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMN6 o1b vcn fnb vss sky130_fd_pr__nfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
* bottom mirror, gates on o1a (low-voltage cascode mirror): 1.5 uA in W=0.5 L=1 (tt table L=1:
* 3 uA/um at vgs ~0.63 V, gm/ID ~17); short L keeps the second stage's gate (o1b) small, see XMN7
XMN3 fna o1a vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=1 ad=0.145 as=0.145 pd=1.58 ps=1.58
XMN4 fnb o1a vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=1 ad=0.145 as=0.145 pd=1.58 ps=1.58

* ---- cascode bias ----
* vcn: weak diode nfet W=0.42 L=8 at 1 uA (tt table L=8: vgs ~0.9 V) = Vgs(MN5) + ~0.3 V for MN3
XMPB1 vcn vbp vdd vdd sky130_fd_pr__pfet_01v8_lvt w=2.8 l=8 ad=0.812 as=0.812 pd=6.18 ps=6.18
XMNB1 vcn vcn vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=8 ad=0.12 as=0.12 pd=1.42 ps=1.42
* vcp: weak diode pfet_01v8_lvt W=0.42 L=8 at 1 uA (vsg ~1.3 V) fed from vbn
XMNB2 vcp vbn vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=8 ad=0.244 as=0.244 pd=2.26 ps=2.26
XMPB2 vcp vcp vdd vdd sky130_fd_pr__pfet_01v8_lvt w=0.42 l=8 ad=0.12 as=0.12 pd=1.42 ps=1.42

* ---- second stage ----
* NMOS common source: 5x XMN3 (W=2.5 L=1) at 5x its current (7.5 uA), so o1b rests near o1a;
* gate ~25 fF, so the pole Rz*C(o1b) stays above 12 MHz; gm2 ~120 uS puts the output pole near 60 MHz
XMN7 out o1b s7 vss sky130_fd_pr__nfet_01v8 w=2.5 l=1 ad=0.725 as=0.725 pd=5.58 ps=5.58
* PMOS load 7.5 uA: W=21 L=8 of the diode's 28/8
XMP7 out vbp s8 vdd sky130_fd_pr__pfet_01v8_lvt w=21 l=8 ad=6.09 as=6.09 pd=42.6 ps=42.6

* second-stage enable switches, wide enough to drop a few mV at 7.5 uA (en and its inverse)
XMN8 s7 en vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMP8 s8 enb vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
XIEP enb en vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26
XIEN enb en vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42

* ---- Miller compensation with nulling resistor ----
* Rz 200 kOhm (res_high_po 0.35 um, ~320 Ohm/sq: 625 squares) sets the flat gain gm1*Rz ~4 near the
* crossover; Cc 4 pF (cap_mim_m3_1 45x45 um at ~2 fF/um2) puts the zero 1/(2*pi*Cc*Rz) near 0.2 MHz,
* 5-10x below the crossover (1-3 MHz over corners, codes and window)
XCC out ccm sky130_fd_pr__cap_mim_m3_1 w=45 l=45
XRZ ccm o1b vss sky130_fd_pr__res_high_po_0p35 l=219
.ends cp_opamp
