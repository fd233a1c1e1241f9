# ROUTED DESIGN
source $::env(SCRIPTS_DIR)/util.tcl
source $::env(SCRIPTS_DIR)/read_liberty.tcl
read_db $::env(RESULTS_DIR)/6_final.odb
read_spef $::env(RESULTS_DIR)/6_final.spef

# CONSTRAINTS
# The SDC is read afresh on the routed layout, then the SPEF once more,
# because port loads set after the SPEF are not timed until it is read again.
set ::clock_tree_built 1
source $::env(VGA_CAL_SDC)
read_spef $::env(RESULTS_DIR)/6_final.spef

# SLACK AT EACH CORNER
set setup {}
set hold {}
foreach corner $::env(CORNERS) {
  set corner_setup [sta::worst_slack -max -corner $corner]
  set corner_hold [sta::worst_slack -min -corner $corner]
  foreach slack [list $corner_setup $corner_hold] {
    if {![string is double -strict $slack] || abs($slack) > 1e6} {
      error "no constrained path at the $corner corner"
    }
  }
  puts [format "corner %s: setup %.4f ns, hold %.4f ns" $corner $corner_setup $corner_hold]
  report_checks -path_delay max -corner $corner -format full_clock_expanded
  report_checks -path_delay min -corner $corner -format full_clock_expanded
  lappend setup $corner_setup
  lappend hold $corner_hold
}

# ROUTING DRC
# The router's own count after its last iteration, from the step's metrics.
set metrics_file $::env(LOG_DIR)/5_2_route.json
set stream [open $metrics_file]
set metrics [read $stream]
close $stream
if {![regexp {"detailedroute__route__drc_errors"\s*:\s*(\d+)} $metrics -> drc]} {
  error "no routing DRC count in $metrics_file"
}
if {![file exists $::env(REPORTS_DIR)/5_route_drc.rpt]} {
  error "no routing DRC report"
}
puts "routing DRC: $drc"

# ANTENNAS
set antennas [check_antennas -report_file $::env(REPORTS_DIR)/final_antennas.log]
if {![string is integer -strict $antennas]} {
  error "check_antennas gave no count"
}
puts "antenna violations: $antennas"

# FIGURES
set stream [open $::env(FIGURES_FILE) w]
puts $stream [format "setup_slack_ns = %.3f" [tcl::mathfunc::min {*}$setup]]
puts $stream [format "hold_slack_ns = %.3f" [tcl::mathfunc::min {*}$hold]]
puts $stream "violations = [expr {$drc + $antennas}]"
close $stream
