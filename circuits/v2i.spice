* v2i: open-loop voltage-to-current converter for the ring (HEIPL)
* Ports: vctrl ib_v2i en vbp vbn vdd vss
*   vctrl  : loop-filter voltage (gate only: no DC current into the filter)
*   ib_v2i : bias sinks 10 uA here through a diode PMOS
*   en     : active high; low turns every branch off and parks vbp at vdd, vbn at vss
*   vbp/vbn: gates of the ring's starving devices, each a 1:1 mirror of I_ring
* I_ring = I_off + I_ctl.
*   I_off = 1.3 x 10 uA from ib_v2i: runs the ring near 100 MHz at vctrl = 0.
*   I_ctl = drain current of M1 in a degenerated nfet_01v8_lvt pair (M1 on vctrl, M2 on
*     vref = 0.47 vdd, split tails 2 x 32.5 uA, 12.5 kohm between the sources):
*     I_ctl = 32.5 uA + Gm (vctrl - vref), Gm ~ 1/(R + 2/gm) ~ 60 uS, and 0 <= I_ctl <= 65 uA.
*   The pair places the turn-on at vref - 32.5 uA/Gm ~ 0.3 V whatever the threshold (DR-3:
*   the threshold is common mode), centres the control window [0.5, vdd-0.5] on vref, and
*   its tail is the current clamp that keeps the ring <= 500 MHz at vctrl = vdd (DR-5).
* Open loop, no amplifier: the poles are the diode nodes pin, vbn, vbp (each >= 200 MHz).
.subckt v2i vctrl ib_v2i en vbp vbn vdd vss
* ---- enable ----
xenbn enb en vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
xenbp enb en vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
* ---- bias input: diode PMOS at ib_v2i, 10 uA; L=0.5 for mirror accuracy
* (pfet_01v8 L=0.5, vsg 1.2 V: 3.6 uA/um, scratch op sweep, tt): vsg ~1.05 V at 10 uA
xmb ib_v2i ib_v2i vdd vdd sky130_fd_pr__pfet_01v8 w=8 l=0.5 ad=2.32 as=2.32 pd=16.58 ps=16.58
* offset: 1.3 x 10 uA straight into the vbn diode (the summing node)
xmo vbn ib_v2i vdd vdd sky130_fd_pr__pfet_01v8 w=10.4 l=0.5 ad=3.02 as=3.02 pd=21.38 ps=21.38
* tail reference: 10 uA into an NMOS diode; L=1 for tail accuracy
* (nfet_01v8 L=1, vgs 0.8 V: 6.2 uA/um, scratch op sweep, tt): W=4 gives vgs ~0.72 V
xmt nt ib_v2i vdd vdd sky130_fd_pr__pfet_01v8 w=8 l=0.5 ad=2.32 as=2.32 pd=16.58 ps=16.58
xnt nt nt vss vss sky130_fd_pr__nfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
* split tails, 3.25 x 10 uA each: the clamp is their sum, 65 uA
xta sa nt vss vss sky130_fd_pr__nfet_01v8 w=13 l=1 ad=3.77 as=3.77 pd=26.58 ps=26.58
xtb sb nt vss vss sky130_fd_pr__nfet_01v8 w=13 l=1 ad=3.77 as=3.77 pd=26.58 ps=26.58
* ---- input pair, nfet_01v8_lvt: W=20 L=0.5 at 32 uA is 1.6 uA/um, gm/ID ~16
* (lvt L=0.5, vgs 0.55 V: 1.5 uA/um, gm/ID 18, scratch op sweep, tt): the source sits
* ~0.5 V below the gate, so the tails stay saturated down to vref = 0.76 V at ss
xm1 pin vctrl sa vss sky130_fd_pr__nfet_01v8_lvt w=20 l=0.5 ad=5.8 as=5.8 pd=40.58 ps=40.58
xm2 vdd vref sb vss sky130_fd_pr__nfet_01v8_lvt w=20 l=0.5 ad=5.8 as=5.8 pd=40.58 ps=40.58
* degeneration between the sources: 12.5 kohm (res_high_po 0.35 um, ~380 ohm/sq,
* 10.9 kohm at l=10 by op run) sets Gm ~60 uS, so Kvco ~ 5.6 MHz/uA x 60 uS ~ 340 MHz/V
xrd sa sb vss sky130_fd_pr__res_high_po_0p35 l=11.5
* ---- vref = 0.47 vdd: res_high_po divider, ~120 kohm (15 uA at 1.8 V), off while en is low.
* Centring on vdd follows the window [0.5, vdd-0.5]; 0.47 rather than 0.5 leaves more
* room at the top, where ss needs the most current.
xrt vdd vref vss sky130_fd_pr__res_high_po_0p35 l=58
xrb vref rsw vss sky130_fd_pr__res_high_po_0p35 l=52
xrs rsw en vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
* 50 fF keeps vref quiet against the pair's kick-back
xcr vref vss sky130_fd_pr__cap_mim_m3_1 w=5 l=5
* ---- output mirrors
* pin: diode PMOS for I_ctl, 1:1 into vbn. L=0.35, not 0.15: at L=0.15 the mirror copied
* 32 uA as 38-57 uA from -40 to 125 C (DIBL with pin and vbn ~0.2-0.4 V apart); at L=0.35
* and W=40, pin sits within ~0.2 V of vbn and the copy is within 4 %
* (pfet_01v8 L=0.35, vsg 1.2 V: 6.2 uA/um, scratch op sweep, tt): vsg ~1.0 V at 32 uA
xmpd pin pin vdd vdd sky130_fd_pr__pfet_01v8 w=40 l=0.35 ad=11.6 as=11.6 pd=80.58 ps=80.58
xmpm vbn pin vdd vdd sky130_fd_pr__pfet_01v8 w=40 l=0.35 ad=11.6 as=11.6 pd=80.58 ps=80.58
* vbn: diode NMOS, the ring's starving NMOS size (1:1)
xnd vbn vbn vss vss sky130_fd_pr__nfet_01v8 w=6 l=0.5 ad=1.74 as=1.74 pd=12.58 ps=12.58
* vbp: I_ring copied by an NMOS of the vbn size into a diode PMOS of the ring's starving
* PMOS size (1:1)
xnp vbp vbn vss vss sky130_fd_pr__nfet_01v8 w=6 l=0.5 ad=1.74 as=1.74 pd=12.58 ps=12.58
xpd vbp vbp vdd vdd sky130_fd_pr__pfet_01v8 w=20 l=0.35 ad=5.8 as=5.8 pd=40.58 ps=40.58
* ---- off state (en low): mirrors' gates to their rails, every branch off
xob ib_v2i en vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
xot nt enb vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
xop pin en vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
xon vbn enb vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
xoq vbp en vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
.ends v2i
