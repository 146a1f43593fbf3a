* ----------------------------------------------------------------
* cp_buf: unity-gain follower holding the pump's dump node (HEIPL)
* ----------------------------------------------------------------
* Ports: inp (vctrl), out (dmp, also the inverting input), vbn (cp's nfet bias line), vdd, vss.
* One stage: its only high-impedance node is dmp, loaded by C_dmp (1 pF) in cp.
.subckt cp_buf inp out vbn vdd vss
* input pair nfet_01v8_lvt W=20 L=2 at 10 uA each (0.5 uA/um): gm ~200 uS, so 1 uA of DC load
* (idle up - down) costs 5 mV; L=2 for gm/gds (the two drains sit ~0.5 V apart)
XM1 d1 inp tl vss sky130_fd_pr__nfet_01v8_lvt w=20 l=2 ad=5.8 as=5.8 pd=40.58 ps=40.58
XM2 out out tl vss sky130_fd_pr__nfet_01v8_lvt w=20 l=2 ad=5.8 as=5.8 pd=40.58 ps=40.58
* mirror pfet_01v8_lvt W=4 L=2 (2.5 uA/um)
XM3 d1 d1 vdd vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
XM4 out d1 vdd vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
* tail nfet_01v8 W=32 L=8 on vbn (the W=15 L=8 diode at 10 uA): ~21 uA
XM5 tl vbn vss vss sky130_fd_pr__nfet_01v8 w=32 l=8 ad=9.28 as=9.28 pd=64.58 ps=64.58
.ends cp_buf
