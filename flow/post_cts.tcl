# ----------------------------------------------------------------------------
# post_cts.tcl  port budgets and timing repair after the tree
# ----------------------------------------------------------------------------

# The SDC is read again so that the port delays count from the built tree,
# and the parasitics are estimated again for the port loads it sets.
set ::clock_tree_built 1
read_sdc $::env(LUZBIN_SDC)
estimate_parasitics -placement

# ------------------------------------------------------------------ repair
repair_timing_helper
detailed_placement
check_placement -verbose
