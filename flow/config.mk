# SORLI trim engine, stock flow

FLOW_DIR := $(abspath $(dir $(lastword $(MAKEFILE_LIST))))

export DESIGN_NAME = sorli_trim
export DESIGN_NICKNAME = sorli_trim
export PLATFORM = ihp-sg13g2

# engine at 8 Mb/s, read through slang
export VERILOG_FILES = $(FLOW_DIR)/../rtl/sorli_trim.sv
export SYNTH_HDL_FRONTEND = slang
export VERILOG_TOP_PARAMS = CLK_PERIOD_NS 125
export SDC_FILE = $(FLOW_DIR)/constraint.sdc

# repair at both corners
export CORNERS = slow fast
export HOLD_SLACK_MARGIN = 0.1

# floorplan
export CORE_UTILIZATION = 30

# Keep every clock buffer under the Liberty fanout limit of 8, which binds the tree too.
export CTS_CLUSTER_SIZE = 8
export CTS_BUF_DISTANCE = 100

# Fill with fillers only, since the platform's decaps placed after detailed routing are not DRC clean.
export FILL_CELLS = sg13g2_fill_1 sg13g2_fill_2

export NUM_CORES = 2
