# ============================================================================
# trim_sar.sdc          Tester timing of the trim logic
# ============================================================================

current_design trim_sar

# ----------------------------------------------------------------------------
# Clock
# ----------------------------------------------------------------------------
set clk_period 100.0

create_clock -name clk -period $clk_period [get_ports clk]
set_clock_uncertainty -setup 0.2  [get_clocks clk]
set_clock_uncertainty -hold  0.05 [get_clocks clk]
set_clock_transition  0.5 [get_clocks clk]

if {[info exists ::clock_tree_built] && $::clock_tree_built} {
    set_propagated_clock [get_clocks clk]
}

# ----------------------------------------------------------------------------
# Drivers and loads
# ----------------------------------------------------------------------------
# Every port passes through a std-cell buffer at the logic boundary, and the
# Liberty fanout limit of 8 is held on every net.
set_driving_cell -lib_cell sg13g2_buf_2 -pin X [all_inputs]
set_load 0.010 [all_outputs]

set_max_fanout 8 [current_design]

# ----------------------------------------------------------------------------
# Ports
# ----------------------------------------------------------------------------
set tester_inputs [get_ports {rst_n test_en start trim_in[*] trim_load}]

# The tester changes its inputs 5 to 30 ns after a rising edge of clk and
# strobes the outputs 30 ns ahead of the next one.
set_input_delay  -clock clk -max 30.0 $tester_inputs
set_input_delay  -clock clk -min  5.0 $tester_inputs
set_output_delay -clock clk -max 30.0 [all_outputs]
set_output_delay -clock clk -min  0.0 [all_outputs]

# cmp comes from the comparator and has no phase to clk. It enters a
# two-stage synchroniser, so only its wire is bounded (10 ns) and hold is not
# checked. The zero input delay gives the port a clock, so the first flop is
# a timed endpoint. It adds nothing to the 10 ns, which is counted from the
# port.
set_input_delay  -clock clk 0.0 [get_ports cmp]
set_max_delay 10.0 -ignore_clock_latency -from [get_ports cmp]
set_false_path -hold -from [get_ports cmp]

# ----------------------------------------------------------------------------
# Derates
# ----------------------------------------------------------------------------
set_timing_derate -early 0.95
set_timing_derate -late  1.05
