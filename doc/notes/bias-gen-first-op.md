# bias_gen first cut: two operating points

With the first bias_gen (threshold reference, xn1 2/2, one filtered nMOS bias), the operating point of
the replica deck put vbias at 0.479 to 0.484 V (tt, schematic) in the taps deck and at 0.455 V in the
deck of the ripple run, which differs from the ripple bench's search deck only in its sources. The transient kept the lower value for
700 ns, and the line ran at 2.01 ns in place of 2.50 ns at the same word, so the ripple run measured a
line 20% short of the period. The reference had a second stable state near its working one. The
current bias_gen (xn1 4/1, separate nMOS and pMOS biases) gives vbn 0.5932 V and vbp 0.3081 V in the
taps deck, the ripple search deck and the ripple run deck alike.
