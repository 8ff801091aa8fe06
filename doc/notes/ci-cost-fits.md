# CPU of the line fit in the model and loop benches

The model and loop benches each start with the same fit of the line: the detector offsets, the band
tops, the single bits of each band, a window of codes around each lock and the edges deck. CI runs each
bench at tt_1v20_27C, ss_1v14_125C and ff_1v26_m40C, so the fit runs six times. In the model bench the
fit is nearly all of the run, since the model itself takes a few seconds. We cut the model bench's CPU
by 18 to 32% over the three corners, and the fit's share of the loop bench by a quarter to a half. No code, band or replica word
that a run chose has changed, and the lock time is the same at the three corners.

## What changed

| Step | Change |
|---|---|
| bit decks | A band above every lock of the fit is read at codes 0 and 1 only. The tops (code 63 at the coarse step) decide which bands are swept in full: bands 0 up to the lowest whose top clears the lock threshold of the longest period by 150 ps. |
| line decks of the fit | The line input's first edge is at 0.1 ns instead of 0.5 ns. The line sits at its operating point until then, so this drops only idle steps. |
| detector offsets | After the seven coarse runs the bracket is widened by 0.5 ps each way instead of 1.5 ps, and five fine runs close it to 0.06 ps instead of six. |
| bench log | The fit's figures are printed as comment lines (`# fit ...`), so two runs compare as a diff of their logs. |

The element LSB is the mean of the four bands' code-1 steps, so every band is still read at codes 0
and 1. A band read at those two codes only appears in the parameter file with its `d0_s` and `lsb_s`
and no bit weights, and the description names it. The model refuses such a band (`master_delay` raises
`UnsweptBand`), so a model run that entered it would stop rather than use made-up weights. The settling
bench needs an entry for every code, so its table holds binary steps of the band's LSB there, and the
settling run fails if the master or the replica enters the band in any update. The replica only takes
bands the master has held, and a cold start climbs from band 0, so neither happens while the locks lie in
the swept bands. If they do not, the fit sweeps the remaining bands in full before it goes on: when a lock
falls in a band read at two codes, and when some frequency finds no lock at all, since a cold start then
sweeps every band. The band_switch_open fault takes that second path at every corner (at 400 MHz its
band 1 tops out with band 0, and band 2 starts above the period), so under the fault every band is still
swept, as before. The fault itself was not run.

At 400 MHz the lock is in band 1 at tt and ff and in band 0 at ss, and at 500 MHz in band 0 at tt and
ss and in band 1 at ff. The model bench therefore sweeps two bands at tt and ff and one at ss, and the
loop bench one band at tt and ss and two at ff. The pd, monitor, retime and line benches use pdchar and linechar with their defaults,
which write the same decks as before. We compared the deck text of the pd, monitor and line decks
with a script, byte for byte. The line and pd benches at tt_1v20_27C (`--samples 0`, worktree fits) gave
the same values.csv as the baseline run of the old tree. The monitor and retime benches were not run.

## CPU seconds

Every run is `signoff sim signoff/dabtap.toml BENCH --corner C -j 1` under `/usr/bin/time`, the old tree
(2da66e8) beside the new one (worktree fits over 2da66e8, commit 321aa86), both at once so that they saw
the same load. The machine was loaded unevenly, and the edges deck, the same deck on both sides, ran
between 85 and 130 s at tt, so a single step can be off by 20%.

| Bench and corner | before (user+sys) | after (user+sys) |
|---|---|---|
| model, tt_1v20_27C | 402 s | 302 s |
| model, ss_1v14_125C | 376 s | 256 s |
| model, ff_1v26_m40C | 282 s | 230 s |
| loop, tt_1v20_27C | 916 s (fit 274 s) | 798 s (fit 211 s) |
| loop, ss_1v14_125C | 1035 s (fit 319 s) | 722 s (fit 210 s) |
| loop, ff_1v26_m40C | 1533 s (fit 420 s) | 1197 s (fit 218 s) |

A loop run's fit share is the sum of its decks' ngspice CPU. The rest of a loop run is the step run on
transistors, which is the same deck before and after and took between 499 and 1095 s, so the loop totals
mostly show the load. The old loop runs at tt and ff did not run beside their new ones: tt ran alone on a
lighter load, and ff ran later on a heavier one.

Each deck's ngspice CPU in the model run at tt (side by side):

| Deck | before | after |
|---|---|---|
| detector offsets | 49.0 | 46.8 |
| band tops | 7.1 | 7.2 |
| bits, band 0 | 30.0 | 24.0 |
| bits, band 1 | 48.5 | 45.9 |
| bits, band 2 | 62.1 | 11.4 (codes 0 and 1) |
| bits, band 3 | 74.1 | 15.1 (codes 0 and 1) |
| window at 400 MHz | 18.4 | 17.1 |
| edges (same deck) | 109.0 | 130.1 |
| total | 398 | 298 |

