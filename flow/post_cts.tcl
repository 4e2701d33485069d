# Timing repair after the clock tree

# Read the constraints again so the port delays count from the built tree
set ::clock_tree_built 1
source $::env(CAM_CTRL_SDC)
estimate_parasitics -placement

# Repair setup alone first, then setup and hold at both corners
# The combined pass stops early on this block's half-period paths, so a setup pass with a
# higher pass limit runs ahead of it.
repair_timing_helper -setup -max_passes 200
repair_timing_helper

# Legalize
detailed_placement
check_placement -verbose
