# ----------------------------------------------------------------------------
# config.mk    stock OpenROAD flow settings for sar_ctrl
# ----------------------------------------------------------------------------
FLOW_DIR := $(patsubst %/,%,$(dir $(abspath $(lastword $(MAKEFILE_LIST)))))
ROOT_DIR := $(abspath $(FLOW_DIR)/..)
LIB_DIR  := $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib

# ----------------------------------------------------------------------------
# Design
# ----------------------------------------------------------------------------
export DESIGN_NAME        = sar_ctrl
export PLATFORM           = sky130hd
export VERILOG_FILES      = $(ROOT_DIR)/rtl/sar_ctrl.sv
export SDC_FILE           = $(FLOW_DIR)/sar_ctrl.sdc
export SYNTH_HDL_FRONTEND = slang
export SYNTH_SLANG_ARGS   =

# ----------------------------------------------------------------------------
# Timing corners
# ----------------------------------------------------------------------------
export CORNERS        = slow fast
export SLOW_LIB_FILES = $(LIB_DIR)/sky130_fd_sc_hd__ss_n40C_1v60.lib
export FAST_LIB_FILES = $(LIB_DIR)/sky130_fd_sc_hd__ff_100C_1v95.lib

export HOLD_SLACK_MARGIN  = 0.05
export SETUP_SLACK_MARGIN = 0.0

# ----------------------------------------------------------------------------
# Floorplan and placement
# ----------------------------------------------------------------------------
export CORE_UTILIZATION = 30
export PLACE_DENSITY    = 0.55

# Only the inputs get port buffers. The DAC and comparator lines leave the
# flip-flops directly, so their delay is the register's own and not a buf_4's.
export BUFFER_PORTS_ARGS = -inputs

# ----------------------------------------------------------------------------
# Clock tree and repair
# ----------------------------------------------------------------------------
# The stock step repairs after the tree with ideal clocks. The hook re-reads
# the constraints with propagated clocks and repairs against the real tree.
export SKIP_CTS_REPAIR_TIMING = 1
export POST_CTS_TCL           = $(FLOW_DIR)/post_cts.tcl
export SAR_SDC_FILE           = $(SDC_FILE)

export POST_FINAL_REPORT_TCL  = $(FLOW_DIR)/corner_report.tcl
