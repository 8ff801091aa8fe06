# Taps and ripple benches: where the CPU time goes

We tried to bring a taps sample under 12 s of CPU and a ripple corner under 4 minutes. Neither got
there, and the benches keep their old measurement. Each bench now writes the CPU time that ngspice
spent in each phase as the last line of its run table, so the next attempt can start from figures.

The runs below used the header and netlist of earlier sign-off runs (taps at tt_1v20_27C mismatch seed 19
and at ss_1v14_125C without mismatch, ripple at tt_1v20_27C, all on the schematic), with the bench started
directly and the SIGNOFF variables set by hand. The circuits have changed since those netlists were made,
so the figures compare bench versions and do not describe the current design.

## Where the time goes

A taps sample at tt, seed 19, took 41.1 s of CPU (bench and ngspice, user and system): 1.5 s to parse, 32.8 s for the search (six words) and
5.5 s for the three measured edges. It simulated 40 ns and gave 3.0071 %, the same as the sign-off run.
The ripple run at tt had used 270 s by the end of its search (ten words, 61 ns), about 4.4 s a ns on a
loaded machine, and we stopped it there.

The transient is paid for in device evaluation. In a 10 ns run of the taps deck at T/200, every one of the
857 steps sat at the maximum step, with 3.4 Newton iterations a step. Loading the devices took 7.3 s of
7.85 s and the linear solves 0.08 s.

## What we tried

| change | taps CPU, tt seed 19 | figure | kept |
|---|---|---|---|
| none | 41.1 s | 3.0071 % | |
| `.option klu` | 36.7 s | 3.0071 % | no, see below |
| T/50 for the whole run | 24.6 s | 4.1195 % | no, the figure moves |
| search at T/50, then a fresh run at T/200 for the edges | 32.9 s | 3.1437 % | no, see below |
| read the taps when the edge is due, not every T/4 | 39.2 s | 3.0381 % | no, see below |

KLU can do little because the solve is 1% of the time, and the machine was loaded while we compared. At T/50 the local error control still holds the mean step
near 31 ps, so a coarse step saves about a factor of two on every ns and no more. The measured edges span
the whole period, so they can't be simulated at a coarse step.

A fresh run at the chosen codes starts from an operating point whose bias has not settled. Its line ran at
2476.9 ps in place of 2500.3 ps and grew by about 4 ps a period, so the spacing error moved by 0.13
points.

Reading the taps only when an edge is due changes when the codes are altered. At ss without mismatch the
search then took word 363 in place of 364 and the worst bin read 1.3765 % in place of 1.2221 % (bin 7 went
from -0.40 % to -1.29 %). One word and a different history of code changes move a bin by about 0.9 points at ss, so a
faster search has to be checked on several samples, not one.

We also tried to hold a fine step only around measured edges in one run. A pair of sine sources (6 and
12 GHz) on their own capacitors, switched on by `alter`, gave a mean step of 11 ps but a largest step of
17 ps. Keeping the largest step under T/200 that way takes about 1.5 times the steps of a plain T/200 run.

## What is left

The time a ns is set by the number of transistors evaluated at each step, so only a smaller deck or a
shorter run can help. In the taps deck the nine pin_dummy cells are 108 of about 320 transistors, and in
the ripple deck rep_retime is about 750 of 1100. Both are loads that the rows require, so we did not
replace them. The ripple run's quiet window could be shortened by giving the ripple's sine a delay equal
to its start time (its zeros then no longer need to fall on whole 100 ns windows). This saves up to 100 ns
of a 400 ns run but is not tried yet.
