# Timing repair once the tree is built: the SDC switches to propagated clocks when it sees
# ::clock_tree_built, and repair then works on real latencies at both corners.
set ::clock_tree_built 1
source $::env(DABTAP_SDC)
estimate_parasitics -placement
repair_timing_helper

# The hold repair takes one delay cell for the whole design, dlygate4sd3_1 (about 0.6 ns at the slow
# corner), and skips a gating check whose latch borrows deep into its open phase, because the cell
# would eat the check's setup room. A second hold pass without that cell puts a shorter one there.
set_dont_use sg13g2_dlygate4sd3_1
repair_timing_helper -hold
unset_dont_use sg13g2_dlygate4sd3_1

detailed_placement
check_placement -verbose
