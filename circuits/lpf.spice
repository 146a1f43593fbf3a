* ------------------------------------------------------------------------------------------------
* lpf: HEIPL passive loop filter with discharge switches
* ------------------------------------------------------------------------------------------------
.subckt lpf vctrl en vdd vss

* ---- enable inverter (enb high while en is low) ----
* minimum static nfet: it drives only the two switch gates
xenbn enb en vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
* pfet twice the nfet's width for even edges
xenbp enb en vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26

* ---- R1 - C1 arm and C2 ----
* R1 7.5 kohm: res_high_po_0p69, l=14.7 (res_xhigh_po loses its tempco in ngspice)
xr1 vctrl nc1 vss sky130_fd_pr__res_high_po_0p69 l=14.7
* C1 30 pF: 16 units of 1.875 pF (30.47 um square), each its own mismatch draw
xc1_0 nc1 vss sky130_fd_pr__cap_mim_m3_1 w=30.47 l=30.47
xc1_1 nc1 vss sky130_fd_pr__cap_mim_m3_1 w=30.47 l=30.47
xc1_2 nc1 vss sky130_fd_pr__cap_mim_m3_1 w=30.47 l=30.47
xc1_3 nc1 vss sky130_fd_pr__cap_mim_m3_1 w=30.47 l=30.47
xc1_4 nc1 vss sky130_fd_pr__cap_mim_m3_1 w=30.47 l=30.47
xc1_5 nc1 vss sky130_fd_pr__cap_mim_m3_1 w=30.47 l=30.47
xc1_6 nc1 vss sky130_fd_pr__cap_mim_m3_1 w=30.47 l=30.47
xc1_7 nc1 vss sky130_fd_pr__cap_mim_m3_1 w=30.47 l=30.47
xc1_8 nc1 vss sky130_fd_pr__cap_mim_m3_1 w=30.47 l=30.47
xc1_9 nc1 vss sky130_fd_pr__cap_mim_m3_1 w=30.47 l=30.47
xc1_10 nc1 vss sky130_fd_pr__cap_mim_m3_1 w=30.47 l=30.47
xc1_11 nc1 vss sky130_fd_pr__cap_mim_m3_1 w=30.47 l=30.47
xc1_12 nc1 vss sky130_fd_pr__cap_mim_m3_1 w=30.47 l=30.47
xc1_13 nc1 vss sky130_fd_pr__cap_mim_m3_1 w=30.47 l=30.47
xc1_14 nc1 vss sky130_fd_pr__cap_mim_m3_1 w=30.47 l=30.47
xc1_15 nc1 vss sky130_fd_pr__cap_mim_m3_1 w=30.47 l=30.47
* C2 1 pF (22.21 um square): the shunt that smooths the pump's pulses on vctrl
xc2 vctrl vss sky130_fd_pr__cap_mim_m3_1 w=22.21 l=22.21

* ---- discharge switches, on while en is low ----
* W=1 L=2: off-leakage far below 1 nA at 125 C (spur budget); both nodes below 10 mV 0.88 us after en falls (lpf bench, tt)
xsw1 vctrl enb vss vss sky130_fd_pr__nfet_01v8 w=1 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58
* the same on C1's node, so that C1 does not empty through R1 alone
xsw2 nc1 enb vss vss sky130_fd_pr__nfet_01v8 w=1 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58
.ends lpf
