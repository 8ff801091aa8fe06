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
over the eight elements, and the DNL is the worst |step / mean step - 1|. Besides the three corners at
their own temperatures, the target also runs the slow corner at -40 C and the fast corner at 125 C,
because the switches of bits 0 to 4 have up to 12% more RC than bit 5's and the DNL had only been
swept at each corner's own temperature.

The runs below are on the drawn element with its vdd and vss straps (doc/notes/line-rails.md),
extracted with `make extract` and its fingers folded; tap_buf, pin_dummy and bias_gen are schematics.
Each is the command of its make target with its own output folder, run on commit e7b95e9 with the
straps, the ten-tile rep_line and the switch comments added, and the line bench's netlists and code
otherwise as committed. Each call was pinned to one core, so its three sweep decks shared it. CPU is
the user time of the call and wall its elapsed time, on the 8-core Intel Xeon at 2.0 GHz shared with
other jobs.

| Corner | LSB from the ends (ps) | LSB from the sweep (ps) | DNL (LSB) | Worst step | Supply sensitivity (%/%) | Power, 500 MHz (mW) | CPU (s) | Wall (s) |
|---|---|---|---|---|---|---|---|---|
| tt_1v20_27C, 27 C | 2.911 | 2.912 | 0.074 | 47 to 48 | 0.234 | 1.876 | 540 | 543 |
| ss_1v14_125C, 125 C | 3.391 | 3.390 | 0.075 | 1 to 2 | 0.844 | 1.588 | 642 | 645 |
| ff_1v26_m40C, -40 C | 2.260 | 2.261 | 0.066 | 47 to 48 | 0.024 | 2.416 | 543 | 546 |
| ss_1v14_125C, -40 C | 4.097 | 4.079 | 0.155 | 31 to 32 | 0.634 | 1.364 | 712 | 716 |
| ff_1v26_m40C, 125 C | 1.898 | 1.899 | 0.129 | 31 to 32 | 0.041 | 2.974 | 493 | 496 |

Every run is within the DNL budget (0.25 LSB), and every LSB is within its corner's budget (3.5 ps at
tt, 5 ps elsewhere). The slow corner at -40 C has the largest LSB (4.1 ps) and the largest DNL. Note
that `signoff sim` judges the typical-only LSB row (3.5 ps) at whatever corner it is given, so the
slow cold run exits 1 on that row although its own budget is met.

The straps cost part of that DNL. They add 0.17 fF to bit 5's bottom plate and 0.04 fF to bit 4's
(doc/notes/layout-rail-straps.md), which takes weight off those bits against the smaller ones. At the
slow corner at -40 C, on the same tree with the element drawn before the straps, the sweep gave a DNL
of 0.093 LSB, also at 31 to 32 (-0.093 there against -0.155 with the straps), with an LSB of 4.087 ps
(675 s of CPU). The carry into bit 4 moved from +0.001 to -0.031. At the fast corner at 125 C the
same step is +0.129 with the straps, which move it down, so it was probably larger before them; that
run was not made.

### Before the straps

These runs are on the drawn element of commit f8abdfc, before the straps and before bias_gen gave each
line its own bias pair. CPU is the sum of the ngspice runs' own CPU times, on an 8-core AMD EPYC at
2.45 GHz.

| Corner | LSB from the ends (ps) | LSB from the sweep (ps) | DNL (LSB) | Worst step | Supply sensitivity (%/%) | Power, 500 MHz (mW) | CPU (s) |
|---|---|---|---|---|---|---|---|
| tt_1v20_27C, 27 C | 2.916 | 2.918 | 0.050 | 7 to 8 | 0.231 | 1.651 | 414 |
| ss_1v14_125C, 125 C | 3.397 | 3.397 | 0.081 | 15 to 16 | 0.843 | 1.384 | 435 |
| ff_1v26_m40C, -40 C | 2.264 | 2.265 | 0.054 | 61 to 62 | 0.025 | 2.146 | 459 |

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

`make pd-mismatch` runs the pd bench (benches/pd.py) over 30 fixed-seed mismatch samples (seeds 1 to
30) at ss_1v14_125C, 125 C, through benches/pd_mismatch.toml. Its rows ask for a sigma of at most
3.2 ps on MON's offset against the line and a settling margin of at least 0 in every sample. The run
below is on the tree after commit e7b95e9 with the enlarged arbiter (doc/notes/pd-msff-offset-mismatch.md),
the dly_elem extraction then in build/layout (drawn from the working tree, with the rail straps in
progress) and every other cell a schematic, called as
`signoff sim benches/pd_mismatch.toml pd --corner ss_1v14_125C -j 3 --out build/sweeps/pd-mismatch`
(the make target without its extract step and with three cores).

| Figure | Mean | Sigma | Least | Most |
|---|---|---|---|---|
| MON offset against the line (ps) | -2.63 | 3.68 | -8.33 | 5.74 |
| MON offset at the pins (ps) | -0.93 | 2.20 | -4.13 | 5.46 |
| MON's tap skew, tap0 after tap8 (ps) | 1.70 | 3.11 | -6.15 | 6.16 |
| PD offset against the line (ps) | -3.40 | 4.68 | -15.23 | 4.90 |
| PD offset at the pins (ps) | -1.38 | 2.52 | -5.02 | 5.27 |
| Settling margin at 600 MHz (ps) | 426.9 | 19.8 | 388.8 | 462.8 |

The sigma row is missed (3.68 ps against 3.2), and the settling row is met in every sample. At the
pins MON's sigma fell from 4.13 ps (ten samples, old arbiter) to 2.20 ps. What is left against the
line is mostly the tap skew, which comes from the two tap buffers and does not depend on pd_msff. MON's
tap skew is the difference of its pin and line offsets in each sample, and is not correlated with
the pin offset (0.07 over the 30 samples). The run took 9352 s of CPU and 56 minutes of wall time on
three cores, 239 to 381 s of CPU a sample.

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
