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

# The delay cells between each gate's latch and its AND are kept from here on. The setup repair after
# global routing removes buffers on the latch's borrowed path, and there it took the port gate's cell.
foreach latch_out [get_pins -hierarchical *enable_latched*/Q] {
  foreach load [get_pins -of_objects [get_nets -of_objects $latch_out] -filter "direction == input"] {
    set cell [get_cells -of_objects $load]
    if {![string match sg13g2_and2* [get_property $cell ref_name]]} {
      set_dont_touch $cell
    }
  }
}

detailed_placement
check_placement -verbose
