# ---------------------------------------------------------------------------
# post_cts.tcl    port budgets from the built tree, then timing repair
# ---------------------------------------------------------------------------

# SDC_FILE is no longer set at this stage, so the constraints come in
# under TRIM_CTRL_SDC.
set ::clock_tree_built 1
source $::env(TRIM_CTRL_SDC)

repair_timing_helper
detailed_placement
check_placement -verbose
