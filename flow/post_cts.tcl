# After the clock tree (ORFS POST_CTS_TCL, with SKIP_CTS_REPAIR_TIMING = 1): read the SDC again
# with the tree built, so its input and output delays count against the propagated clock, then
# repair setup and hold at both corners and legalise. SDC_FILE is unset by this stage, so the
# path comes under the project's own name, MIKASO_SDC.
set ::clock_tree_built 1
read_sdc $::env(MIKASO_SDC)
set_propagated_clock [all_clocks]
estimate_parasitics -placement
repair_timing_helper
detailed_placement
check_placement -verbose
