# ============================================================================
# post_cts.tcl          Timing repair on the built clock tree
# ============================================================================

# SDC_FILE is unset by this stage, so the constraints come in under a name
# of the configuration's own.
set ::clock_tree_built 1
source $::env(TRIM_SAR_SDC)
repair_timing_helper
detailed_placement
check_placement -verbose
