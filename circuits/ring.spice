* ------------------------------------------------------------------------------------------------
* ring: HEIPL three-stage current-starved ring oscillator
* ------------------------------------------------------------------------------------------------
.subckt ring vbp vbn en ring vdd vss

* ---- enable ----
* inverted enable for the n2 stop-state device; minimum inverter, static
xenbn enb en vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
xenbp enb en vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26

* ---- stages: three identical; ring (n3) drives the buffer ----
xs1 ring n1 vbp vbn en vdd vss ring_stage
xs2 n1 n2 vbp vbn en vdd vss ring_stage
xs3 n2 ring vbp vbn en vdd vss ring_stage

* ---- stopped state while en is low: n1 = ring = vdd, n2 = 0 ----
* consistent with the ring's logic, so the first stage fires as soon as en rises; minimum devices,
* they only fight leakage
xh1 n1 en vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
xh2 n2 enb vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
xh3 ring en vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42

* ---- dummy loads on n1, n2: the buffer's input inverter (0.84/1.68) ----
* every node sees the same load, so the ring's edges stay symmetric
xd1n d1 n1 vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
xd1p d1 n1 vdd vdd sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.49 as=0.49 pd=3.94 ps=3.94
xd2n d2 n2 vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
xd2p d2 n2 vdd vdd sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.49 as=0.49 pd=3.94 ps=3.94

* ---- node loads: MIM, a linear and stable capacitor ----
* 1x1 um (2.6 fF), capm.1's minimum: the first cut's 2x2 um (9.2 fF) less each node's drawn wiring,
* which is more than a MIM can give back (extracted: n1 7.9, n2 7.7, ring 10.9 fF); drawn, the core
* gives 350.6 MHz at vdd - 0.5 V against 352.1 of the first cut's schematic (vco bench, ss_1v62_m40,
* -40 C); this schematic alone runs faster than the drawn core
xc1 n1 vss sky130_fd_pr__cap_mim_m3_1 w=1 l=1
xc2 n2 vss sky130_fd_pr__cap_mim_m3_1 w=1 l=1
xc3 ring vss sky130_fd_pr__cap_mim_m3_1 w=1 l=1
.ends ring

* ------------------------------------------------------------------------------------------------
* ring_stage: one starved inverter with its assist
* ------------------------------------------------------------------------------------------------
.subckt ring_stage in out vbp vbn en vdd vss

* ---- starved inverter ----
* starving PMOS: v2i's vbp diode size and type (1:1); vsg 0.67 V at 80 uA for W=40 at ss, -40 C
* (op run) leaves sp ~0.8 V at 1.62 V; L=1 spread ss and ff by 22 % at 80 uA (vco bench)
xps sp vbp vdd vdd sky130_fd_pr__pfet_01v8_lvt w=20 l=0.35 ad=5.8 as=5.8 pd=40.58 ps=40.58
* switch PMOS lvt (its shortest bin, L=0.35), W=6: not switch-limited to ~100 uA at ss, -40 C, 1.62 V;
* a standard-Vt switch left ss at 370 against 583 MHz at ff, 100 uA (vco bench); one finger, as
* drawn (two fingers of 3 um ran the ring 2.5 % slower, vco bench, tt)
xpw out in sp vdd sky130_fd_pr__pfet_01v8_lvt w=6 l=0.35 ad=1.74 as=1.74 pd=12.58 ps=12.58
* switch NMOS: one finger, as drawn (two of 1 um: 1.3 % slower at vdd - 0.5 V, vco bench, tt)
xnw out in se vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
* enable in series, twice the switch width: a small drop at 90 uA
xne se en sn vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
* starving NMOS: v2i's vbn diode size (1:1); L=0.5 for ro and matching (9.0 uA/um at vgs 0.8 V, tt)
xns sn vbn vss vss sky130_fd_pr__nfet_01v8 w=6 l=0.5 ad=1.74 as=1.74 pd=12.58 ps=12.58

* ---- assist inverter: gain where both starving devices saturate ----
* without it the ring stopped at ff, 125 C, 1.98 V and 10-20 uA; long L keeps its few uA small
* against the 10 uA minimum
xan out in vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=4 ad=0.12 as=0.12 pd=1.42 ps=1.42
xap out in vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=1 ad=0.12 as=0.12 pd=1.42 ps=1.42
.ends ring_stage
