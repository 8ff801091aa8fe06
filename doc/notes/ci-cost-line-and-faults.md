# CI cost of the band-switch fault and the short benches

CI reruns a fault's row at every corner, and it runs the line, bias and refloss benches at nine points
(each corner at -40, 27 and 125 C) and the retime and pd benches once a corner. This note covers what we
changed in those five benches and in the fault band_switch_open to cut their CPU time, and the figures
before and after each change.

Every run below is `signoff sim signoff/dabtap.toml BENCH --corner NAME -j 1` through
/work/runs/time_bench.sh, with the drawn element's extraction and every other block a schematic. "Old"
is the starting commit 2da66e8 (/work/base) and "new" is worktree short over 2da66e8 at the commit named
in each section. The machine was shared with other runs, so CPU times (user plus system, seconds) are
only compared between an old and a new run made side by side, and even then they move by about 10%.

## The band-switch fault

The patch tests/cases/faults/band_switch_open.patch ties the first band switch's gate (xsb0) to vss in
the schematic and the drawing alike. Band 1 then repeats band 0 and band 3 repeats band 2, so no band
covers the delays between band 0's top and band 2's floor. The fault used to be aimed at lock_time,
which reruns the model bench at every corner and caught it at two corners of three, with band 2's floor
about 1.2 codes above the period at ff (design review R5-8). R5-8 asked for a second entry aimed at the
line bench. Issue 23 aims this entry at the line bench's band_overlap row in place of lock_time, which
also saves the model bench's reruns, about 590 CPU seconds a CI run by the issue's profile.

With a gap between bands, no band may reach 400 MHz (2.5 ns), where the line bench measures its supply
sensitivity, or 500 MHz (2.0 ns), where it measures power. The bench used to stop there with an error,
and a crash is no catch. It now prints its band figures (delay_min_ns, delay_max_ns,
band_overlap_min_pct, lsb_ps) and leaves out the figures that need the missing lock code, saying so on
stderr and in line_table.txt. Their rows then fail for want of a figure. A failed simulation, a garbled
delay or a band that does not grow still fails the bench, as before.

