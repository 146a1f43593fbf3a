* ------------------------------------------------------------------------------------------------
* heipl: HEIPL top level wiring the leaf cells and divider
* ------------------------------------------------------------------------------------------------
* Ports: vdd vss ibias ref en n[3:0] icp[2:0] clk_out (bus bits MSB first).
* The divider (rtl/divider.sv) enters the transistor run through d_cosim (circuits/divider.spice);
* its asynchronous reset rst_n is en itself, because the ring, and so the divider's clock, is
* stopped while en is low.
.subckt heipl vdd vss ibias ref en n3 n2 n1 n0 icp2 icp1 icp0 clk_out
xbias ibias en ib_cp ib_v2i vdd vss bias
xpfd  ref fb en up upb dn dnb vdd vss pfd
* opa_out and pgate are joined here (the op-amp bench breaks this joint with its Tian probe)
xcp   up upb dn dnb icp0 icp1 icp2 en ib_cp vctrl pgate pgate vdd vss cp
xlpf  vctrl en vdd vss lpf
xv2i  vctrl ib_v2i en vbp vbn vdd vss v2i
xvco  vbp vbn en ring vdd vss vco
xbuf  ring clk_out vdd vss buf
xdiv  clk_out en n3 n2 n1 n0 fb vdd vss divider
.ends heipl
