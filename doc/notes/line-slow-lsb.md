# Slow-corner LSB read short at 400 MHz

Early sizings were measured with a 400 MHz input and gave a 4.1 ps LSB at ss_1v14_125C. The 1.25 ns
half period did not let `mid` settle at the high codes of band 1, which flattened the top of the band.
With a 5 ns period a later sizing showed 5.6 ps, above the 5 ps target. We lowered the drive resistance
by widening xn1 to 2.8 um, which gives 4.4 ps in band 1 and 4.8 ps in band 0 at that corner.
