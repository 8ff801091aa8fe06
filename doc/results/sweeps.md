# Sweeps and long runs

Some runs are kept out of sign-off because no row reads them, or because a shorter run gives the same
figures. Each make target below runs the three corners at the corner's own temperature (tt_1v20_27C
at 27 C, ss_1v14_125C at 125 C, ff_1v26_m40C at -40 C) and writes to build/sweeps/. Each section
names the netlist that it ran on.
CPU is the user time of the whole `signoff sim` call from `/usr/bin/time -v`. The machine was an
8-core AMD EPYC at 2.45 GHz shared with other jobs, and the same run can vary by up to 40% in CPU time.

## Line sweep

`make line-sweep` runs the line bench with `LINE_SWEEP=1`, one corner after another. On top of what
sign-off measures (band ends, supply sensitivity and power), the master dly_line is swept over the 64
codes of band 1 at a 5 ns period, in three decks that run side by side. The LSB is the band's mean step
over the eight elements, and the DNL is the worst |step / mean step - 1|.

The runs below are on the drawn element, extracted (`make extract`, fingers folded), with the shielded
and resized fine bank of commit f8abdfc; tap_buf, pin_dummy and bias_gen are schematics. CPU is the sum
of the ngspice runs' own CPU times.

| Corner | LSB from the ends (ps) | LSB from the sweep (ps) | DNL (LSB) | Worst step | Supply sensitivity (%/%) | Power, 500 MHz (mW) | CPU (s) |
|---|---|---|---|---|---|---|---|
| tt_1v20_27C, 27 C | 2.916 | 2.918 | 0.050 | 7 to 8 | 0.231 | 1.651 | 414 |
| ss_1v14_125C, 125 C | 3.397 | 3.397 | 0.081 | 15 to 16 | 0.843 | 1.384 | 435 |
| ff_1v26_m40C, -40 C | 2.264 | 2.265 | 0.054 | 61 to 62 | 0.025 | 2.146 | 459 |

Every corner is within the LSB budget (3.5 ps at tt, 5 ps elsewhere) and the DNL budget (0.25 LSB).
The first drawing, before the fine plates were shielded, gave 0.467 LSB at ff_1v26_m40C
(doc/notes/line-dnl-extracted.md). The sweep before the element was starved (schematic, unstarved
element) gave 0.12 to 0.15 LSB.

## Retime, long sequence

`make retime-long` runs the retime bench with `RETIME_SEQUENCE=long` at 600 MHz. The replica dly_line
(schematic of dly_elem and tap_buf) is steered through logic_io and rep_retime (schematics) from reset
at code 0: the warm start to the operating point, a spread of k = 3 and back, and the band change. The
logic's outputs move at the clk_div8 cadence, which makes 105 reference cycles.

| Corner | Band, code | Before (ps) | After (ps) | Wrongly loaded codes | Early loads | Code changes | CPU (s) | Wall (s) |
|---|---|---|---|---|---|---|---|---|
| tt_1v20_27C | 0, 35 | 235.3 | 325.2 | 0 | 0 | 74 | 491 | 491 |
| ss_1v14_125C | 0, 7 | 333.2 | 258.0 | 0 | 0 | 80 | 464 | 464 |
| ff_1v26_m40C | 1, 39 | 173.9 | 407.6 | 0 | 0 | 104 | 470 | 470 |

Sign-off runs the short sequence. It leaves reset at the operating point and moves the logic's outputs
every second reference cycle, so it makes the same three locked updates in 24 cycles. Both margins come
from the locked updates, because the warm start is made with the line at its shortest and has more
room. The two sequences agree within 0.7 ps.

| Corner | Before, short and long (ps) | After, short and long (ps) | CPU, short and long (s) |
|---|---|---|---|
| tt_1v20_27C | 235.6, 235.3 | 324.7, 325.2 | 133, 491 |
| ss_1v14_125C | 333.8, 333.2 | 257.3, 258.0 | 135, 464 |
| ff_1v26_m40C | 174.1, 173.9 | 407.4, 407.6 | 144, 470 |

No run of either target failed.

## Sign-off benches

One run of each sign-off bench at each point, one `signoff sim` call a run with `-j 1`, and at most
three calls at a time. The line and refloss benches run at -40, 27 and 125 C at each corner, and retime at the
corner's own temperature.

| Bench | Corner | CPU at -40, 27, 125 C (s) | Wall at -40, 27, 125 C (s) |
|---|---|---|---|
| line | tt_1v20_27C | 80, 63, 59 | 83, 64, 60 |
| line | ss_1v14_125C | 107, 76, 95 | 110, 76, 96 |
| line | ff_1v26_m40C | 70, 59, 52 | 73, 60, 52 |
| refloss | tt_1v20_27C | 21, 24, 23 | 21, 24, 23 |
| refloss | ss_1v14_125C | 25, 22, 25 | 25, 22, 25 |
| refloss | ff_1v26_m40C | 22, 22, 24 | 22, 22, 24 |
| retime | tt_1v20_27C | 133 | 133 |
| retime | ss_1v14_125C | 135 | 136 |
| retime | ff_1v26_m40C | 144 | 144 |

