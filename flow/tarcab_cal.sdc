# CLOCK
create_clock -name clk -period 250 [get_ports clk]
set_clock_uncertainty -setup 0.2 [get_clocks clk]
set_clock_uncertainty -hold 0.05 [get_clocks clk]

# DRIVERS AND LOADS
# the level shifters and the ADC's sampling logic load each output with a few gates
set_driving_cell -lib_cell sg13g2_buf_4 -pin X [all_inputs]
set_load 0.010 [all_outputs]

# DERATES
set_timing_derate -early 0.95
set_timing_derate -late 1.05

# PORT BUDGETS
source /opt/signoff/sdc.tcl
set outside [at_mean_arrival clk]
set_output_delay {*}$outside -max 50 [all_outputs]
set_output_delay {*}$outside -min 0 [all_outputs]

# ASYNCHRONOUS INPUTS
# rst_n, en, ready, cmp and load keep no clock of their own and each bit enters
# a two-stage synchroniser, so only the wire to the first stage is bounded and
# its hold and removal checks are dropped.
set asynchronous [get_ports {rst_n en ready cmp load*}]
set_max_delay 20 -ignore_clock_latency -from $asynchronous
set_false_path -hold -from $asynchronous
