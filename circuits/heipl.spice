* ------------------------------------------------------------------------------------------------
* heipl: HEIPL top level wiring the leaf cells and divider
* ------------------------------------------------------------------------------------------------
.subckt heipl vdd vss ibias ref en n3 n2 n1 n0 icp2 icp1 icp0 clk_out
* ---- leaves (bus bits MSB first) ----
xbias ibias en ib_cp ib_v2i vdd vss bias
xpfd  ref fb en up upb dn dnb vdd vss pfd
* opa_out and pgate are joined here (the op-amp bench breaks this joint with its Tian probe)
xcp   up upb dn dnb icp0 icp1 icp2 en ib_cp vctrl pgate pgate vdd vss cp
xlpf  vctrl en icp0 icp1 icp2 vdd vss lpf
xvco  vctrl ib_v2i en clk_out vdd vss vco
* the divider (rtl/divider.sv through d_cosim, circuits/divider.spice); its asynchronous reset is
* en itself, since the ring, and so the divider's clock, is stopped while en is low
xdiv  clk_out en n3 n2 n1 n0 fb vdd vss divider
* ---- estimated top-level wires, 0.2 fF/um over the floorplan's lengths (HEIPL architecture,
* "Floorplan and drawing"), until the top level is drawn and extracted ----
* PFD to the pump's switch end: <= 50 um a line
cw_up    up     vss 10f
cw_upb   upb    vss 10f
cw_dn    dn     vss 10f
cw_dnb   dnb    vss 10f
* the pump, the filter and the vco side by side: about 150 um
cw_vctrl vctrl  vss 30f
* the buffer's output to the logic (the 200 fF load is the bench's), and fb back to the PFD
cw_clk   clk_out vss 20f
cw_fb    fb     vss 10f
* the bias at the macro's edge to the pump's and the V2I's bias diodes: about 100 um each
cw_ibcp  ib_cp  vss 20f
cw_ibv2i ib_v2i vss 20f
.ends heipl
