current_design column_control

# clock
create_clock -name clk -period 1000 [get_ports {in_vec[2]}]
set period [get_property [get_clocks clk] period]
set_clock_uncertainty -setup 0.2 [get_clocks clk]
set_clock_uncertainty -hold 0.05 [get_clocks clk]

# drive and load
set_driving_cell -lib_cell sg13g2_buf_4 -pin X [all_inputs]
set_load 0.01 [all_outputs]

# flag
# the slicer has settled 0.9 of a period after the edge (flag_read). It moves
# only after an output edge of this logic, so a minimum of 0 is pessimistic.
set_input_delay -clock clk -max [expr {0.9 * $period}] [get_ports {in_vec[0]}]
set_input_delay -clock clk -min 0 [get_ports {in_vec[0]}]

# reset
# rst_n is released with no relation to clk. The bound keeps the release
# quick enough to reach every register on the same edge.
set_input_delay -clock clk 0 [get_ports {in_vec[1]}]
set_max_delay [expr {0.1 * $period}] -ignore_clock_latency -from [get_ports {in_vec[1]}]
set_false_path -hold -from [get_ports {in_vec[1]}]

# outputs
# every output, sh_n included, leaves a rising-edge register, so this
# budget leaves each of them 0.6 of the period
set_output_delay -clock clk -max [expr {0.4 * $period}] [all_outputs]
set_output_delay -clock clk -min 0 [all_outputs]

# derates
set_timing_derate -early 0.95
set_timing_derate -late 1.05
