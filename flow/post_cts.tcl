# Timing repair after the clock tree
# The SDC is read again once the tree is built, so that port delays count from its latency.
# Reading it re-creates the clock as ideal, so it is propagated again before the repair.
set ::clock_tree_built 1
source $::env(PHASE_GEN_SDC)
set_propagated_clock [all_clocks]
repair_timing_helper
detailed_placement
