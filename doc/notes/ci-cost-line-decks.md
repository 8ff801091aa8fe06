# CPU of the line bench's decks and the monitor's samples

The line bench runs nine times a CI (each corner at -40, 27 and 125 C), and nine more when the fault
band_switch_open reruns its band_overlap row. Each run used to write five decks: the longest band end
alone, the other seven band ends, two supply-sensitivity decks and a power deck. It now writes two, and
takes 13 to 28% less CPU with every figure of a row printed as before. The monitor bench takes one
fine bisection run less per mismatch sample, and the fit's edges deck finds its operating point by
source stepping, some 10 s sooner. Nothing else in the fit's decks, the retime bench's line decks or the
pd bench's decks changed (their deck text was compared with a script, byte for byte).

## What changed

| Bench | Change |
|---|---|
| line | The eight band ends run in one deck, so the deck is loaded and expanded once. With the pause after tap8 rises, the room that the longest point used to size for the other seven saved nothing more. |
| line | The two supply-sensitivity runs and the power run share a second deck. Between runs the deck alters the supplies and the input pulse (`alter @vref[pulse]`), and each run keeps its own threshold, period and stop. |
| line | The input's first edge is at 0.1 ns instead of 0.5 ns, as in the fit. The line sits at its operating point until then. |
| line | The power run caps its step at T/100 (20 ps) instead of 8 ps. It averages the supply current over two periods, and the mean moved by 0.13% at most. |
| monitor | Eight coarse runs and a 0.75 ps margin instead of seven and 1.5 ps, then five fine runs instead of six. The last bracket is 0.0615 ps wide either way. |
| edges deck (model and loop benches) | `noopiter gminsteps=0`: source stepping from the start, in place of Newton and dynamic gmin stepping. |

Each line deck still computes its own operating point for each run, so every point starts from the
circuit at rest exactly as before. The band ends read the same to 0.01 ps (the last digit of
line_table.txt), and the order of the points in the deck does not show in them.

## CPU seconds

Every run is `signoff sim signoff/dabtap.toml BENCH --corner C -j 1` under `/usr/bin/time`, user plus
system. The old side is a detached worktree of c962476 (main) and the new side is worktree lines, each
pair run at the same time. The machine was loaded by other runs, so the old line bench took between
166 s (alone, earlier) and 232 s at tt.

| Bench, corner | Old | New | Commit |
|---|---|---|---|
| line, tt_1v20_27C | 232.0 | 165.9 | 80fd820 |
| line, ss_1v14_125C | 225.3 | 188.7 | 80fd820 |
| line, ff_1v26_m40C | 206.2 | 180.1 | 80fd820 |
| monitor, ss_1v14_125C, 3 samples | 86.0 | 84.3 | 80fd820 |

A copy of the tt, 27 C power run took 11.7 s at 8 ps and 6.1 s at 20 ps side by side. Per deck (sum
over the three temperatures):

| Deck | tt old | tt new | ss old | ss new | ff old | ff new |
|---|---|---|---|---|---|---|
| band ends | 171.4 (25.8 + 145.6) | 127.6 | 157.9 | 148.7 | 137.1 | 136.1 |
| supply sensitivity and power | 58.0 (28.8 + 29.2) | 35.8 | 64.9 | 37.4 | 66.0 | 40.8 |

The three runs above are a CI's nine line points, which took 663 s and now 535 s on this load, about
2 CPU-minutes less. The fault's nine reruns run the same decks, less a lock run where a band gap leaves
no lock code, and should save as much. The fault was not run.

The monitor's CPU moved within the noise of the load. A sample now takes 11770 accepted time points
instead of 12816 (nominal ss_1v14_125C deck, counted with `length(time)` after each run), 8% fewer,
which at 30 samples is about 50 s a CI.

## Figures

Line bench, every row figure, old and new (the runs of the table above, extracted dly_elem, every other
block from its schematic):

| Corner, temperature | delay_min_ns | delay_max_ns | band_overlap_min_pct | lsb_ps | supply_sensitivity | power_mw old, new |
|---|---|---|---|---|---|---|
| tt, -40 | 1.0785 | 5.8782 | 27.42 | 3.086 | 0.358 | 1.907, 1.908 |
| tt, 27 | 1.0372 | 5.5249 | 27.72 | 2.907 | 0.232 | 2.027, 2.029 |
| tt, 125 | 0.9791 | 4.9336 | 28.43 | 2.606 | 0.253 | 2.260, 2.262 |
| ss, -40 | 1.3390 | 7.6769 | 27.57 | 4.094 | 0.637 | 1.496, 1.496 |
| ss, 27 | 1.3049 | 7.1486 | 27.87 | 3.805 | 0.693 | 1.574, 1.574 |
| ss, 125 | 1.2484 | 6.3659 | 28.58 | 3.386 | 0.844 | 1.733, 1.733 |
| ff, -40 | 0.8447 | 4.3583 | 27.29 | 2.257 | 0.018 | 2.589, 2.591 |
| ff, 27 | 0.8089 | 4.1078 | 27.64 | 2.138 | 0.086 | 2.766, 2.769 |
| ff, 125 | 0.7607 | 3.6276 | 28.45 | 1.896 | 0.044 | 3.163, 3.167 |

Every figure but power_mw printed the same old and new, the sign of the supply sensitivity too. No row
holds the line's power, which moved by at most 0.004 mW (0.13%). In
line_table.txt two band ends moved by 0.01 ps (tt, band 0 code 63 at -40 C and band 2 code 63 at
125 C; ff, band 2 code 63 at 27 C).

