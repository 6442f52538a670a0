set ::clock_tree_built 1

# The stock flow has cleared SDC_FILE by now, so the constraints come back from KERQUAD_SDC.
read_sdc $::env(KERQUAD_SDC)
set_propagated_clock [all_clocks]
estimate_parasitics -placement
repair_timing_helper
detailed_placement
check_placement -verbose
