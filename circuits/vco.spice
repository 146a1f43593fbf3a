* ------------------------------------------------------------------------------------------------
* vco: HEIPL three-stage current-starved ring oscillator
* ------------------------------------------------------------------------------------------------
* Ports: vbp vbn en ring vdd vss
*   vbp, vbn : starving-device gate biases from v2i (1:1 mirrors of its output current)
*   en       : active high; low stops the ring in n1 = ring = 1, n2 = 0 (all three nodes held)
*   ring     : the third node (n3), about rail to rail, to the buffer
* Each stage: starving PMOS / switch PMOS / switch NMOS / enable NMOS / starving NMOS,
* a weak unstarved assist inverter in parallel and a MIM load. The assist removes the
* dead band in which both starving devices are saturated and the stage has no gain: without
* it a ring with strong switches stops at ff, 125 C, 1.98 V and 10-20 uA (design note).
* Both PMOS of each stage are pfet_01v8_lvt (design note): with pfet_01v8 (|Vth| ~1.1 V at
* ss, -40 C) the 1.62 V stage was PMOS-limited and gave 4.5 MHz/uA at ss against 5.6 at ff
* at 80 uA, which no fixed clamp could serve (ss needs ~80 uA for 330 MHz, ff must stay
* under ~90 uA for 500). With the low-Vt starving and switch PMOS the curve is nearly the
* same at every corner.
* Frequency, scratch runs with ideal bias into 1:1 diodes (MHz at 20/40/60/80/100 uA):
*   tt 27 C 1.8 V: 111 194 273 346 413; ss -40 C 1.62 V: 111 192 262 324 379;
*   ss 125 C: 106 189 260 320 372; ff -40 C 1.98 V: 123 200 276 351 425;
*   ff 125 C: 118 187 254 324 392.
.subckt vco vbp vbn en ring vdd vss
* inverted enable for the n2 hold device; minimum inverter, static
xenbn enb en vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
xenbp enb en vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
xs1 ring n1 vbp vbn en vdd vss vco_stage
xs2 n1 n2 vbp vbn en vdd vss vco_stage
xs3 n2 ring vbp vbn en vdd vss vco_stage
* stopped state while en is low: n1 = ring = vdd, n2 = 0, consistent with the ring's logic,
* so the first stage fires as soon as en rises. Minimum devices: only fight leakage.
xh1 n1 en vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
xh2 n2 enb vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
xh3 ring en vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
* dummy loads on n1, n2 equal to the buffer's input inverter on ring (buf: 0.84/1.68), so the
* three stages see the same load and the ring's edges stay symmetric
xd1n d1 n1 vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
xd1p d1 n1 vdd vdd sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.49 as=0.49 pd=3.94 ps=3.94
xd2n d2 n2 vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
xd2p d2 n2 vdd vdd sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.49 as=0.49 pd=3.94 ps=3.94
.ends vco

.subckt vco_stage in out vbp vbn en vdd vss
* starving PMOS: same size and type as v2i's vbp diode (1:1), pfet_01v8_lvt W=20 L=0.35
* (scratch op run: vsg 0.67 V at 80 uA at ss, -40 C for W=40, so the sp node keeps ~0.8 V
* of headroom at 1.62 V). Its output resistance is low at L=0.35, but the ring's curve above
* is measured with it; an L=1 starving PMOS was tried and spread ss/ff by 22 % at 80 uA
xps sp vbp vdd vdd sky130_fd_pr__pfet_01v8_lvt w=20 l=0.35 ad=5.8 as=5.8 pd=40.58 ps=40.58
* switches: the PMOS is pfet_01v8_lvt (its shortest bin is L=0.35), W=6 so that ss, -40 C,
* 1.62 V is not switch-limited up to ~100 uA; with only the starving PMOS low-Vt the ring
* was still slower at ss (370 MHz against 583 at ff, 100 uA), so the switch sets the tracking
xpw out in sp vdd sky130_fd_pr__pfet_01v8_lvt w=6 l=0.35 ad=1.74 as=1.74 pd=12.58 ps=12.58
xnw out in se vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
* enable in series, twice the switch width: a small drop at 90 uA
xne se en sn vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
* starving NMOS: same size as v2i's vbn diode (1:1); L=0.5 for ro and matching
* (nfet_01v8 L=0.5, vgs 0.8 V: 9.0 uA/um, scratch op sweep, tt)
xns sn vbn vss vss sky130_fd_pr__nfet_01v8 w=6 l=0.5 ad=1.74 as=1.74 pd=12.58 ps=12.58
* assist inverter: weak (a few uA at mid-rail) but its gm gives the stage gain where both
* starving devices saturate; long L keeps its current small against the 10 uA minimum
xan out in vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=4 ad=0.12 as=0.12 pd=1.42 ps=1.42
xap out in vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=1 ad=0.12 as=0.12 pd=1.42 ps=1.42
* node load: MIM 2x2 um (about 9 fF with fringe) sets f/I with a linear, stable capacitor
xc out vss sky130_fd_pr__cap_mim_m3_1 w=2 l=2
.ends vco_stage
