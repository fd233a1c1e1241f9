# at_mean_arrival gives reference pins only once this is set.
set ::clock_tree_built 1
source $::env(VGA_CAL_SDC)
estimate_parasitics -placement

repair_timing_helper
detailed_placement
