* ------------------------------------------------------------------------------------------------
* v2i: HEIPL open-loop voltage-to-current converter for the ring
* ------------------------------------------------------------------------------------------------
* Ports: vctrl ib_v2i en vbp vbn vdd vss
*   vctrl  : loop-filter voltage (gate only: no DC current into the filter)
*   ib_v2i : bias sinks 10 uA here through a diode PMOS
*   en     : active high; low turns every branch off and parks vbp at vdd, vbn at vss
*   vbp/vbn: gates of the ring's starving devices, each a 1:1 mirror of I_ring
* I_ring = I_off + I_ctl, summed in the vbn diode.
*   I_off = 1.8 x 10 uA from ib_v2i: runs the ring near 100 MHz at vctrl = 0.
*   I_ctl = drain current of M1 in a degenerated nfet_01v8_lvt pair (M1 on vctrl, M2 on
*     vref = 0.455 vdd, split tails 2 x 43 uA, ~7 kohm between the sources):
*     I_ctl = 43 uA + Gm (vctrl - vref), Gm ~ 1/(R + 2/gm) ~ 95 uS, 0 <= I_ctl <= 86 uA.
*   Centring on vdd follows the window [0.5, vdd-0.5]; 0.455 rather than 0.5 leaves more
*   room at the top, where ss (0.62 V window) needs the most current. The tails' sum is the
*   current clamp: I_ring <= 104 uA keeps the ring <= 500 MHz at vctrl = vdd (DR-5), and
*   the ring (vco.spice) gives nearly the same MHz per uA at every corner, so one fixed
*   clamp serves ss (needs ~90 uA at vdd-0.5) and ff (must stay under ~120 uA).
*   The pair turns on near vref - 43 uA/Gm at tt and ff; at ss, -40 C the tail under M1
*   leaves saturation below vctrl ~0.6 V, so there the curve starts late and steep.
* Design note (first cut): the pin mirror was pfet_01v8, |Vth| ~1.1 V at ss, -40 C, so at
* 1.62 V pin sat at 0.45 V, M1 and its tail went into triode and the ring got 60 of 78 uA.
* pfet_01v8_lvt at L=1 puts pin at ~0.75 V there; L=0.35 lvt was tried and copies 20 uA as
* 16-37 uA over 1 V of drain (lvt PMOS needs the long channel for its output resistance).
* Open loop, no amplifier: the poles are the diode nodes pin, vbn, vbp. pin is the slowest:
* ~1 pF of lvt gate against gm ~0.8 mS at 43 uA, ~130 MHz near lock (paper estimate, to be
* measured by the loop bench's AC run).
.subckt v2i vctrl ib_v2i en vbp vbn vdd vss
* ---- enable ----
xenbn enb en vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
xenbp enb en vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
* ---- bias input: diode PMOS at ib_v2i, 10 uA (the bias convention); L=0.5 for mirror
* accuracy (pfet_01v8 L=0.5, vgs 1.1 V: 1.56 uA/um, gm/ID 11, tt table): vsg ~1.05 V at 10 uA
xmb ib_v2i ib_v2i vdd vdd sky130_fd_pr__pfet_01v8 w=8 l=0.5 ad=2.32 as=2.32 pd=16.58 ps=16.58
* offset: 1.8 x 10 uA straight into the vbn diode (the summing node); 18 uA runs the ring
* at 100-115 MHz with vctrl = 0 (vco scratch runs, every corner)
xmo vbn ib_v2i vdd vdd sky130_fd_pr__pfet_01v8 w=14.4 l=0.5 ad=4.18 as=4.18 pd=29.38 ps=29.38
* tail reference: 10 uA into an NMOS diode; L=1 for tail accuracy
* (nfet_01v8 L=1, vgs 0.7 V: 2.0 uA/um, gm/ID 13.8, tt table): W=4 gives vgs ~0.72 V
xmt nt ib_v2i vdd vdd sky130_fd_pr__pfet_01v8 w=8 l=0.5 ad=2.32 as=2.32 pd=16.58 ps=16.58
xnt nt nt vss vss sky130_fd_pr__nfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
* split tails, 4.3 x 10 uA each: the clamp is their sum, 86 uA (+ 18 uA offset = 104 uA).
* L=2 was tried for less DIBL and lost the ss, -40 C headroom (ring 283 MHz at vdd): kept L=1
xta sa nt vss vss sky130_fd_pr__nfet_01v8 w=17.2 l=1 ad=4.99 as=4.99 pd=34.98 ps=34.98
xtb sb nt vss vss sky130_fd_pr__nfet_01v8 w=17.2 l=1 ad=4.99 as=4.99 pd=34.98 ps=34.98
* ---- input pair, nfet_01v8_lvt: W=20 L=0.5 at 43 uA is 2.2 uA/um
* (nfet_01v8_lvt L=0.5, vgs 0.6 V: 3.1 uA/um, gm/ID 15.4, tt table): gm ~0.65 mS, and the
* source sits ~0.55 V below the gate (the threshold is common mode to the pair, DR-3)
xm1 pin vctrl sa vss sky130_fd_pr__nfet_01v8_lvt w=20 l=0.5 ad=5.8 as=5.8 pd=40.58 ps=40.58
xm2 vdd vref sb vss sky130_fd_pr__nfet_01v8_lvt w=20 l=0.5 ad=5.8 as=5.8 pd=40.58 ps=40.58
* degeneration between the sources: ~7 kohm (res_high_po 0.35 um, 10.9 kohm at l=10 by op
* run) + 2/gm ~3 kohm sets Gm ~95-100 uS, so Kvco ~ 3.7 MHz/uA x Gm ~ 300-420 MHz/V
xrd sa sb vss sky130_fd_pr__res_high_po_0p35 l=6.5
* ---- vref = 0.455 vdd: res_high_po divider, ~120 kohm (15 uA at 1.8 V), off while en is
* low; the two resistors track, so vref is a ratio of vdd at every corner
xrt vdd vref vss sky130_fd_pr__res_high_po_0p35 l=60
xrb vref rsw vss sky130_fd_pr__res_high_po_0p35 l=50
xrs rsw en vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
* 50 fF keeps vref quiet against the pair's kick-back
xcr vref vss sky130_fd_pr__cap_mim_m3_1 w=5 l=5
* ---- output mirrors
* pin: diode PMOS for I_ctl, 1:1 into vbn; pfet_01v8_lvt for headroom at 1.62 V
* (scratch op run, W=56 L=1: vsg 0.88 V at 100 uA at ss, -40 C, 0.51 V at ff, 125 C).
* L=1: the copy's drain (vbn ~0.9 V) and the diode's differ by up to 0.7 V at ff, 1.98 V;
* at L=1 that costs ~5 % (L=0.35: ~50 %)
xmpd pin pin vdd vdd sky130_fd_pr__pfet_01v8_lvt w=56 l=1 ad=16.24 as=16.24 pd=112.58 ps=112.58
xmpm vbn pin vdd vdd sky130_fd_pr__pfet_01v8_lvt w=56 l=1 ad=16.24 as=16.24 pd=112.58 ps=112.58
* vbn: diode NMOS, the ring's starving NMOS size (1:1)
* (nfet_01v8 L=0.5, vgs 0.85 V: 13.9 uA/um, gm/ID 8, tt table): vgs ~0.85 V at 85 uA
xnd vbn vbn vss vss sky130_fd_pr__nfet_01v8 w=6 l=0.5 ad=1.74 as=1.74 pd=12.58 ps=12.58
* vbp: I_ring copied by an NMOS of the vbn size into a diode PMOS of the ring's starving
* PMOS size and type (1:1, pfet_01v8_lvt W=20 L=0.35, see vco.spice)
xnp vbp vbn vss vss sky130_fd_pr__nfet_01v8 w=6 l=0.5 ad=1.74 as=1.74 pd=12.58 ps=12.58
xpd vbp vbp vdd vdd sky130_fd_pr__pfet_01v8_lvt w=20 l=0.35 ad=5.8 as=5.8 pd=40.58 ps=40.58
* ---- off state (en low): mirrors' gates to their rails, every branch off
xob ib_v2i en vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
xot nt enb vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
xop pin en vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
xon vbn enb vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
xoq vbp en vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
.ends v2i
