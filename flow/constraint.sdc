# Controller constraints

source /opt/signoff/sdc.tcl

# Clock
# Registers on both edges make every opposite-edge path a half-period (2.5 ns) path, which the
# timer applies by default.
set clk_period 5.0
create_clock -name clk -period $clk_period [get_ports clk]

# Port drive and load
set_driving_cell -lib_cell sg13g2_buf_4 -pin X [all_inputs]
set_load 0.010 [all_outputs]

# Derate
set_timing_derate -early 0.95
set_timing_derate -late 1.05

# Input budgets
# The pins (init included) are launched by logic on either clock edge and settle 0.5 ns after
# it, so each input gets a delay from both edges. The minimum of 0 assumes no hold time from the
# source. init is released at a clock edge by the wake counter, so its recovery and removal are
# timed like any other input.
set inputs [get_ports {init sleep sreq key[*] we waddr[*] wdata[*]}]
set outside [at_mean_arrival clk]
set_input_delay {*}$outside -max 0.5 $inputs
set_input_delay {*}$outside -min 0.0 $inputs
set_input_delay {*}$outside -clock_fall -add_delay -max 0.5 $inputs
set_input_delay {*}$outside -clock_fall -add_delay -min 0.0 $inputs

# Output budgets
# Outputs must be valid 0.5 ns before the next edge of either kind. The drivers behind them
# need no hold time, so the minimum is 0.
set outputs [all_outputs]
set_output_delay {*}$outside -max 0.5 $outputs
set_output_delay {*}$outside -min 0.0 $outputs
set_output_delay {*}$outside -clock_fall -add_delay -max 0.5 $outputs
set_output_delay {*}$outside -clock_fall -add_delay -min 0.0 $outputs
