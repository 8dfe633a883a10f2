# Routed slack at both corners
source $::env(SCRIPTS_DIR)/load.tcl
load_design 5_route.odb 5_route.sdc
set_propagated_clock [all_clocks]

# Extract the routed wires
define_process_corner -ext_model_index 0 X
extract_parasitics -ext_model_file $::env(RCX_RULES)
set spef $::env(RESULTS_DIR)/5_route.spef
write_spef $spef
read_spef $spef

# Write one section a check and corner
set report $::env(REPORTS_DIR)/zq_slack.rpt
file delete -force $report
proc section { report title } {
  set channel [open $report a]
  puts $channel "== $title"
  close $channel
}

foreach corner $::env(CORNERS) {
  puts "slack: $corner corner"
  section $report "setup $corner"
  report_checks -path_delay max -scenes $corner -group_path_count 1 -digits 3 >> $report
  section $report "hold $corner"
  report_checks -path_delay min -scenes $corner -group_path_count 1 -digits 3 >> $report
}

# Count the logic cells, leaving out fill and taps
set cells 0
set area 0.0
foreach inst [[ord::get_db_block] getInsts] {
  set master [$inst getMaster]
  if { [$master getType] == "CORE" } {
    incr cells
    set area [expr { $area + [ord::dbu_to_microns [$master getWidth]] * [ord::dbu_to_microns [$master getHeight]] }]
  }
}
set die [[ord::get_db_block] getDieArea]
set die_area [expr { [ord::dbu_to_microns [$die dx]] * [ord::dbu_to_microns [$die dy]] }]
section $report "design"
set channel [open $report a]
puts $channel "cells $cells"
puts $channel [format "cell_area_um2 %.1f" $area]
puts $channel [format "die_area_um2 %.1f" $die_area]
close $channel
puts "slack: wrote $report"
