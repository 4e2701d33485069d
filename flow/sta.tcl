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
report_checks -path_delay max -group_path_count 2 -fields {slew cap} -digits 3
report_checks -path_delay min -group_path_count 2 -fields {slew cap} -digits 3
report_check_types -max_slew -max_capacitance -max_fanout -violators
puts "setup_slack_ns = [format %.4f [sta::time_sta_ui [sta::worst_slack_cmd max]]]"
puts "hold_slack_ns = [format %.4f [sta::time_sta_ui [sta::worst_slack_cmd min]]]"

# Power from the RTL activity
# Register outputs and inputs take the simulated toggle rates, and the timer propagates them
# through the gates, because the RTL names only match the registers and ports.
if {[info exists ::env(CAM_ACTIVITY)]} {
  set registers {}
  foreach cell [all_registers -cells] {
    dict set registers [regsub {\$_.*$} [get_full_name $cell] ""] $cell
  }
  set inputs {}
  foreach port [all_inputs] {
    lappend inputs [get_full_name $port]
  }
  set annotated 0
  set file [open $::env(CAM_ACTIVITY)]
  foreach {label activity duty} [read $file] {
    if {[dict exists $registers $label]} {
      set pins [get_pins -of_objects [dict get $registers $label] -filter "direction == output"]
      set_power_activity -pins $pins -activity $activity -duty $duty
      incr annotated
    } elseif {$label in $inputs && $label ne "clk"} {
      set_power_activity -input_ports [get_ports $label] -activity $activity -duty $duty
      incr annotated
    }
  }
  close $file
  puts "sta: $annotated registers and inputs annotated of [dict size $registers] registers"
  report_power -digits 6
  lassign [sta::design_power [sta::cmd_scene]] internal switching leakage total
  puts "dynamic_w = [format %.6e [expr {$internal + $switching}]]"
  puts "leakage_w = [format %.6e $leakage]"
}

# Count antenna violations of the final design
if {[info exists ::env(CAM_ANTENNA)]} {
  puts "antenna_nets = [check_antennas]"
}
