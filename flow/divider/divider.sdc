# flow/divider/divider.sdc: the feedback divider's constraints (rtl/divider.sv), read by ORFS and
# by the final timing (flow/divider/timing.tcl). DIVIDER_PERIOD_NS sets the period: 3.030 ns
# (330 MHz, the default), 2.000 ns (500 MHz, the ring's ceiling), 3.333 ns (300 MHz, for power).
set period [expr {[info exists ::env(DIVIDER_PERIOD_NS)] ? $::env(DIVIDER_PERIOD_NS) : 3.030}]

create_clock -name clk -period $period [get_ports clk]
# setup only: the ring's cycle-to-cycle jitter is a few ps; 50 ps leaves room for supply noise
set_clock_uncertainty -setup 0.050 [get_clocks clk]

# clk: clkbuf_8 (3.4/8 um output) is weaker than the ring's buffer (circuits/buf.spice, 10/20 um)
set_driving_cell -lib_cell sky130_fd_sc_hd__clkbuf_8 -pin X [get_ports clk]
# n and rst_n: a small buffer at the macro's pins
set_driving_cell -lib_cell sky130_fd_sc_hd__buf_2 -pin X [get_ports {n[*] rst_n}]
# fb: the PFD's fb input (about 3 fF of gate, circuits/pfd.spice) and the route to it
set_load 0.010 [get_ports fb]

# n: static today; if a modulator later drives it from this clock, 40 % of a period for its
# clock-to-output and logic, and nothing after the edge for hold
set_input_delay -clock clk -max [expr {0.4 * $period}] [get_ports {n[*]}]
set_input_delay -clock clk -min 0 [get_ports {n[*]}]
# n is sampled only at the terminal count, N >= 4 clocks after the reload edge at which such a
# modulator would change it: 3 periods to settle (setup), held at the reload edge (hold)
set_multicycle_path -setup 3 -from [get_ports {n[*]}]
set_multicycle_path -hold 2 -from [get_ports {n[*]}]

# rst_n follows en while the ring is stopped, and the ring's first rising edge follows en by
# about half a period: bound the reset tree (with recovery time) to half a period; no removal
# check, since no clock edge comes before the release (the input delay only names the clock)
set_input_delay -clock clk 0 [get_ports rst_n]
set_max_delay [expr {0.5 * $period}] -from [get_ports rst_n] -ignore_clock_latency
set_false_path -hold -from [get_ports rst_n]

# fb: the PFD compares its edge with the reference, and no register captures it there, so a fixed
# clock-to-fb delay only shifts the locked phase: fb need only settle within its own period
set_output_delay -clock clk -max 0 [get_ports fb]
set_output_delay -clock clk -min 0 [get_ports fb]

# 5 % on-chip variation on cells and nets, early and late
set_timing_derate -early 0.95
set_timing_derate -late 1.05
