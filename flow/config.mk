# ---------------------------------------------------------------------------
# config.mk    ORFS settings of the trim controller
# ---------------------------------------------------------------------------

export DESERFRONT_ROOT := $(abspath $(dir $(DESIGN_CONFIG))..)

# Design
export DESIGN_NAME        = trim_ctrl
export PLATFORM           = ihp-sg13g2
export VERILOG_FILES      = $(DESERFRONT_ROOT)/rtl/trim_ctrl.sv
export SDC_FILE           = $(DESERFRONT_ROOT)/flow/trim_ctrl.sdc
export TRIM_CTRL_SDC      = $(DESERFRONT_ROOT)/flow/trim_ctrl.sdc
export SYNTH_HDL_FRONTEND = slang
export NUM_CORES          = 2

# Corners
export CORNERS            = slow fast
export SLOW_LIB_FILES     = $(PLATFORM_DIR)/lib/sg13g2_stdcell_slow_1p08V_125C.lib
export FAST_LIB_FILES     = $(PLATFORM_DIR)/lib/sg13g2_stdcell_fast_1p32V_m40C.lib

# Floorplan and placement
export CORE_UTILIZATION   = 35
export PLACE_DENSITY      = 0.60
export MAKE_TRACKS        = $(DESERFRONT_ROOT)/flow/make_tracks.tcl

# Clock tree
# Liberty's fanout limit of 8 holds on the clock nets too.
export CTS_CLUSTER_SIZE   = 8
export CTS_BUF_DISTANCE   = 100

# Timing repair
# The stock step repairs before the port budgets can follow the tree, so
# it is skipped and post_cts.tcl repairs after the SDC is read again.
export SKIP_CTS_REPAIR_TIMING = 1
export POST_CTS_TCL           = $(DESERFRONT_ROOT)/flow/post_cts.tcl
export HOLD_SLACK_MARGIN      = 0.1

# Routing
export FASTROUTE_TCL      = $(DESERFRONT_ROOT)/flow/fastroute.tcl

# Finishing
export FILL_CELLS            = sg13g2_fill_1 sg13g2_fill_2 sg13g2_fill_4 sg13g2_fill_8
export POST_FINAL_REPORT_TCL = $(DESERFRONT_ROOT)/flow/corner_slack.tcl
