# ----------------------------------------------------------------------------
# timing.tcl  routed timing at one corner with 5% derates
# ----------------------------------------------------------------------------

read_liberty $::env(TIMING_LIBERTY)
read_db      $::env(TIMING_ODB)
read_spef    $::env(TIMING_SPEF)

# The derates come before the SDC, whose port budgets are taken from the
# derated clock arrival.
set_timing_derate -early 0.95
set_timing_derate -late  1.05

set ::clock_tree_built 1
read_sdc $::env(TIMING_SDC)
set_propagated_clock [all_clocks]

# ------------------------------------------------------------------ slack
puts "corner $::env(TIMING_CORNER)"
report_worst_slack -max -digits 3
report_worst_slack -min -digits 3

# ------------------------------------------------------------------ paths
report_checks -path_delay max -format full_clock_expanded -fields {slew cap fanout} -digits 3
report_checks -path_delay min -format full_clock_expanded -fields {slew cap fanout} -digits 3

# ------------------------------------------------------------------ constraints
# Anything check_setup prints between the markers voids the corner.
puts "---- check_setup"
check_setup -verbose
puts "---- end"
