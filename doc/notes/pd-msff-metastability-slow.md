# pd_msff: metastable starts at the slow corner below 125 C

From a start 10 fs off the decision point, q crosses vdd/2 765 ps after ck at ss_1v14_125C and
27 C and 779 ps at -40 C, and is at 70% and 63% of vdd half a 600 MHz period (833 ps) after the
edge (scratch resolution deck, schematic). At 125 C it crosses at 684 ps and is at 95%. At 1.14
V with slow devices Vtn plus |Vtp| is close to the supply, so every CMOS latch regenerates
slowly around mid-rail (a plain inverter pair of the same sizes shows the same time constant),
and resizing the arbiter, its buffers and the slave gained under 20 ps.

This is not fixed. The logic samples pd_q later than half a period after tap0: clk_div8 rises
T/2 plus the divider's 456 ps and the ref_buf branch difference, less tap_buf's rise delay,
which puts the sample about 400 ps later at ss_1v14_125C and -40 C, before the logic's own clock
tree. At that instant q is at a rail with more than 300 ps to spare. Starts 1 ps or more off the
decision point reach the rail inside 833 ps at every corner.
