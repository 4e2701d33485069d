# Routed timing and power at one corner

set results $::env(CAM_RESULTS)
set corner $::env(CAM_CORNER)
puts "sta: $corner corner on [file join $results 6_final.odb]"

# Load one library, the routed design and the constraints
read_liberty $::env(CAM_LIBERTY)
read_db [file join $results 6_final.odb]
set ::clock_tree_built 1
source $::env(CAM_SDC)

# Read the parasitics after the SDC because a later set_load is timed wrongly until they are read again
read_spef [file join $results 6_final.spef]

# Report the worst paths of each kind
if {[info exists ::env(CAM_TIMING)]} {
  report_checks -path_delay max -group_path_count 2 -fields {slew cap} -digits 3
  report_checks -path_delay min -group_path_count 2 -fields {slew cap} -digits 3
  report_check_types -max_slew -max_capacitance -max_fanout -violators
  puts "setup_slack_ns = [format %.4f [sta::time_sta_ui [sta::worst_slack_cmd max]]]"
  puts "hold_slack_ns = [format %.4f [sta::time_sta_ui [sta::worst_slack_cmd min]]]"
  # The port budgets are referred to the registers' mean clock arrival, so at the macro's pins they
  # lag clk by this tree latency plus the power controller's clock gate, which drives the clk port.
  puts "clock_tree_ns = [format %.4f [mean_clock_arrival [get_name [lindex [all_clocks] 0]]]]"
}

# Count the flip-flops, leaving out latches and clock gates
if {[info exists ::env(CAM_COUNT)]} {
  set flip_flops 0
  foreach inst [get_cells *] {
    if {[regexp {^sg13g2_s?df} [get_property $inst ref_name]]} {
      incr flip_flops
    }
  }
  puts "flip_flops = $flip_flops"
}

# Power from a gate-level simulation of the routed netlist
if {[info exists ::env(CAM_VCD)]} {
  read_vcd -scope $::env(CAM_SCOPE) $::env(CAM_VCD)
  report_power -digits 6
  lassign [sta::design_power [sta::cmd_scene]] internal switching leakage total
  puts "dynamic_w = [format %.6e [expr {$internal + $switching}]]"
  puts "leakage_w = [format %.6e $leakage]"
}

# Count antenna violations of the final design
if {[info exists ::env(CAM_ANTENNA)]} {
  puts "antenna_nets = [check_antennas]"
}
