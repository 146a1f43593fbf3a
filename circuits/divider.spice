* ------------------------------------------------------------------------------------------------
* divider: HEIPL feedback divider entering ngspice through d_cosim
* ------------------------------------------------------------------------------------------------
* and a Verilator build of rtl/divider_cosim.sv (`make divider`). Not a leaf cell: logic.
* Ports: clk rst_n n3 n2 n1 n0 fb vdd vss. rst_n is en at the top level (asynchronous reset:
* the ring clock is stopped while en is low).
* Bridges as the review's DR-4 sets them: thresholds at vdd/2, out_high = vdd, out_undef = 0,
* 10 ps delays (bridges and d_cosim, whose default is 1 ns), 50 ps output ramps (<= 60 ps).
* The bench links the built library into its run folder as ./divider_cosim.so. One instance a
* circuit: several d_cosim instances of this library crash ngspice 45 (design notes).
.model div_adc adc_bridge(in_low={vdd/2} in_high={vdd/2} rise_delay=10p fall_delay=10p)
.model div_dac dac_bridge(out_low=0 out_high={vdd} out_undef=0 t_rise=50p t_fall=50p)
.model divider_cosim d_cosim(simulation="./divider_cosim.so" delay=10p)
.subckt divider clk rst_n n3 n2 n1 n0 fb vdd vss
* d_cosim input array [clk rst_n n3 n2 n1 n0] is din[5:0] = {clk, rst_n, n[3:0]}
adiv_in [clk rst_n n3 n2 n1 n0] [d_clk d_rstn d_n3 d_n2 d_n1 d_n0] div_adc
adiv [d_clk d_rstn d_n3 d_n2 d_n1 d_n0] [d_fb] divider_cosim
adiv_out [d_fb] [fb] div_dac
.ends divider
