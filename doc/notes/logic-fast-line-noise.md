# Fast-corner cases failed on the replica check, not on the sequencer

The first fast-corner line for the DR-3 and sweep cases had a 1.2 ps element LSB and kept the synthetic
line's 0.8 ps detector noise. In about half the seed offsets the search held r one step low, so the
shared replica check failed by 0.2 ps. The period of 2.5 ns also sat exactly on a replica code of band 3,
which put the crossing 0.19 ps from a code. The line now scales the detector noise with its LSB, and its
bands span 0.62 ns (band 3 reaches 2.82 ns). Ten seed offsets of the whole bench then pass.
