# Repair after the clock tree

# The stock step repairs with ideal clocks and one corner, so repair here with the built tree.
set ::clock_tree_built 1
read_sdc $::env(CTRL_SDC)
repair_timing_helper
detailed_placement
