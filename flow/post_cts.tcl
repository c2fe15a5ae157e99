# Timing repair after the tree. The SDC is read again with the tree marked built, because its
# input and output delays count from the mean clock arrival, which exists only now.
set ::clock_tree_built 1
read_sdc $::env(NOSCAL7_SDC)
estimate_parasitics -placement

repair_timing_helper
detailed_placement
check_placement -verbose
