* vco: three-stage current-starved ring oscillator (HEIPL)
* Ports: vbp vbn en ring vdd vss
*   vbp, vbn : starving-device gate biases from v2i (1:1 mirrors of its output current)
*   en       : active high; low stops the ring in n1 = ring = 1, n2 = 0 (all three nodes held)
*   ring     : the third node (n3), about rail to rail, to the buffer
* Each stage: starving PMOS / switch PMOS / switch NMOS / enable NMOS / starving NMOS,
* a weak unstarved assist inverter in parallel and a MIM load. The assist removes the
* dead band in which both starving devices are saturated and the stage has no gain: without
* it a ring with strong switches stops at ff, 125 C, 1.98 V and 10-20 uA (design note).
* Frequency, scratch runs with ideal 1:1 bias (MHz at 10/20/40/60/90 uA):
*   tt 27 C 1.8 V: 95 162 289 401 542; ss -40 C 1.62 V: 90 147 248 335 448;
*   ff 125 C 1.98 V: 81 128 236 354 529.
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
* starving PMOS: same size as v2i's vbp diode (1:1); L=0.35 keeps ro and matching at
* 10-90 uA (pfet_01v8 L=0.35, vsg 1.2 V: 6.2 uA/um, scratch op sweep, tt)
xps sp vbp vdd vdd sky130_fd_pr__pfet_01v8 w=20 l=0.35 ad=5.8 as=5.8 pd=40.58 ps=40.58
* switches: strong enough that ss, -40 C, 1.62 V is not switch-limited up to ~90 uA
* (PMOS twice the NMOS width for equal rise and fall)
xpw out in sp vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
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
