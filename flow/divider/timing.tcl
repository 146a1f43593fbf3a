# flow/divider/timing.tcl: the final timing of one routed divider with ONE Liberty file, in
# openroad (heipl/dividerflow.py runs it once for each layout and Liberty). The layout is ORFS's
# 6_final.odb with its extracted parasitics (6_final.spef); the constraints are the project's SDC,
# read afresh at DIVIDER_PERIOD_NS, with the clock propagated through the built tree.
#
# Environment: DIVIDER_ODB, DIVIDER_SPEF, DIVIDER_LIB, DIVIDER_SDC, DIVIDER_PERIOD_NS,
# DIVIDER_REPORT (worst paths, for the record) and DIVIDER_POWER = 1 for power instead of slack.
# Prints `setup_slack_ns = X` and `hold_slack_ns = Y`, or `power_mw = P`. Any error stops the
# script with exit 1 (openroad -exit itself returns 0 after a Tcl error), and no figure.

if {[catch {
read_liberty $::env(DIVIDER_LIB)
read_db $::env(DIVIDER_ODB)
read_sdc $::env(DIVIDER_SDC)
set_propagated_clock [all_clocks]
read_spef $::env(DIVIDER_SPEF)

# every driver with a load must have extracted parasitics (CTS's dummy loads drive nothing)
sta::with_output_to_variable annotation { report_parasitic_annotation -report_unannotated }
foreach pin [lrange [split $annotation "\n"] 1 end] {
  set pin [string trim $pin]
  if {$pin eq "" || [string match "Found *" $pin]} { continue }
  set loads [get_pins -quiet -of_objects [get_nets -quiet -of_objects [get_pins $pin]] \
    -filter "direction == input"]
  if {[llength $loads]} { error "no parasitics for $pin: $annotation" }
}

if {[info exists ::env(DIVIDER_POWER)] && $::env(DIVIDER_POWER)} {
  # Activity at N = 6 (300 MHz from the 50 MHz reference): the token runs 5 ... 0 (tc_n is its
  # position 0, inverted), fb is high 3 clocks of 6 (ext once, at the reload edge): transitions
  # per clock of each register's output, and its high fraction. n and rst_n are static; the
  # combinational nets follow from the registers (OpenSTA's propagation).
  set activity {
    tok[1] {0.333 0.167}    tok[2] {0.333 0.167}    tok[3] {0.333 0.167}    tok[4] {0.333 0.167}
    tok[5] {0.333 0.167}    tok[6] {0.0 0.0}        tok[7] {0.0 0.0}
    tc_n_tok {0.333 0.833}  tc_n_fb {0.333 0.833}   tc_d_n {0.333 0.833}
    ext {0.333 0.167}       ext_d_n {0.333 0.833}   fb {0.333 0.5}
  }
  set_power_activity -input_ports [get_ports {n[*] rst_n}] -activity 0
  set found {}
  foreach reg [all_registers -cells] {
    set name [get_full_name $reg]
    if {![regexp {^(tok\[\d\]|tc_n_tok|tc_n_fb|tc_d_n|ext|ext_d_n|fb)\$} $name -> bit]} {
      error "register $name: no activity assumed for it"
    }
    lassign [dict get $activity $bit] toggles high
    set_power_activity -pins [get_pins -of_objects $reg -filter "direction == output"] \
      -activity $toggles -duty $high
    lappend found $bit
  }
  if {[llength [lsort -unique $found]] != [dict size $activity]} {
    error "registers found: [lsort $found]; expected [lsort [dict keys $activity]]"
  }
  report_power -digits 6 > $::env(DIVIDER_REPORT)
  set total [lindex [sta::design_power [sta::cmd_scene]] 3]
  puts [format "power_mw = %.4f" [expr {$total * 1e3}]]
} else {
  set setup [sta::worst_slack_cmd max]
  set hold [sta::worst_slack_cmd min]
  if {abs($setup) > 1e-3 || abs($hold) > 1e-3} {
    error "no constrained path (worst slacks $setup s, $hold s)"
  }
  report_checks -path_delay max -group_path_count 5 -digits 3 > $::env(DIVIDER_REPORT)
  report_checks -path_delay min -group_path_count 5 -digits 3 >> $::env(DIVIDER_REPORT)
  puts [format "setup_slack_ns = %.4f" [expr {$setup * 1e9}]]
  puts [format "hold_slack_ns = %.4f" [expr {$hold * 1e9}]]
}
} err]} {
  puts stderr "timing.tcl: $err"
  exit 1
}
