* ------------------------------------------------------------------------------------------------
* vco: HEIPL VCO core: V-to-I, starved ring and clock buffer
* ------------------------------------------------------------------------------------------------
.subckt vco vctrl ib_v2i en clk_out vdd vss
* control voltage to the ring's current, as the 1:1 gate biases vbp, vbn
xv2i vctrl ib_v2i en vbp vbn vdd vss v2i
* three-stage current-starved ring; its third node drives the buffer
xring vbp vbn en ring vdd vss ring
* ring node to a full-swing clock into 200 fF
xbuf ring clk_out vdd vss buf
.ends vco
