# Timing repair once the tree is built: the SDC switches to propagated clocks when it sees
# ::clock_tree_built, and repair then works on real latencies at both corners.
set ::clock_tree_built 1
source $::env(DABTAP_SDC)
estimate_parasitics -placement
repair_timing_helper
detailed_placement
check_placement -verbose
