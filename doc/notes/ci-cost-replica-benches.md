# CI cost of the replica benches

The taps, ripple and jitter benches measure only the replica line, yet each deck held the whole master
line with pd, hc, nine pin sets and nine converter loads. The master is there to load ref_buf's m_in
branch and bias_gen's master pair as in dabtap_top. A stub of the master's input end does the same for
about half the devices: elements 1 and 2 as in dly_line (element 2 is element 1's load), tap buffers 0
to 2 with their 2 fF wires, tap0's whole pin set (pin_dummy with all four pins, pd's and hc's clocks
among them) and the converter's 13.1 fF on taps 0 to 2, all on the master's code and its own bias pair
from bias_gen. It is one function in the replica module (master_stub_lines), and it goes after the
replica in each deck. The coupling bench measures the replica against the master's dither, so it keeps
the whole master line.

Every run below is `signoff sim signoff/dabtap.toml BENCH --corner NAME -j 1` under /usr/bin/time, on
the drawn element's extraction with every other block a schematic. "Old" is the starting commit 2da66e8
(worktree /work/base), "new" is worktree replica over 2da66e8 at the commit named. CPU is user plus
system seconds of the whole call. The machine was shared with four other workers and its load average
sat between 5 and 9, so a run's CPU moves by 10 to 20% from one run to the next. Where old and new ran
side by side, they are listed as pairs.

## Mismatch draws

ngspice draws the mismatch per instance in deck order. The master line stood ahead of bias_gen and the
replica, so taking it out redraws every mismatch sample of the taps bench. The 30 samples of the
tap_spacing row are therefore new draws, and the worst of 30 moves by sampling alone. The stub now sits
after the replica, so a later change to it leaves the replica's draws as they are. The runs without
mismatch draw nothing, and their figures moved by no more than 0.05 points.

## Taps bench

### Master stub (commit 5688f92)

Runs without mismatch, old and new side by side:

| Corner | r, old / new | spacing_error_pct, old / new | end_bin_error_pct, old / new | CPU (s), old / new |
|---|---|---|---|---|
| tt_1v20_27C | 137 / 137 | 3.1949 / 3.1933 | 2.6853 / 2.6838 | 55.5 / 29.0 |
| ss_1v14_125C | 375 / 375 | 1.2663 / 1.3016 | 1.3462 / 1.3524 | 35.3 / 22.4 |
| ff_1v26_m40C | 355 / 355 | 2.8610 / 2.8585 | 3.1751 / 3.1729 | 61.3 / 31.1 |

At ss the new run read r 374 before 375, since its seed read 0.2 ps longer and the first guess rounded
the other way, so the chosen word's edge came one word later.

Runs with `--samples 3` (the run without mismatch and samples 1 to 3), old and new side by side. The
samples are different draws, as said above, so only their spread and worst value can be compared.

| Corner | spacing_error_pct, samples 1 to 3, old | new | worst of 3, old / new | CPU of 4 runs (s), old / new |
|---|---|---|---|---|
| tt_1v20_27C | 2.7939, 1.5676, 3.0997 | 2.6719, 3.6676, 3.1022 | 3.0997 / 3.6676 | 268.4 / 130.1 |
| ss_1v14_125C | 2.1391, 1.5614, 1.8606 | 2.4175, 1.9952, 2.3918 | 2.1391 / 2.4175 | 154.1 / 89.8 |
| ff_1v26_m40C | 2.3905, 1.6568, 3.1619 | 3.0852, 3.1996, 2.9895 | 3.1619 / 3.1996 | 246.9 / 114.8 |

Every sample stays more than 4 points under the 8 % limit. The 30-sample row itself was not run on
either tree.

### Settling (tried, dropped)

SETTLE stays at eight periods. Element 0 is gone, so tap0 now follows the first reference edge by about
0.2 ns, and seven periods pass six whole edges (the sixth reached tap8 0.35 ns before the end at ss,
0.43 ns at tt). The curve read from edges 2.5 ns earlier, however, moved the chosen word:

