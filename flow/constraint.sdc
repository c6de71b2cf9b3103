current_design pumrange_control

# CLOCK
set period 125.0
create_clock -name clk -period $period [get_ports clk]

# FANOUT
# The kit's Liberty sets no fanout limit, so the resizer and the fanout check take this one
set_max_fanout 16 [current_design]

# PORTS
set_driving_cell -lib_cell sky130_fd_sc_hd__buf_2 -pin X [all_inputs]
set_load 0.02 [all_outputs]

set_input_delay -clock clk -max [expr {0.2 * $period}] [get_ports {mode[*]}]
set_input_delay -clock clk -min 0.0 [get_ports {mode[*]}]

# Both comparators evaluate on the falling edge and are read on the next rising edge. Their
# decisions are allowed 40 ns after that falling edge.
set_input_delay -clock clk -clock_fall -max 40.0 [get_ports {rdec cdec}]
set_input_delay -clock clk -clock_fall -min 0.5 [get_ports {rdec cdec}]

set_output_delay -clock clk -max [expr {0.2 * $period}] [all_outputs]
set_output_delay -clock clk -min 0.0 [all_outputs]

# The release of rst_n is synchronised inside, so the port itself is not timed
set_input_delay -clock clk 0.0 [get_ports rst_n]
set_false_path -from [get_ports rst_n]

# DERATE
set_timing_derate -early 0.95
set_timing_derate -late 1.05
