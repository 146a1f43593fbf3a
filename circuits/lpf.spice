* ------------------------------------------------------------------------------------------------
* lpf: HEIPL passive loop filter, R1 following the pump code, with discharge switches
* ------------------------------------------------------------------------------------------------
.subckt lpf vctrl en icp0 icp1 icp2 vdd vss

* ---- C1 - R1 arm: C1 on vctrl, R1 from the C1-R1 node nb to vss (review BR-1) ----
* C1 30 pF: 16 units of 1.875 pF (30.47 um square), each its own mismatch draw; its bottom plate
* (met3, the plate with the substrate capacitance) on nb, which R1 holds near vss
xc1_0 vctrl nb sky130_fd_pr__cap_mim_m3_1 w=30.47 l=30.47
xc1_1 vctrl nb sky130_fd_pr__cap_mim_m3_1 w=30.47 l=30.47
xc1_2 vctrl nb sky130_fd_pr__cap_mim_m3_1 w=30.47 l=30.47
xc1_3 vctrl nb sky130_fd_pr__cap_mim_m3_1 w=30.47 l=30.47
xc1_4 vctrl nb sky130_fd_pr__cap_mim_m3_1 w=30.47 l=30.47
xc1_5 vctrl nb sky130_fd_pr__cap_mim_m3_1 w=30.47 l=30.47
xc1_6 vctrl nb sky130_fd_pr__cap_mim_m3_1 w=30.47 l=30.47
xc1_7 vctrl nb sky130_fd_pr__cap_mim_m3_1 w=30.47 l=30.47
xc1_8 vctrl nb sky130_fd_pr__cap_mim_m3_1 w=30.47 l=30.47
xc1_9 vctrl nb sky130_fd_pr__cap_mim_m3_1 w=30.47 l=30.47
xc1_10 vctrl nb sky130_fd_pr__cap_mim_m3_1 w=30.47 l=30.47
xc1_11 vctrl nb sky130_fd_pr__cap_mim_m3_1 w=30.47 l=30.47
xc1_12 vctrl nb sky130_fd_pr__cap_mim_m3_1 w=30.47 l=30.47
xc1_13 vctrl nb sky130_fd_pr__cap_mim_m3_1 w=30.47 l=30.47
xc1_14 vctrl nb sky130_fd_pr__cap_mim_m3_1 w=30.47 l=30.47
xc1_15 vctrl nb sky130_fd_pr__cap_mim_m3_1 w=30.47 l=30.47
* R1 in four res_high_po_0p35 bars, nb - t1 - t2 - t3 - vss (963 ohm of heads + 995 ohm/um at tt, op
* runs); the levels R1 = ra, ra+rb, ra+rb+rc, all four are 6.06, 8.24, 10.73 and 19.17 kohm at tt with
* a switch's 80 ohm, the best worst-corner margins of codes {6,7,0}, {4,5}, {2,3} and {1} (N = 6, and
* N = 4...8 at codes 3, 3, 4, 4, 3) with C2 below; design notes, "Loop filter following the code"
xra nb t1 vss sky130_fd_pr__res_high_po_0p35 l=5.04
xrb t1 t2 vss sky130_fd_pr__res_high_po_0p35 l=1.22
xrc t2 t3 vss sky130_fd_pr__res_high_po_0p35 l=1.53
xrd t3 vss vss sky130_fd_pr__res_high_po_0p35 l=7.51
* C2 0.5 pF (15.65 um square; 0.78 pF on vctrl with the pump's and the V2I's inputs): 1 pF left code
* 0 at 49.8 deg at ff even with its best R1
xc2 vctrl vss sky130_fd_pr__cap_mim_m3_1 w=15.65 l=15.65

* ---- R1's switches: nfets at R1's grounded end, gates at vdd when on (review BR-1) ----
* the taps sit at most a few hundred mV from vss (nb carries no DC), so a switch sees the full supply
* of gate drive at every corner; W=10: 80 ohm at tt, 110 at ff (op runs), 1.3 % of the lowest level
xs1 t1 s1 vss vss sky130_fd_pr__nfet_01v8 w=10 l=0.15 ad=2.9 as=2.9 pd=20.58 ps=20.58
xs2 t2 s2 vss vss sky130_fd_pr__nfet_01v8 w=10 l=0.15 ad=2.9 as=2.9 pd=20.58 ps=20.58
xs3 t3 s3 vss vss sky130_fd_pr__nfet_01v8 w=10 l=0.15 ad=2.9 as=2.9 pd=20.58 ps=20.58

* ---- code decoder: s1 at codes 6, 7, 0; s2 at 4...7, 0; s3 at every code but 1 ----
* static pins, so minimum devices: nfets 0.42/0.15, pfets 0.84/0.15, stacks not widened
* a = !(icp0 | icp1) (NOR2): high at codes 0 and 4
xan1 a icp0 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
xan2 a icp1 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
xap1 ma icp0 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
xap2 a icp1 ma vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
* b = !(icp1 | icp2) (NOR2): high at codes 0 and 1
xbn1 b icp1 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
xbn2 b icp2 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
xbp1 mb icp1 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
xbp2 b icp2 mb vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
* s2 = icp2 | a: NOR2 then an inverter
xcn1 s2b icp2 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
xcn2 s2b a vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
xcp1 mc icp2 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
xcp2 s2b a mc vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
xcin s2 s2b vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
xcip s2 s2b vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
* s3 = !(icp0 & b) (NAND2): low at code 1 alone
xdn1 s3 icp0 md vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
xdn2 md b vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
xdp1 s3 icp0 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
xdp2 s3 b vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
* s1 = (icp1 & icp2) | (a & b): AOI22 then an inverter (a & b is code 0)
xen1 s1b icp1 me1 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
xen2 me1 icp2 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
xen3 s1b a me2 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
xen4 me2 b vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
xep1 mp icp1 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
xep2 mp icp2 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
xep3 s1b a mp vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
xep4 s1b b mp vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
xein s1 s1b vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
xeip s1 s1b vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26

* ---- discharge switches, on while en is low ----
* enable inverter (enb high while en is low): it drives only the two switch gates
xenbn enb en vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
xenbp enb en vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
* W=2 L=2 on vctrl: off-leakage far below 1 nA at 125 C (spur budget); it empties C2 and, through
* nb's switch, C1: 0.91 us at tt to 10 mV (lpf bench), 1.65 us with W=1
xsw1 vctrl enb vss vss sky130_fd_pr__nfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
* on C1's other plate: nb's leakage is harmless (R1 holds it), so a short switch holds nb at vss
* while vctrl falls and C1's charge leaves through it
xsw2 nb enb vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
.ends lpf
