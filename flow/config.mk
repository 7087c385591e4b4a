FLOW_DIR := $(abspath $(dir $(lastword $(MAKEFILE_LIST))))

export DESIGN_NAME = ht_ctrl
export PLATFORM    = sky130hd

export VERILOG_FILES = $(abspath $(FLOW_DIR)/../rtl/ht_ctrl.sv)
export SDC_FILE      = $(FLOW_DIR)/constraint.sdc
export SYNTH_HDL_FRONTEND = slang

# FLOORPLAN
export CORE_UTILIZATION = 35
export PLACE_DENSITY    = 0.60

# TIMING CORNERS
# Placement, clock tree and routing repair time the two sign-off libraries in place of the
# platform's typical one, which synthesis still uses.
LIBERTY_DIR := $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib
export CORNERS        = slow fast
export SLOW_LIB_FILES = $(LIBERTY_DIR)/sky130_fd_sc_hd__ss_n40C_1v60.lib
export FAST_LIB_FILES = $(LIBERTY_DIR)/sky130_fd_sc_hd__ff_n40C_1v95.lib

# TIMING REPAIR
# The margins leave room for the 5 % derate that sign-off adds.
export SETUP_SLACK_MARGIN = 0.3
export HOLD_SLACK_MARGIN  = 0.25
export TNS_END_PERCENT    = 100

# Only the outputs get port buffers, and plain ones. The default is a clkdlybuf4s50 delay cell
# of about 1 ns at the slow corner, which the footprint match keeps repair from swapping, and
# an input buffer would take an eighth of the 2 ns left from the user's inputs to the core.
export BUFFER_PORTS_ARGS = -outputs -buffer_cell sky130_fd_sc_hd__buf_2

# CLOCK TREE
# Twenty registers need no clkbuf_16. The default tree drew about half the logic's power at tt, so
# it is built from small clock buffers.
export CTS_BUF_LIST = sky130_fd_sc_hd__clkbuf_2 sky130_fd_sc_hd__clkbuf_4

export NUM_CORES = 2