Without the edges deck the fit went from 289 s to 167 s. With a lighter load earlier the same old run
took 280 s in all.

## Figures

All figures below are from the runs of the table above, with the drawn element's extraction and every
other block from its schematic. Offsets and clock-to-q are at 500 MHz, in ps.

| Figure | tt before | tt after | ss before | ss after | ff before | ff after |
|---|---|---|---|---|---|---|
| lock_time_us (model) | 1.995 | 1.995 | 1.355 | 1.355 | 2.495 | 2.495 |
| PD offset at the line | -2.651 | -2.646 | -3.593 | -3.588 | -1.911 | -1.918 |
| PD offset at the pins | -1.281 | -1.273 | -1.600 | -1.593 | -0.911 | -0.923 |
| MON offset at the line | -1.378 | -1.380 | -1.809 | -1.803 | -1.058 | -1.057 |
| MON offset at the pins | -0.316 | -0.316 | -0.389 | -0.383 | -0.240 | -0.241 |
| PD clock-to-q (the larger, fall) | 236.624 | 236.630 | 341.475 | 342.698 | 166.331 | 166.324 |
| PD clock-to-q, rise | 175.895 | 175.746 | 250.850 | 250.832 | 122.998 | 122.950 |
| element LSB | 2.8794 | 2.8794 | 3.2754 | 3.2754 | 2.2618 | 2.2618 |
| largest change of a measured line point | | 0.010 | | under 0.001 | | 0.010 (a top) |
| edges deck (five delays) | | unchanged | | unchanged | | unchanged |

Every line point that is still measured, the bit weights of the swept bands, every band's code-0 delay
and LSB, and the band tops moved by at most 0.010 ps, which is the echo's last digit. The line points
and weights that are no longer measured are the bit codes 2 to 63 of bands 2 and 3 at tt and ff and of
bands 1 to 3 at ss in the model bench.

The offsets moved by at most 0.016 ps (PD after a 1 at the pins, ff), inside the 0.06 ps resolution of the
bisection. The clock-to-q run sits 20 ps from the decision points found, and its fall delay at ss moved
by 1.2 ps for a 0.007 ps move of those points. The last change to this fit saw 2.2 ps there for the
same reason, so this delay carries a step pattern of about that size. The settling run uses it, and its
codes did not change.

The loop bench's fit reads the same line points and edges before and after at the three corners (to
0.010 ps), and its offsets are those of the table above, since the detector deck runs at 500 MHz in both
benches. The settling run's lock and replica-valid updates are the same too (14 and 28 at tt and ss,
14 and 30 at ff).

| | tt before | tt after | ss before | ss after | ff before | ff after |
|---|---|---|---|---|---|---|
| settling run: warm start, dither, r | band 0 code 33, 40/41, 321 | same | band 0 code 21, 28/29, 227 | same | band 1 code 10, 17/18, 136 | same |
| locked | 1 | 1 | 1 | 1 | 1 | 1 |
| replica_phase_error_ps | 0.762 | 0.762 | 4.782 | 4.782 | 0.495 | 0.495 |
| min_pulse_pct | 48.384 | 48.384 | 45.736 | 45.736 | 45.683 | 45.683 |
| power_mw | 3.783 | 3.783 | 3.208 | 3.208 | 4.825 | 4.825 |
| settle_error_pct | 0.00 | 0.00 | 0.00 | 0.00 | 0.00 | 0.00 |

## What we tried and left

`.option klu` in the edges deck gave the same edges to the last digit (5554 time points on both sides)
and 98 s against 85 s for the old deck on a changing load, so no gain we could see. That deck spends
some 15 ms on each time point, nearly all of it in the devices, with its step held at T/100 and 48 cycles
for the bias to settle (see the note on the fit's CPU time). Fewer cycles or a coarser step move its
line delay by tenths of a ps, so it is unchanged and is now the largest step of the fit.

The bit decks spend about 40% of their steps at band 0, and a fifth at band 3, in the idle part of the
low pulse, where nothing switches but the step is still 8 ps. ngspice keeps one maximum step for a
whole transient, and breakpoints every 8 ps would halve each step after them and drop to first order,
so we found no way to take that part at a coarser step without moving the delays. The low pulse itself
must stay as long as it is (see the note on the fit's CPU time).

A narrower first bracket for the detector offsets (the fit's offsets lie within 4 ps of zero at all
three corners) would save two or three coarse runs, about 3 s. We kept the 60 ps bracket, so that a
detector whose offset moves by a design change still finds it.
