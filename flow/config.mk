FLOW_DIR := $(patsubst %/,%,$(dir $(DESIGN_CONFIG)))

export DESIGN_NAME     = lna_ctrl
export DESIGN_NICKNAME = lna_ctrl
export PLATFORM        = ihp-sg13g2

export VERILOG_FILES      = $(FLOW_DIR)/../rtl/lna_ctrl.sv
export SYNTH_HDL_FRONTEND = slang
export SDC_FILE           = $(FLOW_DIR)/lna_ctrl.sdc

# slow and fast corners
export CORNERS        = slow fast
export SLOW_LIB_FILES = $(PLATFORM_DIR)/lib/sg13g2_stdcell_slow_1p08V_125C.lib
export FAST_LIB_FILES = $(PLATFORM_DIR)/lib/sg13g2_stdcell_fast_1p32V_m40C.lib

# core of 209 sites by 27 rows (100.32 by 102.06 um), with the power ring in the
# 20 um or more around it
export DIE_AREA      = 0 0 141 146
export CORE_AREA     = 20.16 22.68 120.48 124.74
export PLACE_DENSITY = 0.35

export HOLD_SLACK_MARGIN = 0.1

# the kit's fanout limit of 8 holds on the clock tree too
export CTS_CLUSTER_SIZE = 8
export CTS_BUF_DISTANCE = 100

# fill without decaps
export FILL_CELLS = sg13g2_fill_1 sg13g2_fill_2

export NUM_CORES = 2
