# Timing is repaired here rather than in the stock CTS step, with the constraints read again over
# the built tree. The flow has cleared SDC_FILE by now, so its path comes as KERQUAD_SDC.
set ::clock_tree_built 1
read_sdc $::env(KERQUAD_SDC)
set_propagated_clock [all_clocks]
estimate_parasitics -placement
repair_timing_helper
detailed_placement
check_placement -verbose
