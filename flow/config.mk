PROJECT_DIR := $(abspath $(dir $(lastword $(MAKEFILE_LIST)))/..)
LIBERTY_DIR := $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib

# DESIGN
# Called by hand from the project's root, the flow works in build/flow/orfs (flow.sh names its own).
export WORK_HOME ?= $(PROJECT_DIR)/build/flow/orfs
export DESIGN_NAME = invslope_ctrl
export PLATFORM = sky130hd
export VERILOG_FILES = $(PROJECT_DIR)/rtl/invslope_ctrl.sv
export SDC_FILE = $(PROJECT_DIR)/flow/invslope_ctrl.sdc

# SYNTHESIS
export SYNTH_ARGS = -noabc

# CORNERS
# The flow repairs timing at both corners, not only at the platform's typical library.
export CORNERS = slow fast
export SLOW_LIB_FILES = $(LIBERTY_DIR)/sky130_fd_sc_hd__ss_100C_1v60.lib
export FAST_LIB_FILES = $(LIBERTY_DIR)/sky130_fd_sc_hd__ff_n40C_1v95.lib
# Hold, reset removal included, is repaired to a 0.2 ns margin. With 0.1 ns the routed reset net
# kept only 0.09 ns at the fast corner.
export HOLD_SLACK_MARGIN = 0.2

# CLOCK TREE
# The tree is built from clkbuf_4 because skew costs nothing at 1 MHz. With the stock clkbuf_16 the
# five-buffer tree took 1.87 uW of the logic's 3.93 uW at typical, and with clkbuf_4 it takes
# 1.13 uW while the register clock pins still see 0.13 ns slews.
export CTS_BUF_LIST = sky130_fd_sc_hd__clkbuf_4
# The result registers' own clock gate hangs off the main gate's clock. CTS then balanced the two
# trees with two bufinv_16 dummy loads and two delay buffers, 0.63 uW of a 3.57 uW total; at 1 MHz
# the skew costs nothing, so both are left out and hold is repaired on the data paths instead.
export CTS_ARGS = -sink_clustering_enable -repair_clock_nets -buf_list $(CTS_BUF_LIST) \
  -dont_use_dummy_load -no_insertion_delay

# FLOORPLAN
# About 4,480 um2 of cells in a 6,280 um2 core (71%), the AZ registers included.
export DIE_AREA = 0 0 100 100
export CORE_AREA = 10 10 90 90
export PLACE_DENSITY = 0.5

# ROUTING
export OR_SEED = 7
