# haygm_counter constraints

source /opt/signoff/sdc.tcl

# 100 MHz test clock
create_clock -name clk -period 10 [get_ports clk]
set_clock_uncertainty -setup 0.2 [get_clocks clk]
set_clock_uncertainty -hold 0.05 [get_clocks clk]

# local variation
set_timing_derate -early 0.95
set_timing_derate -late 1.05

# drivers, and 10 fF for the reading register's pin and route
set_driving_cell -lib_cell sg13g2_buf_4 -pin X [all_inputs]
set_load 0.01 [all_outputs]

# tm and cmp change with no relation to clk and each enters its own two-flop synchroniser, so
# hold has no meaning there. A bound keeps the route to the first stage short and its edge sharp,
# which a false path would not. The bound counts from the clock edge, latency ignored.
set asynchronous [get_ports {tm cmp}]
set_input_delay 0 -clock clk $asynchronous
set_max_delay 2.0 -ignore_clock_latency -from $asynchronous
set_false_path -hold -from $asynchronous

# The tester-side register that reads count and done is taken to be clocked at the mean arrival
# at this block's registers, so the budget counts from there (plain -clock clk before the tree).
# 2 ns covers its setup time and the route to it. -min 0 gives it no hold time and no wire delay.
set outside [at_mean_arrival clk]
set_output_delay {*}$outside -max 2.0 [all_outputs]
set_output_delay {*}$outside -min 0.0 [all_outputs]
