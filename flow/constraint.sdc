# Select logic constraints

source /opt/signoff/sdc.tcl

# Clock
set clk_period 100
create_clock -name clk -period $clk_period [get_ports clk]
set_clock_uncertainty -setup 0.2 [get_clocks clk]
set_clock_uncertainty -hold 0.05 [get_clocks clk]

# Port drive and load
set inputs [all_inputs -no_clocks]
set_driving_cell -lib_cell sky130_fd_sc_hd__buf_2 -pin X $inputs
set_driving_cell -lib_cell sky130_fd_sc_hd__buf_2 -pin X [get_ports clk]
set_load 0.01 [all_outputs]

# Port budgets from the mean clock arrival
set outside [at_mean_arrival clk]
set_input_delay {*}$outside -max 30 $inputs
set_input_delay {*}$outside -min 1 $inputs
set_output_delay {*}$outside -max 30 [all_outputs]
set_output_delay {*}$outside -min 0 [all_outputs]