| Runs without mismatch | tt r, spacing | ss r, spacing | ff r, spacing |
|---|---|---|---|
| eight periods, edges 2, 4, 6 (new) | 137, 3.1933 | 375, 1.3016 | 355, 2.8585 |
| seven periods, edges 1, 3, 5 | 137, 3.2030 | 376, 1.1645 | 354, 2.9467 |
| six periods, edges 0, 2, 4 | failed | not run | not run |
| five periods, edges 1, 2, 3 | 139, 2.9218 | not run | not run |

With seven periods the settled estimate at the seed came out 2.9 ps shorter at ss and 1.8 ps longer at
ff. With six, the creep from the first edge did not decay (7.2 ps, then 7.4 ps), so the bench stopped.
The settling phase is about 40% of a sample's ngspice CPU, so a period is worth about 5%, and that is
below the noise of single runs here (the seven-period runs took 34.7, 21.0 and 26.1 s against 29.0, 22.4
and 31.1 s). The comment beside SETTLE now gives this reason (commit 9d42008).

### The band below at ff (commit 08c0ca8)

A seed in band 1 reads band 0's top word last, to check that band 0 ends under the period. At ff that
word reads 1.978 ns, 520 ps short. A mismatch sample now skips it when the seed's own reading, times the
share that band 0's top bears to the seed in the run without mismatch (0.788 at ff, 0.988 at tt), puts
it 100 ps or more under the period. That is about twice the sigma of the replica's whole delay over
samples at ss. At tt the estimate is about 2.48 ns, so band 0 is still read there. The run without
mismatch always reads it, because its end bins are read after it and the band change moved them.

The skipped word is read after the measured edge, so the figures cannot change. At ff with `--samples 3`
they were 3.0852, 3.1996 and 2.9895 % with and without the skip (worktree replica at 08c0ca8 against
5688f92). The search phase took 13.3, 3.4 and 11.4 s of ngspice CPU against 15.5, 8.6 and 15.8 s, about
4 s a sample less, but the two runs' totals (115.1 and 114.8 s for four runs) are equal within the
noise.

## Ripple bench (commit b802a98)

The ripple deck now holds the stub after the replica and rep_retime, and `.option klu`. Old at tt is the
baseline run in /work/runs/base-tt. No old ripple run ran beside its new one, so the CPU figures carry
the machine's noise in full.

| Corner | r, old / new | last_tap_pkpk_ps, old / new | floor_pkpk_ps, old / new | CPU (s), old / new |
|---|---|---|---|---|
| tt_1v20_27C | 139 / 139 | 13.272 / 13.211 | 0.502 / 0.406 | 719.3 / 524.5 |
| ss_1v14_125C | 378 / 378 | 23.859 / 23.848 | 0.351 / 0.339 | 795.6 / 553.1 |
| ff_1v26_m40C | 356 / 356 | 10.020 / 10.006 | 0.372 / 0.326 | 738.6 / 652.5 |

A run at tt with the stub and without KLU gave 13.211 ps again, at 685.8 s, so the 0.061 ps at tt comes
from the stub, not the solver. It is more than the 0.04 ps we aimed for and well inside a tenth of the
row's margin (1.7 ps). The quiet window before the ripple moved too (0.502 to 0.406 ps), so part of the
change is likely the bias's last creep rather than the ripple's path. We did not separate the two.

### The search's start (tried, dropped)

The search reads band 0's top, band 1's top and floor, and then steps by the band's mean step: six words
at tt, five at ss and nine at ff, where the search takes 145 s of the run's 648 s of ngspice CPU. A run
at tt that started at r 139 (the word the old start chose), after band 0's top, read 139 at 2.482 ns in
the first periods, while the bias still crept, and then walked through 146, 143, 142, 141 and 140. That
is seven words against six, and we stopped it there (a copy of worktree replica at b802a98 with the
seed, run folder /work/runs/replica/l4/seed-tt). A seed cannot shorten a search that reads the line
before it settles, so the start stays.

