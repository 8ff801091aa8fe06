# A held replica missed a slow drift

Locked at 500 MHz with RETRIM written 0, a drift of the period by four line LSBs over 400 updates moved
the master from code 39 to 43 without losing lock. r never moved, and the replica ended 82.9 ps short with
rep_valid high. With RETRIM at 256 it still ended 17.4 ps short.

We first started a re-trim when the dither centre (A + B) moved by one code. That re-trimmed every few
updates after a return at 450 MHz, because the lock point sat on code 51 and the pattern read 50,51 and
51,52 in turn at a fixed period. The trigger now compares sums of the master code over 16-update blocks
against the first block after the hold, and a change of one code on average starts a check.

That alone left the replica 7.8 to 10.2 ps short at the end of the drift, because the last check ran
while the period was still moving. Every check that moves r now asks for another one 64 updates later.
With both rules the slow_drift_held_replica case ends 2.9 ps short (one step plus the 1 ps monitor offset
is allowed), with RETRIM at 0 and at 256. While the period drifts, the error seen with rep_valid high
still reaches about 17 ps.