We ran the fault by hand: a detached worktree of commit b89ee3e, `git apply` of the patch, `make
extract`, then the line bench at each corner. band_overlap_min_pct is -40 to -43 % against at least
10 % at every point. The three runs took 443 s of CPU together, where the model bench alone took 305 s
at tt on the old tree (the lead's baseline of every bench at tt).

| Corner | Temperature (C) | band_overlap_min_pct (%) | Not measured | CPU of the corner's run (s) |
|---|---|---|---|---|
| tt_1v20_27C | -40 | -42.61 | | 144.0 |
| tt_1v20_27C | 27 | -42.29 | supply sensitivity | |
| tt_1v20_27C | 125 | -41.46 | supply sensitivity | |
| ss_1v14_125C | -40 | -42.30 | | 177.4 |
| ss_1v14_125C | 27 | -41.67 | | |
| ss_1v14_125C | 125 | -40.39 | | |
| ff_1v26_m40C | -40 | -43.32 | power | 121.8 |
| ff_1v26_m40C | 27 | -42.90 | power | |
| ff_1v26_m40C | 125 | -41.69 | power | |

Without the patch the new line bench printed every figure exactly as the old one at tt, ss and ff
(delay_min_ns, delay_max_ns, band_overlap_min_pct, lsb_ps, supply_sensitivity and its sign, power_mw
at all nine points). The least overlaps are 27.42, 27.57 and 27.29 % at tt, ss and ff. The CPU of the
unpatched line bench is unchanged, since it runs the same decks (old 165.1, 179.9 and 188.4 s; new
190.6, 189.5 and 155.6 s at tt, ss and ff, not side by side). `signoff run` with the faults check was
not run.

## The short benches

The table gives each bench's CPU, old and new, and the figures that moved. A figure not listed printed
the same, old and new, at every point of that corner. The old and new runs of a row were made side by
side, except for retime at tt and pd at ss and ff. The old retime run at tt ran beside a new one with the
band-ends change alone (132.7 s, every figure as old), and the final new run was made later on a scratch
copy of the same code. The pd runs are described in their section.

| Bench | Corner | Old CPU (s) | New CPU (s) | Figures that moved, old to new |
|---|---|---|---|---|
| bias | tt | 127.6 | 93.9 | startup_ns 141.42 to 141.08, 222.45 to 222.65, 235.41 to 235.12 (-40, 27, 125 C) |
| refloss | tt | 114.1 | 92.7 | detect_ns 7.7635 to 7.7622, 6.7316 to 6.7319, 5.5291 to 5.5308; margin 6.0333 to 6.0334, 5.2020 to 5.2019, 4.2349 to 4.2354 |
| refloss | ss | 109.3 | 85.3 | detect_ns 10.8886 to 10.8919, 9.3270 to 9.3284, 7.5320 to 7.5335; margin 8.4332 to 8.4362, 7.1815 to 7.1824, 5.7476 to 5.7480 |
| refloss | ff | 111.0 | 87.9 | detect_ns 5.3752 to 5.3783, 4.6826 to 4.6842, 3.9102 to 3.9103; margin 4.1763 to 4.1765, 3.6167 to 3.6168, 2.9924 to 2.9927 |
| retime | tt | 154.7 | 94.5 | retime_margin_before_ps 259.4 to 261.3, after 313.9 to 312.6, line_offset_pct 1.351 to 1.448, power_mw 0.1233 to 0.1236 |
| retime | ss | 160.5 | 106.4 | before 366.6 to 367.4, after 219.1 to 218.1, line_offset_pct 2.042 to 1.802, power_mw 0.1106 to 0.1108 |
| retime | ff | 175.6 | 120.0 | before 192.4 to 190.9, after 314.7 to 319.2, line_offset_pct 3.488 to 3.419, power_mw 0.1494 to 0.1503 |
| pd | tt | 196.9 | 183.8 | offset_ps -2.634 to -2.658, offset_pin_ps -1.264 to -1.290, offset_mon_ps and offset_mon_pin_ps unchanged, hysteresis_ps 0.060 to 0.076, clk_to_q_ps 236.326 to 236.313, tap_skew_ps 1.370 to 1.368 |
| pd | ss | 222.8 | 201.3 | offset_ps -3.549 to -3.562, offset_pin_ps -1.567 to -1.584, offset_mon_ps -1.790 to -1.809, offset_mon_pin_ps -0.379 to -0.401, hysteresis_ps 0.116 to 0.123, clk_to_q_ps 340.119 to 339.676, tap_skew_ps 1.982 to 1.979 |
| pd | ff | 227.3 | 191.7 | offset_ps -1.932 to -1.942, offset_pin_ps -0.934 to -0.933, offset_mon_ps -1.052 to -1.058, hysteresis_ps 0.058 to 0.000, clk_to_q_ps 166.322 to 166.327, tap_skew_ps 0.998 to 1.009 |

Every bound figure stays within a tenth of its margin. The largest moves against that tenth are
retime_margin_before_ps at ff (1.5 ps against 9.2 ps), offset_pin_ps at tt (0.026 ps against 0.17 ps)
and offset_ps at ss (0.013 ps against 0.14 ps). false_flags, loaded_code_errors, early_loads,
code_changes and the retime bench's chosen band and code are unchanged at every corner run. No mismatch
draws change, since no deck gains or loses a device.

### Bias

The start-up run after a 100 ns supply ramp simulates 3 us with a 0.5 ns step cap, and took about 23 s
of the deck's 58 s (a copy of the tt, 27 C deck with `rusage` after each analysis). With a 1 ns cap it
took 10 s and startup_ns moved by 0.2 ns; with 2 ns it took 9 s. We kept 1 ns, which reads startup_ns
to about 1 ns against its 500 ns limit. The run after a 10 us ramp went from a 10 ns to a 20 ns cap;
startup_slow_ns stays 0 at every point. The deck holds .noise, so it keeps the default solver.

### Refloss

The deck's operating point fails Newton and both gmin searches before source stepping finds it, which
took about 4 s of a 36 s run at tt, 27 C. `noopiter gminsteps=0` starts with source stepping at once
(0.3 s). The old runs at ss and ff found their points by dynamic gmin stepping and the new ones by
source stepping, and the figures agree as the table shows. The step cap went from 20 ps to 40 ps (T/62),
which cut the run from 7821 to 5671 points; the 1 ps grid around cycle 20 keeps rin_rise and rin_fall
within 0.03 fs.

### Retime

The bench characterised all four bands' ends to choose its operating point, but it needs only the
lowest band that reaches the period and the bands beside it. It now runs bands 0 and 1 first and bands
2 and 3 only when band 0 falls short of the period. Bands 0 and 1 run first in the same deck as before,
so their delays and the chosen point are unchanged. At 600 MHz band 0 holds the point at every corner
run. The retiming transient's step cap went from T/100 to T/50, the project's cap for delays.

### pd

The offset deck's bisection now closes the bracket with seven coarse runs (no breakpoints around the
test edges), widens it by 1.5 ps each way and finishes with six fine runs, as the monitor bench and the
line fit already do. Side by side at tt the offset deck took 61.1 s against 79.3 s, and at ff 74.3 s
against 93.6 s (the bench's own offsets_cpu_s). The offsets moved by at most 0.026 ps.

The settling deck and its operating-point search got KLU. A copy of the tt settling deck took 109.2 s
with it and 121.0 s without, side by side, but within the whole bench at tt the deck took 119.8 s
against the old 114.7 s, so its gain is within the machine's noise. The settling run's figures
(settle_margin_ps, its rise and fall parts, sample_delay_ps and offset_pin_ref_path_ps) printed the same
as the old bench at tt, ss and ff. The settling deck's bisection keeps its twelve fine runs (see below).

The pd rows of the table are from these runs: tt side by side with the old bench; ss and ff new runs
made after their old ones, not side by side (ff old ran beside an earlier new run with coarse settling
steps, 188.5 s).

## Levers tried and dropped

| Lever | Run | Result |
|---|---|---|
| KLU in the refloss deck | tt, side by side | 149.5 s against 146.6 s old, figures unchanged |
| 50 ps step cap in the bias deck's supply-step run (20 ps) | tt | 19 s to 7 s, but ring_pct at 125 C went from 1.84 to 0.28 %; at 10, 20, 30 and 50 ps it reads 2.95, 1.84, 0.74 and 0.28 %, so the figure follows the step and the cap stays |
| 60 ps step cap in the refloss deck | tt, 27 C deck | 25.4 s against 29.6 s at 40 ps, detect_ns +3 ps, but T/42 is coarser than the project's T/50 |
| Coarse-then-fine bisection in the pd settling deck | tt, ss | at ss the coarse runs put PD's point more than 1.5 ps from the fine one, and all six fine tries read 0, so the bench failed |
| noopiter in the retime bench's operating-point search | tt, op deck | 22.4 s against 20.7 s, the same point to every digit |
| No separate operating-point search in the retime bench | tt, op of the deck | the deck's own op took 18.8 s without the nodesets and 0.2 s with them, against 20.7 s for the search, and at ss -40 C with wcs passives the deck finds no point without it |

## The line bench

The line bench's decks are written by the line characterisation (benches/linechar.py), which the fit
owns, so its levers were not changed here. We tried KLU in a scratch copy of those decks at tt, beside
the new bench: 244.2 s against 224.1 s without it, with every figure the same, so it does not pay there.
Each delay point holds the 8 ps step cap through the 5 ns low half period before the measured edge,
where the line is idle. A coarser cap over that stretch would need a second transient in each point and
was not tried.
