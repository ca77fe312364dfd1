# timing repair at both corners once the tree is built
set ::clock_tree_built 1
source $::env(CAPFREQ_SDC)
repair_timing_helper
detailed_placement