The nine line runs take 661 s, the nine refloss runs 207 s and the three retime runs 412 s, which is
21.3 minutes of CPU. The line run at ss_1v14_125C, 125 C took 66 s in an earlier run of the same
decks at a quieter time.

## pd bench over mismatch

`make pd-mismatch` runs the pd bench (benches/pd.py) over ten fixed-seed mismatch samples at
ss_1v14_125C, 125 C, on the schematic, through benches/pd_mismatch.toml. Its row asks the MON offset
at its pins to stay within +-5 ps at 3 sigma about the mean, which it misses. This run has one pin
set on every tap (design review R3-2) and the starved element with its bias_gen as the next element
on each line node, with the schematics of the tree at the start of the run (build/sweeps/pd-mismatch).

| Figure | Least | Most | Sigma |
|---|---|---|---|
| MON offset at the pins (ps) | -6.19 | 8.37 | 4.13 |
| PD offset at the pins (ps) | -12.28 | 5.63 | 5.99 |
| MON offset against the line (ps) | -9.11 | 7.43 | 5.31 |
| Tap skew, tap0 after tap8 (ps) | -1.66 | 6.16 | 2.64 |
| Settling margin at 600 MHz (ps) | 291.1 | 369.3 | 22.4 |

Three sigma about the mean (0.36 ps) spans -12.02 to 12.73 ps, against +-5. The run was pinned to
one core and took 2070 s of CPU and 2132 s of wall time.

## Replica line: tap spacing and supply ripple

The rows tap_spacing and supply_ripple are now judged by `signoff run` in CI, with the master as a
real line on its own bias pair (README, Results). The runs below are the earlier record, from a side
configuration outside CI, with one shared bias and the master stood in by one element. They drove the
replica dly_line through ref_buf at the codes that put its tap0-to-tap8 rise at 2.5 ns, found by the
bench at the corner, on the drawn element, extracted (commit d561d7e, `signoff sim -j 1`), with every
other block a schematic, three corners at their own temperature. Their CPU was not recorded, because
the machine ran the CI and the full loop runs beside them.

Tap spacing, worst |spacing - mean| / mean over the eight bins, 30 fixed-seed mismatch samples each, and
each bin's error in the run without mismatch (build/sweeps/taps/):

| Corner | Codes (band, r) | Without mismatch (%) | Bins 1 to 8 without mismatch (%) | 30 samples, least and worst (%) |
|---|---|---|---|---|
| tt_1v20_27C | 1, 143 | 2.47 | +1.00 -1.05 -0.52 -0.49 -0.42 -0.48 -0.51 +2.47 | 1.73, 4.44 |
| ss_1v14_125C | 0, 380 | 3.04 | +0.62 -1.41 -0.00 -1.13 +0.04 -1.16 -0.00 +3.04 | 1.68, 4.56 |
| ff_1v26_m40C | 1, 362 | 3.08 | +1.34 -1.54 -0.80 -0.72 +0.09 -0.73 -0.72 +3.08 | 1.62, 4.60 |

The limit is 8%. On the schematic with the wiring estimate, bin 1 was the longest (+1.4 to +2.1%) and
the worst samples 3.85 to 4.61%. On the drawn element bin 8, from tap7 to tap8, is the longest. The
last element drives a dummy gate load in dly_line that was sized to match the schematic element's
input, and it has not been sized again against the drawn element; that is left for the next change to
dly_line.

Supply ripple, the last tap's rising edge against the reference source's edge, peak to peak over one
100 ns period of a 10 mV peak-to-peak 10 MHz sine on the IP's supply, codes held by rep_retime, after 70
ns of settling; the floor is the same figure over a quiet 100 ns window of the same run
(build/sweeps/ripple/):

| Corner | Codes (band, r) | Peak to peak (ps) | Floor (ps) |
|---|---|---|---|
| tt_1v20_27C | 1, 143 | 11.92 | 0.50 |
| ss_1v14_125C | 0, 380 | 23.00 | 0.83 |
| ff_1v26_m40C | 1, 362 | 8.18 | 0.32 |

The limit is 30 ps. On the schematic with the wiring estimate the same runs gave 12.43, 23.65 and 8.66 ps.
Before the element was starved, the review of the first loop estimated this figure
at about 47 ps at the slow corner, cold, from two line runs at +-5 mV (design review R3-1).
