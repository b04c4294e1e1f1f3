# Newdip logic flow configuration

FLOW_DIR := $(abspath $(dir $(lastword $(MAKEFILE_LIST))))
PROJECT_DIR := $(abspath $(FLOW_DIR)/..)

export DESIGN_NAME = newdip_sar
export DESIGN_NICKNAME = newdip_sar
export PLATFORM = ihp-sg13g2

# Read the SystemVerilog through read_slang
# read_slang finds the kit's clock gate among the Liberty cells that the flow reads first,
# so sg13g2_lgcp_1 needs no stub.
export SYNTH_HDL_FRONTEND = slang
export VERILOG_FILES = $(PROJECT_DIR)/rtl/newdip_sar.sv \
                       $(PROJECT_DIR)/rtl/newdip_dpcsn.sv \
                       $(PROJECT_DIR)/rtl/newdip_lfsr.sv \
                       $(PROJECT_DIR)/rtl/newdip_dac_select.sv \
                       $(PROJECT_DIR)/rtl/newdip_clock_gate.sv
export SDC_FILE = $(FLOW_DIR)/newdip_sar.sdc

# Pass the SDC under a name of our own
# The flow unsets SDC_FILE before clock tree synthesis, where post_cts.tcl sources it again.
export NEWDIP_SDC = $(FLOW_DIR)/newdip_sar.sdc

# Repair at both Liberty corners
export CORNERS = slow fast
export HOLD_SLACK_MARGIN = 0.05

# Repair setup without the buffer moves
# They hung a chain of 16 buffers on the DPCSN's branch to code_new, which then missed
# setup at slow by 0.5 ns, for 7 ps at the DAC pins.
export SETUP_MOVE_SEQUENCE = unbuffer,sizeup,swap,clone

# Keep the floorplan small
export CORE_UTILIZATION = 50
export PLACE_DENSITY = 0.70

# Time the ports against the built tree
export SKIP_CTS_REPAIR_TIMING = 1
export POST_CTS_TCL = $(FLOW_DIR)/post_cts.tcl

# Stop report_checks from running on through the clock gate's pd input
export SKIP_REPORT_METRICS = 1

# Keep the clock tree within the Liberty fanout of 8
export CTS_CLUSTER_SIZE = 8
export CTS_BUF_DISTANCE = 100

# Put the routing tracks on the cells' grid
export MAKE_TRACKS = $(FLOW_DIR)/make_tracks.tcl
export FASTROUTE_TCL = $(FLOW_DIR)/fastroute.tcl

# Fill without decap cells, before detailed routing
export FILL_CELLS = sg13g2_fill_1 sg13g2_fill_2
export PRE_DETAIL_ROUTE_TCL = $(FLOW_DIR)/fill.tcl

# Hold the flow to two threads
export NUM_CORES = 2
