# Controller flow settings

export DESIGN_NAME = cam_ctrl
export PLATFORM = ihp-sg13g2

export CAM_FLOW_DIR := $(realpath $(dir $(lastword $(MAKEFILE_LIST))))
export CAM_ROOT := $(realpath $(CAM_FLOW_DIR)/..)

# Sources and constraints
export VERILOG_FILES = $(CAM_ROOT)/rtl/cam_ctrl.sv
export SDC_FILE = $(CAM_FLOW_DIR)/constraint.sdc
export CAM_CTRL_SDC = $(SDC_FILE)

# The stock reader stops at the function returning a packed struct, so slang reads the RTL.
# CAM_KIT_CELLS puts the kit's clock-gate, latch and gate cells in place of the models.
export SYNTH_HDL_FRONTEND = slang
export VERILOG_DEFINES = -D CAM_KIT_CELLS

# Opposite-edge paths get the short phase of the 5 ns period at 45 or 55 % duty, so ABC aims at that.
export ABC_CLOCK_PERIOD_IN_PS = 2250

# Corners for repair
export CORNERS = slow fast
export SLOW_LIB_FILES = $(PLATFORM_DIR)/lib/sg13g2_stdcell_slow_1p08V_125C.lib
export FAST_LIB_FILES = $(PLATFORM_DIR)/lib/sg13g2_stdcell_fast_1p32V_m40C.lib
export SETUP_SLACK_MARGIN = 0.1
export HOLD_SLACK_MARGIN = 0.05

# Floorplan and placement
export CORE_UTILIZATION = 40
export PLACE_DENSITY = 0.60
export MAKE_TRACKS = $(CAM_FLOW_DIR)/make_tracks.tcl

# Clock tree
# Liberty's fanout limit of 8 binds the tree too, so leaves take 8 sinks at most. The tree builder
# stops at the inverter in front of each falling-edge clock gate, so every gated clock is named.
export CTS_CLUSTER_SIZE = 8
export CTS_BUF_DISTANCE = 100
CAM_CLOCK_NETS = clk clock_rise clock_fall clock_capture clock_write clock_line clock_word \
    slot_0.gate.gated slot_1.gate.gated slot_2.gate.gated slot_3.gate.gated
export CTS_ARGS = -sink_clustering_enable -repair_clock_nets -distance_between_buffers $(CTS_BUF_DISTANCE) \
    -sink_clustering_size $(CTS_CLUSTER_SIZE) -clk_nets {$(CAM_CLOCK_NETS)}

# Repair against the built tree in the hook, where the port delays are measured from it
export SKIP_CTS_REPAIR_TIMING = 1
export POST_CTS_TCL = $(CAM_FLOW_DIR)/post_cts.tcl

# Routing
export FASTROUTE_TCL = $(CAM_FLOW_DIR)/fastroute.tcl

# Fill without decaps
export FILL_CELLS = sg13g2_fill_8 sg13g2_fill_4 sg13g2_fill_2 sg13g2_fill_1
