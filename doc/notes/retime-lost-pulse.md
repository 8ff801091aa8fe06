# retime bench: the replica line loses a pulse with the starved element

With the element starved on both sides, the retime bench (600 MHz, replica dly_line from ref_buf,
MON and the pin sets of dabtap_top on its taps, schematic) passes at tt_1v20_27C (242.2 ps before
and 240.1 ps after a code change, band 0 code 23) and at ff_1v26_m40C (178.1 and 321.0 ps, band 0
code 43), with no wrongly loaded code (build/work/pinsets/retime-CORNER).

At ss_1v14_125C, both at 125 C and at -40 C, the line loses a pulse in element 8 after the
sequence's band change. The change goes to band 1 code 0, whose rising delay is 2.43 ns at 125 C
and 2.84 ns at -40 C (1.5 to 1.7 periods). A falling edge takes 15% and 10% longer than a rising one
over that line, so the high time grows on its way down the line. At -40 C the low pulse into
element 8 is about 390 ps wide, and the starved pull-up cannot lift mid within it.

An earlier cut of the element (build/work/pinsets/retime1-tt_1v20_27C) lost pulses at tt_1v20_27C
in steady state, at band 0 code 23. There an element passed a rising tap edge in about 194 ps and a
falling one in about 305 ps, so the high time grew by about 110 ps in every element and the 833 ps
low time was gone after five elements.

The cause is in the element, which is still being sized: a tap falls when mid rises through xp1
and the pMOS starving device, and that edge is the slower one. The old element kept the two within
15% near the lock codes (see the note on pulses lost at long delays). This is not fixed. The bench
now names the element that swallowed an edge, and does not check the first pulse, which meets an
unsettled bank as after power-up (see the note on the first edge).
