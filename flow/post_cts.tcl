# Timing is repaired here, on the built tree, because the flow's own repair in CTS times the tree as ideal.
set ::clock_tree_built 1
source $::env(MOCZA_SDC)
repair_timing_helper
detailed_placement