Monitor bench at ss_1v14_125C, three mismatch samples (seeds 1 to 3), extracted dly_elem:

| Sample | offset_mon_ps old, new | offset_mon_pin_ps old, new | hysteresis_mon_ps | clk_to_q_mon_ps |
|---|---|---|---|---|
| 1 | -3.349, -3.331 | -0.932, -0.915 | 0.061, 0.121 | 337.804, 337.709 |
| 2 | 5.748, 5.759 | 3.216, 3.227 | 0.063, 0.062 | 332.333, 332.645 |
| 3 | -4.231, -4.243 | -1.813, -1.826 | 0.061, 0.062 | 336.117, 336.104 |
| sigma of offset_mon_pin_ps | | 2.686, 2.693 | | |

The offsets moved by at most 0.018 ps, which is the last bracket's width and less. The hysteresis of
sample 1 moved by one bracket width (0.06 ps), and clock-to-q by up to 0.3 ps, since its run sits 20 ps
from the decision points found. The nominal run at ss (`--samples 0`) gave -1.798 and -0.383 ps
against -1.810 and -0.395 ps. The monitor was not run at tt or ff, where CI does not run its row.

## What we tried and left

| Lever | Run | Result |
|---|---|---|
| A coarser step through the falling edge and the idle low pulse of each line point, 8 ps after the rising input edge | ends deck at tt, 27 C | About 60% of the band ends' time points come before the rising input edge, so this was the largest lever in sight. ngspice-45 reads tmax from the analysis at each resume, and breakpoints every 8 ps would give some four steps per interval. An XSPICE triangle source whose corners are temporary breakpoints held the step to 8 ps without cutting the order, but with `noopiter` its operating point crashed ngspice in dynamic gmin stepping (a heap error), and with spice3 gmin stepping the run stopped on "timestep too small" where the source's frequency changed. Dropped. |
| First edge at 0.1 ns alone | ends deck at tt, 27 C | The same delays to 0.001 ps and no CPU change we could see (the idle steps before the edge converge at once). Kept with the merge, where it costs nothing. |
| A shorter fine window after MON's test edge (150 or 250 ps instead of 400 ps) | monitor, ss nominal | 19 to 26% fewer points, but MON's pins cross some 300 ps after the source edge at ss, so the window ended before the decision. A history's decision point moved by up to 0.07 ps, and the offsets by up to 0.043 ps. |
| A later start of the fine window (30, 100 or 150 ps after the source edge instead of 60 ps ahead) | monitor, ss nominal | 18 to 29% fewer points. From 30 ps the after-0 point moved by 0.054 ps, since the kit buffers that drive the taps switch at the source edge. From 150 ps the line-node offset moved by 0.17 ps, as the line nodes cross 116 ps after the source edge at ss and 86 ps at tt. |
| Seven coarse runs, 0.75 ps margin, five fine runs | monitor, ss nominal | Offsets moved 0.019 and 0.020 ps, but the last bracket is 0.076 ps wide. The eighth coarse run costs about 400 points and keeps the 0.06 ps bracket. |

## The edges deck

We ran the edges deck of the model bench (tt_1v20_27C, 48 cycles of 500 MHz, deck of run fits/old-tt2)
alone with `rusage all`. Of 122.5 s of analysis, 10.7 s went to the operating point: Newton failed, then
dynamic gmin stepping took 1853 iterations in all. The transient took 5554 points and 22470 iterations,
four a point, and 87% of its time was spent loading the devices; factoring and solving took 9%. The step
is held at T/100 nearly everywhere, and its cycles and step cap stay as the fit left them (see the
note on the line fit's CPU in CI).

Source stepping from the start (`noopiter gminsteps=0`) found the operating point in 113 to 152
iterations and 0.5 to 0.75 s at the three corners, against 5.7 to 8.4 s, and every node voltage
within 3 uV (tt), 32 uV (ff) and 0.16 mV (ss) of the old point. Whole decks with the option, run beside
the stored decks of the fit's runs (fits/old-tt2 as above, fits/new-ss, fits/old-ff):

| Delay (ps) | tt old | tt new | ss old | ss new | ff old | ff new |
|---|---|---|---|---|---|---|
| ref_buf_s | 56.894 | 56.894 | 74.676 | 74.676 | 44.673 | 44.674 |
| tap_buf_s | 121.333 | 121.333 | 169.209 | 169.209 | 89.544 | 89.543 |
| divider_s | 317.108 | 317.108 | 441.233 | 441.233 | 227.753 | 227.719 |
| master_line_s | 2571.933 | 2571.932 | 2535.299 | 2535.299 | 2568.992 | 2568.990 |
| replica_line_s | 2572.027 | 2572.026 | 2536.110 | 2536.109 | 2569.317 | 2569.316 |

The line delays moved by at most 0.0013 ps and the divider's by 0.034 ps at ff. The ff stored deck is
from the starting commit's tree, whose circuits equal main's. The deck's analysis took 91.0 s against
122.5 s at tt and 95.2 s against 91.4 s of CPU at ss, on a load that changed by more than the 10 s
saved, so the saving is the operating point's 7 to 10 s of each of the six edges runs a CI, about one
CPU-minute. The model and loop benches themselves were not run with it.

## Not run

The fault band_switch_open, the model and loop benches, and the pd bench were not run. The pd bench's
decks did not change, and of the model and loop benches' decks only the edges deck's options did. The monitor ran only at ss_1v14_125C with three samples, and the line bench with
no 64-code sweep (`LINE_SWEEP=1`), whose decks are unchanged but for the first edge.
