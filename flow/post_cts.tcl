# the SDC again, now with the tree built, then one timing repair
set ::clock_tree_built 1
read_sdc $::env(ISHVANE_SDC)
repair_timing_helper
detailed_placement
