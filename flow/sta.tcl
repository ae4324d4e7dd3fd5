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
# Constraint checks
# ----------------------------------------------------------------------------
set sta_recovery_removal_checks_enabled 1

# The status line goes last, so a check cut short leaves a file without it.
set setup_clean [check_setup -verbose > $::env(CHECK_FILE)]
set check_file  [open $::env(CHECK_FILE) a]
puts  $check_file "check_setup clean $setup_clean"
close $check_file

# ----------------------------------------------------------------------------
# Reports
# ----------------------------------------------------------------------------
report_parasitic_annotation
report_checks -path_delay max -group_path_count 3 -fields {slew cap fanout} -digits 3
report_checks -path_delay min -group_path_count 3 -fields {slew cap fanout} -digits 3
report_worst_slack -max -digits 4
report_worst_slack -min -digits 4
