FLOW_DIR := $(abspath $(dir $(DESIGN_CONFIG)))
PROJECT_DIR := $(abspath $(FLOW_DIR)/..)

export DESIGN_NAME = elb_controller
export PLATFORM = ihp-sg13g2

export VERILOG_FILES = $(PROJECT_DIR)/rtl/elb_table_pkg.sv $(PROJECT_DIR)/rtl/elb_controller.sv
export SDC_FILE = $(FLOW_DIR)/constraint.sdc

# SYNTHESIS
export SYNTH_HDL_FRONTEND = slang
# The reference table is a ROM of 256 steps by 17 bits, read at two codes. It maps into gates, not a macro.
export SYNTH_MEMORY_MAX_BITS = 8704
# Area mapping leaves about 400 cells fewer than the speed script and routes in two thirds of the time.
export ABC_AREA = 1

# CORNERS
export CORNERS = slow fast
export SLOW_LIB_FILES = $(PLATFORM_DIR)/lib/sg13g2_stdcell_slow_1p08V_125C.lib
export FAST_LIB_FILES = $(PLATFORM_DIR)/lib/sg13g2_stdcell_fast_1p32V_m40C.lib
export HOLD_SLACK_MARGIN = 0.1

# FLOORPLAN
export CORE_UTILIZATION = 30
export PLACE_DENSITY = 0.55

# The platform's tracks miss the 0.48 by 0.42 um cell grid, which slows the router down.
export MAKE_TRACKS = $(FLOW_DIR)/make_tracks.tcl
export FASTROUTE_TCL = $(FLOW_DIR)/fastroute.tcl

# CLOCK TREE
# Liberty limits fanout to 8 on the clock too. At 100 um between buffers the root drove 16 branches.
export CTS_CLUSTER_SIZE = 8
export CTS_BUF_DISTANCE = 50

# The fill goes in after routing, where the kit's decap cells are not clean, so it takes filler cells only.
export FILL_CELLS = sg13g2_fill_1 sg13g2_fill_2
