# timing of the routed rom_ctrl at one corner, with its SPEF and the flow's SDC
set corner $::env(KOUSA_CORNER)
set results $::env(KOUSA_RESULTS)

read_db $results/6_final.odb
read_liberty $::env(KOUSA_LIB)
read_spef $results/6_final.spef
set ::clock_tree_built 1
source $::env(KOUSA_SDC)

puts "== check_setup"
check_setup -verbose -unconstrained_endpoints

puts "== paths"
report_checks -path_delay max -group_path_count 3 -format full_clock_expanded -fields {slew cap} -digits 4
report_checks -path_delay min -group_path_count 3 -format full_clock_expanded -fields {slew cap} -digits 4
report_checks -path_delay max -to [get_ports {ADDR[*] ADDR_N[*] FAST}] -format full_clock_expanded -digits 4
report_check_types -max_slew -max_capacitance -max_fanout -violators

puts "== design"
report_design_area
report_cell_usage -verbose

# cells and their area, fillers left out
set block [ord::get_db_block]
set units [$block getDbUnitsPerMicron]
set cells 0
set area 0.0
foreach inst [$block getInsts] {
  set master [$inst getMaster]
  if {[string match sg13g2_fill_* [$master getName]]} {
    continue
  }
  incr cells
  set area [expr {$area + double([$master getWidth]) * [$master getHeight] / $units / $units}]
}

puts "== figures"
puts "corner $corner"
report_worst_slack -max -digits 4
report_worst_slack -min -digits 4
puts "slew_violations [sta::max_slew_violation_count]"
puts "capacitance_violations [sta::max_capacitance_violation_count]"
puts "fanout_violations [sta::max_fanout_violation_count]"
puts "cells $cells"
puts "cell_area_um2 [format %.2f $area]"
