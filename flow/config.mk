FLOW_DIR := $(abspath $(dir $(lastword $(MAKEFILE_LIST))))

export DESIGN_NAME = dac_decoder
export DESIGN_NICKNAME = dac_decoder
export PLATFORM = sky130hd

export VERILOG_FILES = $(FLOW_DIR)/../rtl/dac_decoder.sv
export SYNTH_HDL_FRONTEND = slang
export SDC_FILE = $(FLOW_DIR)/constraint.sdc
export ABC_CLOCK_PERIOD_IN_PS = 5000

# slow and fast liberty for every timing step. The kit has no ff view at 125 C, and the one at
# 100 C is the faster, so hold is judged the harder way. ss 1.60 V lies below the 1.7 V minimum.
LIB_DIR = $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib
export CORNERS = slow fast
export SLOW_LIB_FILES = $(LIB_DIR)/sky130_fd_sc_hd__ss_n40C_1v60.lib
export FAST_LIB_FILES = $(LIB_DIR)/sky130_fd_sc_hd__ff_100C_1v95.lib

# floorplan
export CORE_UTILIZATION = 40
export CORE_MARGIN = 2
export PLACE_DENSITY = 0.6

# the port buffers default to the smallest buffer, a delay cell here, which cost 0.3 ns on the outputs
export BUFFER_PORTS_ARGS = -buffer_cell sky130_fd_sc_hd__buf_2

# repair after the tree is built, with the sdc read again (post_cts.tcl)
export HOLD_SLACK_MARGIN = 0.05
export SETUP_SLACK_MARGIN = 0.05
export SKIP_CTS_REPAIR_TIMING = 1
export POST_CTS_TCL = $(FLOW_DIR)/post_cts.tcl
export DECODER_SDC = $(SDC_FILE)
