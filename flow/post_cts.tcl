# The stock flow reads the SDC before the tree exists. Read it again with the
# tree built so that the port budgets follow the tree, then repair.
set ::clock_tree_built 1
source $::env(TRIM_SDC)
repair_timing_helper
detailed_placement
