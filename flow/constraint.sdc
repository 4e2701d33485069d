# Controller constraints

source /opt/signoff/sdc.tcl

# Clock at both duty extremes
# Registers on both edges make every opposite-edge path a half-period path. The pins allow 45 to
# 55 % duty, so the rising-to-falling paths get 2.25 ns at 45 % and the falling-to-rising paths
# 2.25 ns at 55 %. Both waveforms sit on the one port and never run together, so they are
# physically exclusive. CAM_DUTY (45 or 55) keeps one of them, to report each extreme alone.
# The tree builder refuses two clocks on one port (CTS-0114), so the 55 % waveform joins once the
# tree is built.
set clk_period 5.0
set duties {45 55}
if {![info exists ::clock_tree_built] || !$::clock_tree_built} {
  set duties 45
}
if {[info exists ::env(CAM_DUTY)] && $::env(CAM_DUTY) ne ""} {
  set duties $::env(CAM_DUTY)
}
set clocks {}
foreach duty $duties {
  set name clk_$duty
  set waveform [list 0 [expr {$clk_period * $duty / 100.0}]]
  if {[llength $clocks] == 0} {
    create_clock -name $name -period $clk_period -waveform $waveform [get_ports clk]
  } else {
    create_clock -name $name -period $clk_period -waveform $waveform -add [get_ports clk]
  }
  lappend clocks $name
}
if {[llength $clocks] > 1} {
  # one waveform at a time on the one pin
  set groups {}
  foreach clock $clocks { lappend groups -group $clock }
  set_clock_groups -physically_exclusive {*}$groups
}

# Port drive and load
set_driving_cell -lib_cell sg13g2_buf_4 -pin X [all_inputs]
set_load 0.010 [all_outputs]

# Derate
set_timing_derate -early 0.95
set_timing_derate -late 1.05

# Port budgets against each waveform
# The pins (init included) are launched by logic on either clock edge and settle 0.5 ns after
# it, so each input gets a delay from both edges. The minimum of 0 assumes no hold time from the
# source. init is released at a clock edge by the wake counter, so its recovery and removal are
# timed like any other input. Outputs must be valid 0.5 ns before the next edge of either kind.
# Both are referred to the registers' mean clock arrival, which lags the macro's clk pin by the
# power controller's clock gate and this tree; the datasheet's timing table gives the pins' window.
set inputs [get_ports {init sleep sreq key[*] we waddr[*] wdata[*]}]
set outputs [all_outputs]
foreach clock $clocks {
  set outside [at_mean_arrival $clock]
  set_input_delay {*}$outside -add_delay -max 0.5 $inputs
  set_input_delay {*}$outside -add_delay -min 0.0 $inputs
  set_input_delay {*}$outside -clock_fall -add_delay -max 0.5 $inputs
  set_input_delay {*}$outside -clock_fall -add_delay -min 0.0 $inputs
  set_output_delay {*}$outside -add_delay -max 0.5 $outputs
  set_output_delay {*}$outside -add_delay -min 0.0 $outputs
  set_output_delay {*}$outside -clock_fall -add_delay -max 0.5 $outputs
  set_output_delay {*}$outside -clock_fall -add_delay -min 0.0 $outputs
}

# init and the held word line
# init's release cannot reach the word-line latch, because the open bit it gates is held clear
# by init itself until the next falling edge. Its assertion is asynchronous: the datasheet's
# reset rule says which writes a reset drops, and the latch holds an open line through it.
set_false_path -from [get_ports init] -to [get_pins word_line_latch.latch/D]
