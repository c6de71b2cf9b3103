read_liberty $env(CORNER_LIBERTY)
read_verilog $env(RESULTS_DIR)/6_final.v
link_design pumrange_control
read_spef $env(RESULTS_DIR)/6_final.spef
read_sdc $env(PROJECT_ROOT)/flow/constraint.sdc
set_propagated_clock [all_clocks]

# CHECKS
check_setup -verbose
report_check_types -max_slew -max_capacitance -max_fanout -violators
puts "max slew violations [sta::max_slew_violation_count]"
puts "max capacitance violations [sta::max_capacitance_violation_count]"
puts "max fanout violations [sta::max_fanout_violation_count]"
puts "max fanout limit [sta::max_fanout_check_limit]"

# SLACK
report_worst_slack -max -digits 4
report_worst_slack -min -digits 4
report_checks -path_delay max -format full_clock_expanded -fields {slew cap fanout} -digits 4
report_checks -path_delay min -format full_clock_expanded -fields {slew cap fanout} -digits 4
