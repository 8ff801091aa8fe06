# Loop step run: convergence of the measured figures in the time step

The step run of the loop bench (benches/dabtap_bench.py, `two_run`) reads three of its rows from the
waveforms of the analog top on transistors. The replica error and the power are taken over the last
four updates. The narrowest replica pulse is sought from the first update on, so its window is nearly
the whole run. Until now the deck bounded the step by tmax at T/50 (40 ps) and meant to hold T/200 over
the last five updates with a silent pulse train. That train sets no breakpoints in ngspice-45 (note "ngspice: a
pulse train with no pulse width sets no breakpoints"), so every update ran at the T/50 bound.

We ran the step run's own deck again with half the bound and with a quarter of it, tmax over the whole
run, and read every accepted time point back from a raw file written by the run (`write` of one
vector). The raw file's time points equal the first column of the bench's `fast.dat`, which `wrdata`
writes before `linearize`, so the medians below are the simulator's own steps.

## Full step runs

Each row is one run of the step deck made by the loop bench at that corner (worktree loop over 2da66e8
with `.option klu`, the drawn element's extraction, every other block a schematic). The T/50 row is the
bench's own run. The T/100 and T/200 rows run the same deck file and the same logic library, with only
the tmax of the `tran` line changed (run folders /work/runs/loop/conv-CORNER and conv200-CORNER).
The replica error is signed here (line delay minus T); the row reads its magnitude.

| Corner | tmax | Median step, last four updates (ps) | Median step from the first update (ps) | Replica error (ps) | Narrowest pulse (% of T) | Power (mW) | Master error, mean (ps) | ngspice CPU (s) |
|---|---|---|---|---|---|---|---|---|
| tt_1v20_27C | T/50 | 33.2 | 33.3 | 0.762 | 48.384 | 3.783 | 9.77 | 556 (wall) |
| | T/100 | 20.0 | 20.0 | -1.528 | 48.794 | 3.771 | 7.81 | 637 |
| | T/200 | 10.0 | 10.0 | -2.786 | 48.807 | 3.769 | 6.56 | 1603 |
| ss_1v14_125C | T/50 | 40.0 | 40.0 | 4.782 | 45.736 | 3.208 | 7.65 | 538 (wall) |
| | T/100 | 20.0 | 20.0 | -0.100 | 45.939 | 3.203 | 2.16 | 586 |
| | T/200 | 10.0 | 10.0 | -2.073 | 45.910 | 3.200 | 0.34 | 1537 |
| ff_1v26_m40C | T/50 | 29.2 | 29.3 | -0.495 | 45.686 | 4.825 | 5.93 | 659 |
| | T/100 | 20.0 | 20.0 | -0.480 | 45.829 | 4.816 | 9.07 | 1030 |

Every run locked, with the same codes in every update, the same settling (5 updates) and the
narrowest pulse on tap 8. The T/50 CPU at tt and ss is the wall time the bench printed then; the
machine's load moved between about 3 and 10 during these runs, so the CPU times carry perhaps 30% of
noise. T/200 was not run at ff.

Halving the step moved the replica error by 2.29 ps at tt and 4.88 ps at ss, far over the 0.2 ps of
the design review's item R6-11, and by 0.02 ps at ff. The narrowest pulse moved by 0.41, 0.20 and 0.14
points. From T/100 to T/200 the narrowest pulse moved by 0.01 and 0.03 points and the power by 0.002
and 0.003 mW, so both have converged at T/100. The replica error still moved by 1.26 ps at tt and
1.97 ps at ss.

The error is in the solution, not in reading the crossings. Taking every second time point of the
T/100 run at ss (steps near 40 ps, as at T/50) gives -0.152 ps against -0.100 ps, and every third
gives -0.251 ps, while the T/50 run reads 4.782 ps.

## Where the replica error converges

A full step run at T/200 takes about 1550 s, so we followed the replica error further on the first
60 ns of the ss deck, where the replica sits at code 184 and the master at code 23 (12 edges entering
the line from 25 to 50 ns, run folders /work/runs/loop/short-ss and short-ss-x1). The delays are far
from T because the codes are those of the warm start. `xtrtol` is the deck's truncation tolerance
(7 is the deck's setting, 1 is what ngspice would use with XSPICE devices).

| tmax | xtrtol | Median step (ps) | Replica line minus T (ps) | ngspice CPU (s) |
|---|---|---|---|---|
| 40 ps | 7 | 40.0 | -140.78 | 131 |
| 20 ps | 7 | 20.0 | -145.78 | 176 |
| 10 ps | 7 | 10.0 | -147.46 | 258 |
| 5 ps | 7 | 5.0 | -147.91 | 449 |
| 40 ps | 1 | 17.7 | -146.53 | 222 |
| 20 ps | 1 | 18.5 | -146.32 | 214 |
| 10 ps | 1 | 10.0 | -147.48 | 320 |

The steps 5.0, 1.68 and 0.45 ps shrink by three to four for each halving, which puts the converged
delay near -148.1 ps. The truncation tolerance does not help: at a 10 ps bound both tolerances give
the same delay, and at xtrtol 1 the larger steps that the error control allows read as short as the
same steps under tmax. So the line's delay in this deck depends on the step size itself, and only a
smaller bound brings it in. At T/100 the replica error still carries about 2 ps of step error at ss,
at T/200 about 0.6 ps, and about T/400 is needed for 0.2 ps. The full runs at tt shrink more slowly
(2.29, then 1.26 ps), so tt may need finer still.

## What the bench does now

The bench bounds the step at T/100 (20 ps) over the whole run, and the silent pulse train is gone.
In ngspice's source a run takes tmax from its `tran` line again each time it resumes, and no option
sets it (read, not tried), so we found no way to give the measured updates alone a finer bound within
one run. Since the narrowest
pulse is sought from the first update on, a bound over the last updates alone would not cover it
anyway. The bench prints the median and largest step over the last four updates and from the first
update, read from the run's time points. Its CPU is in the note "Loop bench: CPU of the step run".

T/100 brings the narrowest pulse and the power to their converged values and halves the step error of
the replica error, which stays within its 15 ps limit at every step tried. It does not meet the 0.2 ps
of R6-11 for the replica error: a full step run at T/200 costs about three times one at T/50, and T/400
more. That choice is open. The gap between the model and the transistors at ss (4.78 against -0.21 ps
in the README's table of the two-run form) is mostly this step error. At T/100 the step run reads -0.10 ps
and at T/200 -2.07 ps, against the model's -0.21 ps. Every other bench that reads a line delay from a
transient at a 40 ps bound may carry an error of the same kind; we did not check them.
