* ----------------------------------------------------------------
* cp_buf: unity-gain follower holding the pump's dump node (HEIPL)
* ----------------------------------------------------------------
* Ports: inp (vctrl), out (dmp, also the inverting input), vbn (cp's nfet bias line), vdd, vss.
* One stage: its only high-impedance node is dmp, loaded by C_dmp (4 pF) and C_rep (0.9 pF) in cp.
.subckt cp_buf inp out vbn vdd vss
* input pair nfet_01v8_lvt W=20 L=2 at 31 uA each (1.6 uA/um): gm ~400 uS, so 1 uA of DC load
* (idle up - down) costs ~2.5 mV; L=2 for gm/gds (the two drains sit ~0.5 V apart); W kept at 20
* for the gate load on vctrl
XM1 d1 inp tl vss sky130_fd_pr__nfet_01v8_lvt w=20 l=2 ad=5.8 as=5.8 pd=40.58 ps=40.58
XM2 out out tl vss sky130_fd_pr__nfet_01v8_lvt w=20 l=2 ad=5.8 as=5.8 pd=40.58 ps=40.58
* mirror pfet_01v8_lvt W=12 L=2 (2.6 uA/um, the density of the first cut's W=4 at 10 uA)
XM3 d1 d1 vdd vdd sky130_fd_pr__pfet_01v8_lvt w=12 l=2 ad=3.48 as=3.48 pd=24.58 ps=24.58
XM4 out d1 vdd vdd sky130_fd_pr__pfet_01v8_lvt w=12 l=2 ad=3.48 as=3.48 pd=24.58 ps=24.58
* tail nfet_01v8 W=96 L=8 on vbn (the W=15 L=8 diode at 10 uA): ~63 uA, more than the 40 uA that a
* long up (down) pulse of acquisition takes from (leaves on) dmp at code 4; with 21 uA dmp fell
* 0.5-0.75 V below vctrl during acquisition and its recovery kicked rep through C_rep (design notes)
XM5 tl vbn vss vss sky130_fd_pr__nfet_01v8 w=96 l=8 ad=27.84 as=27.84 pd=192.58 ps=192.58
.ends cp_buf
