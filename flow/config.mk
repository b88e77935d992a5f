# ============================================================================
# config.mk  ORFS design configuration of column_logic
# ============================================================================

FLOW_DIR    := $(patsubst %/,%,$(dir $(abspath $(lastword $(MAKEFILE_LIST)))))
PROJECT_DIR := $(patsubst %/,%,$(dir $(FLOW_DIR)))
KIT_LIB_DIR := $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib

export DESIGN_NAME     = column_logic
export DESIGN_NICKNAME = column_logic
export PLATFORM        = sky130hd

# ----------------------------------------------------------------------------
# Sources and constraints
# ----------------------------------------------------------------------------

export VERILOG_FILES = $(PROJECT_DIR)/rtl/column_ctrl.sv \
                       $(PROJECT_DIR)/rtl/decimator.sv \
                       $(PROJECT_DIR)/rtl/column_logic.sv
export SDC_FILE      = $(FLOW_DIR)/constraint.sdc

# ----------------------------------------------------------------------------
# Synthesis
# ----------------------------------------------------------------------------

export SYNTH_HDL_FRONTEND = slang

# The flow reads the SDC period as picoseconds, and the SDC is in ns.
export ABC_CLOCK_PERIOD_IN_PS = 50000
export ABC_AREA               = 1

# ----------------------------------------------------------------------------
# Corners
# ----------------------------------------------------------------------------

export CORNERS        = slow fast
export SLOW_LIB_FILES = $(KIT_LIB_DIR)/sky130_fd_sc_hd__ss_100C_1v60.lib
export FAST_LIB_FILES = $(KIT_LIB_DIR)/sky130_fd_sc_hd__ff_n40C_1v95.lib

# ----------------------------------------------------------------------------
# Floorplan and repair
# ----------------------------------------------------------------------------

export CORE_UTILIZATION  = 40
export HOLD_SLACK_MARGIN = 0.10

# ----------------------------------------------------------------------------
# Clock tree
# ----------------------------------------------------------------------------

# The stock tree used clkbuf_16 and dummy loads for 61 sinks, which read
# 28 uW of clock power at 10 MHz once routed. Skew hardly matters at a 50 ns
# period, so the tree is built from small buffers without dummy loads.
export CTS_ARGS = -sink_clustering_enable -repair_clock_nets \
                  -buf_list {sky130_fd_sc_hd__clkbuf_2 sky130_fd_sc_hd__clkbuf_4} \
                  -sink_clustering_size 30 -sink_clustering_max_diameter 100 \
                  -dont_use_dummy_load
