# Synchroniser that could not be cleared

In the first cut of rep_retime, the slave latch of each upd flip-flop had a keeper of 0.15 / 0.5 um
and was written by a 0.3 um NAND pull-up through a minimum pass gate. When upd fell, the slave node
stopped at 0.4 to 0.5 V against the keeper, so the flip-flop output stayed high and the latches stayed
open for good. Every later change of d then reached q at once, whatever the tap phase (tt, ideal taps,
27 early loads and a margin of -490 ps). The keepers are now 0.15 / 1 um and the NAND pull-up 0.6 um,
so the pass gate overrides a keeper by about ten to one at every corner.
