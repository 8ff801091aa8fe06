# taps bench at the wcs crossings: the search's first point is too long

At ss_1v14_m40C_wcs and ff_1v26_m40C_wcs the taps bench stops after about a minute with "only 5 edges
passed the line in 17.5 ns of settling" (`make crossings` on commit e7b95e9 with the bench mends, drawn
element extracted). Its search starts from a seed for each sign-off corner, and any other corner starts
at band 0, r = 488. With wcs capacitors and the cold corner, band 0 at code 61 is about 3.3 to 3.4 ns
(3.406 ns at code 63 at ss_1v14_m40C_wcs and 3.472 ns at ff_1v26_m40C_wcs, from the retime bench's line
characterisation), so at 400 MHz only five edges leave the line in the seven periods that the bench
lets it settle. At the bcs crossings band 0 ends below 2.5 ns and the bench runs (spacing error 2.93
and 3.59%).

The bench is not ours to change in this issue. A seed for each crossing, taken from its 400 MHz lock
point in the line bench (band 0 code 36 at both wcs crossings, r = 288), or a first point taken from
the line bench's band ends, would let the search start near the period.
