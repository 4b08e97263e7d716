# Sign-off timing at one corner

set corner $::env(HAYGM_CORNER)
set reports $::env(HAYGM_REPORTS)

# load the routed netlist and its parasitics at this corner alone
foreach library $::env(HAYGM_LIBERTY) {
    read_liberty $library
}
read_verilog $::env(HAYGM_NETLIST)
link_design haygm_counter
read_spef $::env(HAYGM_SPEF)

# derate, then read the constraints with the tree built
set_timing_derate -early 0.95
set_timing_derate -late 1.05
set ::clock_tree_built 1
source $::env(HAYGM_SDC)
set_propagated_clock [all_clocks]

# Read the parasitics again, because a load set after them is timed wrongly until then
read_spef $::env(HAYGM_SPEF)

# write the paths and the checks
check_setup -verbose > $reports/check_setup_$corner.rpt
report_checks -path_delay max -group_path_count 5 -format full_clock_expanded \
    -fields {slew cap input_pins fanout} -digits 4 > $reports/setup_$corner.rpt
report_checks -path_delay min -group_path_count 5 -format full_clock_expanded \
    -fields {slew cap input_pins fanout} -digits 4 > $reports/hold_$corner.rpt
report_check_types -max_slew -max_capacitance -max_fanout -violators > $reports/electrical_$corner.rpt

# print the figures for the driver
puts "figure setup_ns [format %.4f [worst_slack -max]]"
puts "figure hold_ns [format %.4f [worst_slack -min]]"
puts "figure cells [llength [get_cells *]]"
puts "figure registers [llength [all_registers]]"
puts "figure electrical [expr {[sta::max_slew_violation_count] + [sta::max_capacitance_violation_count] + [sta::max_fanout_violation_count]}]"
