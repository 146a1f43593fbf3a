* ------------------------------------------------------------------------------------------------
* buf: HEIPL ring-node restorer and 200 fF clock driver
* ------------------------------------------------------------------------------------------------
.subckt buf ring clk_out vdd vss

* ---- input: threshold near vdd/2 on the ring's slow edges ----
* PMOS twice the NMOS (pfet_01v8 gives about half the current per um): duty near 50 %; the size
* of the ring's dummy loads on n1, n2, so the three ring nodes see one load
xi1n b1 ring vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
xi1p b1 ring vdd vdd sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.49 as=0.49 pd=3.94 ps=3.94

* ---- taper: fan-out about 3.5 a stage; three inverters, so clk_out is inverted from ring ----
xi2n b2 b1 vss vss sky130_fd_pr__nfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58
xi2p b2 b1 vdd vdd sky130_fd_pr__pfet_01v8 w=6 l=0.15 ad=1.74 as=1.74 pd=12.58 ps=12.58
* output 10/20 um: edges of about 50 ps into 200 fF (tau ~ 200 fF x 1.2 kohm / 4.5)
xi3n clk_out b2 vss vss sky130_fd_pr__nfet_01v8 w=10 l=0.15 ad=2.9 as=2.9 pd=20.58 ps=20.58
xi3p clk_out b2 vdd vdd sky130_fd_pr__pfet_01v8 w=20 l=0.15 ad=5.8 as=5.8 pd=40.58 ps=40.58
.ends buf
