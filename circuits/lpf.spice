* ------------------------------------------------------------------------------------------------
* lpf: HEIPL passive loop filter with discharge switches
* ------------------------------------------------------------------------------------------------
* Ports: vctrl en vdd vss. The discharge NMOS conduct while en is low, so they need an inverted
* enable, and its inverter needs vdd: the port list has vdd beside the architecture's vctrl en vss.
* R1 = 7.5 kohm (res_high_po 0.69 um: 6.93 kohm at l=13.6 by op run, so l=14.7; not
* res_xhigh_po, which loses its tempco in ngspice), C1 = 30 pF as 16 MIM units of
* 1.875 pF (30.47 um square at 2 fF/um^2 with the 0.15 um edge growth), C2 = 1 pF
* (22.21 um square). C1 + C2 = 31 pF <= 35 pF. Paper check of the loop: fc 1.7-4 MHz,
* PM 53-60 deg with Icp 40 uA and Kvco 300-430 MHz/V (architecture).
.subckt lpf vctrl en vdd vss
* enable inverter (minimum, static) for the switch gates
xenbn enb en vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
xenbp enb en vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
* R1 from vctrl to the C1 node
xr1 vctrl nc1 vss sky130_fd_pr__res_high_po_0p69 l=14.7
* C1: 16 separate units (separate mismatch draws, legal size)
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
* C2 shunt on vctrl
xc2 vctrl vss sky130_fd_pr__cap_mim_m3_1 w=22.21 l=22.21
* discharge switches, on while en is low: long channel (L=2) for leakage far below 1 nA
* when off (the spur budget allows 5 nA at 125 C); W=1 still empties 31 pF from 1 V in
* well under 1 us (Ron ~ 10 kohm at vgs = vdd: tau = 0.3 us through R1 for C1)
xsw1 vctrl enb vss vss sky130_fd_pr__nfet_01v8 w=1 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58
xsw2 nc1 enb vss vss sky130_fd_pr__nfet_01v8 w=1 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58
.ends lpf
