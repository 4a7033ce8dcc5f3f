# rowramp_trim through the stock ORFS flow on ihp-sg13g2 (flow/run.py runs it; work under build/flow/).
#   make -f $FLOW_HOME/Makefile DESIGN_CONFIG=flow/config.mk WORK_HOME=build/flow
FLOW_DIR := $(abspath $(dir $(DESIGN_CONFIG)))

export DESIGN_NAME  = rowramp_trim
export PLATFORM     = ihp-sg13g2
export VERILOG_FILES = $(abspath $(FLOW_DIR)/../rtl/rowramp_trim.sv)
export SDC_FILE      = $(FLOW_DIR)/constraint.sdc
# the RTL is SystemVerilog: slang elaborates the whole language, where Yosys's read_verilog -sv takes a subset
export SYNTH_HDL_FRONTEND = slang

# CI runs other benches beside this one
export NUM_CORES = 2

# The stock flow repairs one corner unless told of both: setup is worst at slow (1.08 V, 125 C) and hold at fast
# (1.32 V, -40 C), the kit's slow and fast stdcell views for the 1.2 V supply (typical synthesises).
export CORNERS = slow fast
export SLOW_LIB_FILES = $(PLATFORM_DIR)/lib/sg13g2_stdcell_slow_1p08V_125C.lib
export FAST_LIB_FILES = $(PLATFORM_DIR)/lib/sg13g2_stdcell_fast_1p32V_m40C.lib
# repair hold past zero, so the final extraction's small shifts do not leave a hold miss at fast
export HOLD_SLACK_MARGIN = 0.1

# Floorplan: about 820 cells, 13,000 um2 once placed, so a 180 um core (about 40% used); the platform's power ring
# (TopMetal1/2) wants a core of 100 um or more, 20 um inside the die.
export DIE_AREA  = 0 0 220 220
export CORE_AREA = 20 20 200 200

# Tracks on the cells' grid and a wider global-routing reserve (see the two files)
export MAKE_TRACKS   = $(FLOW_DIR)/make_tracks.tcl
export FASTROUTE_TCL = $(FLOW_DIR)/fastroute.tcl

# Liberty's fanout limit of 8 binds the clock tree too: leaves of 8 sinks at most, and buffers along the root
export CTS_CLUSTER_SIZE  = 8
export CTS_BUF_DISTANCE  = 50

# Fill cells only: the decap cells break rule M1.b in the kit's DRC
export FILL_CELLS = sg13g2_fill_1 sg13g2_fill_2
export PRE_DETAIL_ROUTE_TCL = $(FLOW_DIR)/fill.tcl
