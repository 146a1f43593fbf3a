* ------------------------------------------------------------------------------------------------
* v2i: HEIPL open-loop voltage-to-current converter for the ring
* ------------------------------------------------------------------------------------------------
.subckt v2i vctrl ib_v2i en vbp vbn vdd vss

* ---- enable ----
xenbn enb en vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
xenbp enb en vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26

* ---- bias input: diode PMOS on ib_v2i, 10 uA (the bias convention) ----
* L=0.5 for mirror accuracy: vsg ~1.05 V at 10 uA (pfet_01v8 L=0.5, 1.56 uA/um at vgs 1.1 V, tt table)
xmb ib_v2i ib_v2i vdd vdd sky130_fd_pr__pfet_01v8 w=8 l=0.5 ad=2.32 as=2.32 pd=16.58 ps=16.58
* offset 1.8 x 10 uA into the vbn diode: the ring at 100-115 MHz with vctrl = 0 (vco bench, every corner)
xmo vbn ib_v2i vdd vdd sky130_fd_pr__pfet_01v8 w=14.4 l=0.5 ad=4.18 as=4.18 pd=29.38 ps=29.38
* tail reference: 10 uA into an NMOS diode, vgs ~0.72 V; L=1 for tail accuracy (2.0 uA/um, tt table)
xmt nt ib_v2i vdd vdd sky130_fd_pr__pfet_01v8 w=8 l=0.5 ad=2.32 as=2.32 pd=16.58 ps=16.58
xnt nt nt vss vss sky130_fd_pr__nfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58

* ---- split tails, 4.3 x 10 uA each: their sum, 86 uA, is the current clamp ----
* with the 18 uA offset the ring's 104 uA stay under 500 MHz at vctrl = vdd (DR-5); L=2 lost the
* ss, -40 C headroom (f(vdd) 283 MHz, vco bench), so L=1
xta sa nt vss vss sky130_fd_pr__nfet_01v8 w=17.2 l=1 ad=4.99 as=4.99 pd=34.98 ps=34.98
xtb sb nt vss vss sky130_fd_pr__nfet_01v8 w=17.2 l=1 ad=4.99 as=4.99 pd=34.98 ps=34.98

* ---- input pair on vctrl and vref, degenerated ----
* nfet_01v8_lvt W=20 L=0.5 at 43 uA (2.2 uA/um): gm ~0.65 mS; the threshold is common mode (DR-3)
xm1 pin vctrl sa vss sky130_fd_pr__nfet_01v8_lvt w=20 l=0.5 ad=5.8 as=5.8 pd=40.58 ps=40.58
xm2 vdd vref sb vss sky130_fd_pr__nfet_01v8_lvt w=20 l=0.5 ad=5.8 as=5.8 pd=40.58 ps=40.58
* ~7 kohm between the sources (with 2/gm): Gm ~95-100 uS, Kvco ~300-420 MHz/V (loop bench). In two
* segments, as drawn: each res_high_po instance adds a head and 0.247 um (0.97 um in all at 27 C, an
* op run of one instance), so two segments of 2.765 um are the one 6.5 um resistor of the first cut
xrd1 sa rd vss sky130_fd_pr__res_high_po_0p35 l=2.765
xrd2 rd sb vss sky130_fd_pr__res_high_po_0p35 l=2.765

* ---- vref = 0.455 vdd: a res_high_po divider (~120 kohm, 15 uA), off while en is low ----
* the two legs track, so vref is a ratio of vdd at every corner; 0.455 rather than 0.5 leaves room at
* the top, where ss needs the most current. Six segments a leg, as drawn: 60 and 50 um of the first
* cut less five heads (0.97 um each, as xrd)
xrt1 vdd rt1 vss sky130_fd_pr__res_high_po_0p35 l=9.19
xrt2 rt1 rt2 vss sky130_fd_pr__res_high_po_0p35 l=9.19
xrt3 rt2 rt3 vss sky130_fd_pr__res_high_po_0p35 l=9.19
xrt4 rt3 rt4 vss sky130_fd_pr__res_high_po_0p35 l=9.19
xrt5 rt4 rt5 vss sky130_fd_pr__res_high_po_0p35 l=9.19
xrt6 rt5 vref vss sky130_fd_pr__res_high_po_0p35 l=9.19
xrb1 vref rb1 vss sky130_fd_pr__res_high_po_0p35 l=7.525
xrb2 rb1 rb2 vss sky130_fd_pr__res_high_po_0p35 l=7.525
xrb3 rb2 rb3 vss sky130_fd_pr__res_high_po_0p35 l=7.525
xrb4 rb3 rb4 vss sky130_fd_pr__res_high_po_0p35 l=7.525
xrb5 rb4 rb5 vss sky130_fd_pr__res_high_po_0p35 l=7.525
xrb6 rb5 rsw vss sky130_fd_pr__res_high_po_0p35 l=7.525
xrs rsw en vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
* 50 fF keeps vref quiet against the pair's kick-back
xcr vref vss sky130_fd_pr__cap_mim_m3_1 w=5 l=5

* ---- output mirrors: I_ring = offset + I_ctl, summed in the vbn diode ----
* pin diode for I_ctl, 1:1 into vbn; pfet_01v8_lvt for headroom at 1.62 V (vsg 0.88 V at 100 uA at
* ss, -40 C); L=1: the copy's drain and the diode's differ by up to 0.7 V at ff, 1.98 V, ~5 % at L=1
* against ~50 % at L=0.35 (op runs)
xmpd pin pin vdd vdd sky130_fd_pr__pfet_01v8_lvt w=56 l=1 ad=16.24 as=16.24 pd=112.58 ps=112.58
xmpm vbn pin vdd vdd sky130_fd_pr__pfet_01v8_lvt w=56 l=1 ad=16.24 as=16.24 pd=112.58 ps=112.58
* vbn diode: the ring's starving NMOS (1:1); vgs ~0.85 V at 85 uA (13.9 uA/um, tt table)
xnd vbn vbn vss vss sky130_fd_pr__nfet_01v8 w=6 l=0.5 ad=1.74 as=1.74 pd=12.58 ps=12.58
* vbp: I_ring copied by an NMOS of the vbn size into a diode of the ring's starving PMOS (1:1)
xnp vbp vbn vss vss sky130_fd_pr__nfet_01v8 w=6 l=0.5 ad=1.74 as=1.74 pd=12.58 ps=12.58
xpd vbp vbp vdd vdd sky130_fd_pr__pfet_01v8_lvt w=20 l=0.35 ad=5.8 as=5.8 pd=40.58 ps=40.58

* ---- off state (en low): mirror gates to their rails, every branch off; minimum devices ----
xob ib_v2i en vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
xot nt enb vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
xop pin en vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
xon vbn enb vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
xoq vbp en vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
.ends v2i
