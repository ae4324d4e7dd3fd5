# ============================================================================
# sta.tcl               Routed timing at one corner
# ============================================================================

# Each corner is timed in a session of its own, with its Liberty alone.
set results $::env(RESULTS_DIR)

read_liberty $::env(CORNER_LIB)
read_db      $results/6_final.odb
read_sdc     $results/6_final.sdc
set_propagated_clock [all_clocks]
set_timing_derate -early 0.95
set_timing_derate -late  1.05

# ----------------------------------------------------------------------------
# Parasitics
# ----------------------------------------------------------------------------
# The platform's extraction rules hold a single, typical corner, so wire R
# and C are scaled by 11%, up at slow and down at fast.
define_process_corner -ext_model_index 0 X
extract_parasitics -ext_model_file $::env(RCX_RULES)
adjust_rc -res_factor $::env(RC_SCALE) -cc_factor $::env(RC_SCALE) -gndc_factor $::env(RC_SCALE)
write_spef $::env(SPEF_FILE)
read_spef  $::env(SPEF_FILE)

# ----------------------------------------------------------------------------
# Reports
# ----------------------------------------------------------------------------
set sta_recovery_removal_checks_enabled 1

report_parasitic_annotation
check_setup -verbose
report_checks -path_delay max -group_path_count 3 -fields {slew cap fanout} -digits 3
report_checks -path_delay min -group_path_count 3 -fields {slew cap fanout} -digits 3
report_worst_slack -max -digits 4
report_worst_slack -min -digits 4