## Coupling bench (commit 8050e0b)

`.option klu` in the deck, which keeps the whole master line. The figures are the same to the last digit
printed:

| Corner | replica_move_ps | settle_ns | CPU (s), old / new |
|---|---|---|---|
| tt_1v20_27C | 0.0080 / 0.0080 | 106.9 / 106.9 | 398.2 / 359.2 (one after the other) |
| ss_1v14_125C | 0.0231 / 0.0231 | 114.4 / 114.4 | not run / 372.8 |
| ff_1v26_m40C | 0.0264 / 0.0264 | 84.4 / 84.4 | not run / 441.7 |

Old at ss and ff is the CI run of commit badb74a (the bench has not changed since). A first new run at
tt took 433.6 s, and the baseline's old run 355.4 s, so the 10% of the pair above is within the noise.

## Jitter bench

The jitter bench's transient decks (search and kicks) and its node-noise decks now hold the stub after
the replica in place of the whole master line (commit 19f5dfc). The bias-noise deck keeps its own chains
of eight elements on each pair. The noise decks name the sparse solver, and no jitter deck has KLU. Old
and new at ss_1v14_125C, one after the other, each running its own two ngspice jobs at a time:

| Figure | Old | New |
|---|---|---|
| rj_rms_ps (falling edge) | 1.3661 | 1.3659 |
| rj_rise_rms_ps | 1.0906 | 1.0901 |
| rj_white_rms_ps / rj_flicker_rms_ps | 1.1469 / 0.7422 | 1.1467 / 0.7422 |
| share of bias_gen, elements, tap buffer, switches, ref_buf (%) | 64.725, 28.959, 5.595, 0.613, 0.108 | 64.764, 28.924, 5.593, 0.610, 0.108 |
| bias_gen split: reference, replica branch, master branch, load (%) | 34.662, 65.108, 0.202, 0.029 | 34.661, 65.109, 0.202, 0.029 |
| vbp_r sensitivity, falling edge (ps/mV) | 6.012 | 6.013 |
| kick_linearity_pct | 2.341 | 2.111 |
| ngspice CPU: search, kicks, noise high, noise low (s) | 30.6, 262.1, 23.4, 21.7 | 16.0, 136.6, 16.1, 12.1 |
| CPU of the whole call (s) | 352.9 | 190.4 |

In these decks the master reaches the replica only through bias_gen's shared reference and ref_buf's
input stage, and no share moved by more than 0.04 points. At tt_1v20_27C the new bench gave 1.6804 ps at
220.1 s against 1.6798 ps at 428.1 s in the baseline run in /work/runs/base-tt (not side by side; tt has
no jitter row).

## Cost in CI

Runs times CPU a run, from the runs above (taps: the `--samples 3` runs over four).

| Bench | Runs | Old (s) | New (s) |
|---|---|---|---|
| taps | 93 | 31 x (67.1 + 38.5 + 61.7) = 5186 | 31 x (32.5 + 22.4 + 28.7) = 2592 |
| ripple | 3 | 719.3 + 795.6 + 738.6 = 2254 | 524.5 + 553.1 + 652.5 = 1730 |
| coupling | 3 | about 3 x 398 = 1190 (tt only) | 359.2 + 372.8 + 441.7 = 1174 |
| jitter | 1 | 352.9 | 190.4 |

Together the four benches come to about 8990 s (150 CPU-minutes) before and 5690 s (95 minutes) after.
The skip of band 0 at ff would take about 120 s more off the taps bench (30 samples at about 4 s), and
the taps figures assume that a sample costs what the three run here cost.

## What was not run

The 30-sample row was not run at any corner on either tree. Old coupling at ss and ff, and the ripple
search's seeded start at ss and ff were not run. No figure here comes from a layout other than the drawn
element's extraction.
