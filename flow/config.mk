export DESIGN_NAME = lowbiq_cal
export PLATFORM    = sky130hd

LOWBIQ_FLOW := $(dir $(abspath $(lastword $(MAKEFILE_LIST))))

export VERILOG_FILES      = $(abspath $(LOWBIQ_FLOW)../rtl/lowbiq_cal.sv)
export SDC_FILE           = $(LOWBIQ_FLOW)lowbiq_cal.sdc
export SYNTH_HDL_FRONTEND = slang

# CORNERS
# The kit has no Liberty at 1.71 V and 85 C, so the slow corner is taken at 1.60 V and 100 C, beyond
# the specification's supply and temperature. flow/report.tcl alone reads the typical one, for power.
LIBERTY_DIR := $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib

export CORNERS           = slow fast
export SLOW_LIB_FILES    = $(LIBERTY_DIR)/sky130_fd_sc_hd__ss_100C_1v60.lib
export FAST_LIB_FILES    = $(LIBERTY_DIR)/sky130_fd_sc_hd__ff_n40C_1v95.lib
export TYPICAL_LIB_FILES = $(LIBERTY_DIR)/sky130_fd_sc_hd__tt_025C_1v80.lib

# FLOORPLAN
export CORE_UTILIZATION = 40
export PLACE_DENSITY    = 0.60

# CLOCK TREE
# The tree drives 39 registers. With the flow's own choice of buffers it took five clkbuf_16, and the
# clock's share of the power after cal_done rose from 82 to 140 uW at typical.
export CTS_BUF_LIST     = sky130_fd_sc_hd__clkbuf_4
export CTS_CLUSTER_SIZE = 40

# REPAIR
export HOLD_SLACK_MARGIN = 0.1
export TNS_END_PERCENT   = 100

export OR_SEED = 1
