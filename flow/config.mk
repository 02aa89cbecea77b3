export DESIGN_NAME = control
export DESIGN_NICKNAME = control
export PLATFORM = sky130hd

export PROJECT_ROOT ?= $(abspath $(dir $(DESIGN_CONFIG))/..)
export FLOW_DIR = $(PROJECT_ROOT)/flow

export VERILOG_FILES = $(PROJECT_ROOT)/logic/control.sv
export SYNTH_HDL_FRONTEND = slang
export SDC_FILE = $(FLOW_DIR)/constraint.sdc

# the flow unsets SDC_FILE before the hook after the clock tree
export CONTROL_SDC = $(SDC_FILE)

# slowest and fastest Liberty in the kit (1.28 V at -40 C, 1.95 V at -40 C)
LIBERTY_DIR = $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib
export CORNERS = slow fast
export SLOW_LIB_FILES = $(LIBERTY_DIR)/sky130_fd_sc_hd__ss_n40C_1v28.lib
export FAST_LIB_FILES = $(LIBERTY_DIR)/sky130_fd_sc_hd__ff_n40C_1v95.lib

# floorplan
export CORE_UTILIZATION = 30
export CORE_ASPECT_RATIO = 1
export CORE_MARGIN = 4
export PLACE_DENSITY = 0.50

# clock tree
# With the whole buffer list the tree builder chose clkbuf_16 throughout and
# drew more than the registers. The two smallest buffers drive the 41
# registers and three clock gates at 20 MHz within the slew and load limits.
export CTS_BUF_LIST = sky130_fd_sc_hd__clkbuf_1 sky130_fd_sc_hd__clkbuf_2

# Latency balancing is off. It put ten delay buffers ahead of the strobe gate, whose branch
# ends at a port, which cost comp's half-period path 5.5 ns at the slow corner and the clock
# 14 uW. CTS_ARGS replaces the flow's own arguments, so those are repeated.
export CTS_ARGS = -sink_clustering_enable -repair_clock_nets -buf_list {$(CTS_BUF_LIST)} -no_insertion_delay

# timing repair
export HOLD_SLACK_MARGIN = 0.1
export SETUP_SLACK_MARGIN = 0.1
export TNS_END_PERCENT = 100
export SKIP_CTS_REPAIR_TIMING = 1
export POST_CTS_TCL = $(FLOW_DIR)/post_cts.tcl

# conb_1 padding before every legalisation
export PRE_REPAIR_TIMING_POST_PLACE_TCL = $(FLOW_DIR)/padding.tcl
export PRE_DETAIL_PLACE_TCL = $(FLOW_DIR)/padding.tcl
export PRE_CTS_TCL = $(FLOW_DIR)/padding.tcl
export PRE_GLOBAL_ROUTE_TCL = $(FLOW_DIR)/padding.tcl

export NUM_CORES = 3
export OR_SEED = 1
