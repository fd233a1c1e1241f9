current_design vga_cal

# CLOCK
create_clock -name clk -period 100 [get_ports clk]
set_clock_uncertainty -setup 0.2 [get_clocks clk]
set_clock_uncertainty -hold 0.05 [get_clocks clk]
set_timing_derate -early 0.95
set_timing_derate -late 1.05

# DRIVERS AND LOADS
set inputs  [get_ports {rst_n en track gain[*] cmp}]
set outputs [all_outputs]
set_driving_cell -lib_cell sky130_fd_sc_hd__buf_2 -pin X [all_inputs]
set_load 0.01 $outputs

# PORT BUDGETS
# The budgets count from the clock port until the tree is built, and from the
# register nearest the mean clock arrival after it.
source /opt/signoff/sdc.tcl
set outside [at_mean_arrival clk]

# cmp settles within the comparator's decision time after cmp_clk rises and is
# read a clock later, so it takes the same budget as the other inputs.
set_input_delay {*}$outside -max 20 $inputs
set_input_delay {*}$outside -min 0 $inputs
set_output_delay {*}$outside -max 20 $outputs
set_output_delay {*}$outside -min 0 $outputs
