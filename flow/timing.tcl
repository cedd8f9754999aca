# SESSION
read_liberty $::env(TIMING_LIB)
read_db $::env(TIMING_ODB)
read_sdc $::env(TIMING_SDC)
read_spef $::env(TIMING_SPEF)
set_propagated_clock [all_clocks]
set_timing_derate -early 0.95
set_timing_derate -late 1.05

# CONSTRAINT CHECK
# Anything left unclocked or unconstrained would be missing from the slack, so it stops the run.
sta::redirect_string_begin
check_setup -verbose
set problems [string trim [sta::redirect_string_end]]
if { $problems ne "" } {
  puts $problems
  error "check_setup is not clean"
}

# PATHS
report_checks -path_delay max -group_path_count 3 -fields {slew cap fanout} -digits 3
report_checks -path_delay min -group_path_count 3 -fields {slew cap fanout} -digits 3
report_check_types -max_slew -max_capacitance -max_fanout -violators

# FIGURES
set block [ord::get_db_block]
set cells 0
set cell_area 0.0
foreach inst [$block getInsts] {
  set master [$inst getMaster]
  if { [$master isFiller] } {
    continue
  }
  incr cells
  set cell_area [expr { $cell_area + [$master getWidth] * [$master getHeight] }]
}
set dbu [$block getDbUnitsPerMicron]
set die [$block getDieArea]

puts "setup_slack_ns = [format %.4f [worst_slack -max]]"
puts "hold_slack_ns = [format %.4f [worst_slack -min]]"
puts "cells = $cells"
puts "cell_area_um2 = [format %.1f [expr { $cell_area / $dbu / $dbu }]]"
puts "die_width_um = [format %.2f [expr { double([$die dx]) / $dbu }]]"
puts "die_height_um = [format %.2f [expr { double([$die dy]) / $dbu }]]"
