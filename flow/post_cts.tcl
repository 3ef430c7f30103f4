# ---------------------------------------------------------------------------
# post_cts.tcl  SDC again and timing repair after the clock tree
# ---------------------------------------------------------------------------
# The SDC is read again with the tree built, so its port delays count against the propagated
# clock. SDC_FILE is unset by this stage, so its path comes as MIKASO_SDC.
set ::clock_tree_built 1
read_sdc $::env(MIKASO_SDC)
set_propagated_clock [all_clocks]

# repair at both corners, then legalise
estimate_parasitics -placement
repair_timing_helper
detailed_placement
check_placement -verbose
