# ==============================================================================
# post_cts.tcl  timing repair against the built clock tree
# ==============================================================================

# SDC_FILE is no longer set at this step, so the SDC comes under its own name.
set ::clock_tree_built 1
source $::env(STEP_CTRL_SDC)

repair_timing_helper
detailed_placement
check_placement -verbose
