# A replica two sigma fast at the top of a band

The case band_top_fast_replica (R2-6) locks the master at band 0 codes 60 and 61 at 500 MHz and makes
the replica read fast by the monitor's offset. It used 1.5 master codes (30 ps with the synthetic line).
It now uses two sigma of the replica's tap0-to-tap8 delay over mismatch, 2 x 46.1 ps, from 30 samples
of the taps bench at ss_1v14_125C (schematic, the element with both sides starved, each sample moved to
the samples' mean word r 345 by its own delay step). The replica then needs about 37 element LSBs above
the master's word, while only 20 remain below r 504, so r runs into its clamp. The case fails: no lock
with rep_valid within 2000 updates, and the replica ends 43.4 ps short of its crossing.

Most of the 46 ps is common to all eight elements. In the same samples the delay at band 0 code 0
moves with the chosen word (correlation -0.98), and each spacing spreads by only 1.1% about its own
sample's mean, which puts the elements' own part near 10 ps for the line. The common part comes from
bias_gen, which the master line shares, so the replica-to-master spread that the monitor sees should be
nearer 14 ps. The bench cannot show that yet, because it holds no master line. This is not fixed.
