# Routed calibration logic at one corner

# Load one corner's Liberty alone, then the routed database
read_liberty $::env(TIMING_LIB)
read_db $::env(TIMING_ODB)

# Extract the routed wires with the platform's rules
define_process_corner -ext_model_index 0 X
extract_parasitics -ext_model_file $::env(RCX_RULES)
write_spef $::env(TIMING_SPEF)
read_spef $::env(TIMING_SPEF)

# Read the SDC as after the tree, then the parasitics again, since OpenSTA times a later set_load wrongly until then
set ::clock_tree_built 1
read_sdc $::env(TIMING_SDC)
read_spef $::env(TIMING_SPEF)

# Count the cells without fill, and measure the core
set block [ord::get_db_block]
set cells 0
foreach instance [$block getInsts] {
    if {![[$instance getMaster] isFiller]} { incr cells }
}
set core [$block getCoreArea]
set units [$block getDefUnits]
set area [expr {double([$core dx]) * [$core dy] / $units / $units}]

# Write the report
set report [open $::env(TIMING_REPORT) w]
puts $report "corner $::env(TIMING_CORNER)"
puts $report [format "design cells %d core_area_um2 %.1f" $cells $area]
close $report
report_checks -path_delay max -group_path_count 3 -fields {slew cap fanout} -digits 4 >> $::env(TIMING_REPORT)
report_checks -path_delay min -group_path_count 3 -fields {slew cap fanout} -digits 4 >> $::env(TIMING_REPORT)
check_setup -verbose >> $::env(TIMING_REPORT)
report_check_types -max_slew -max_capacitance -max_fanout -violators >> $::env(TIMING_REPORT)
report_worst_slack -max -digits 4 >> $::env(TIMING_REPORT)
report_worst_slack -min -digits 4 >> $::env(TIMING_REPORT)
