# Sweeps and long runs

Some runs are kept out of sign-off because no row reads them, or because a shorter run gives the same
figures. Each make target below runs the three corners at the corner's own temperature (tt_1v20_27C
at 27 C, ss_1v14_125C at 125 C, ff_1v26_m40C at -40 C) on the schematic and writes to build/sweeps/.
CPU is the user time of the whole `signoff sim` call from `/usr/bin/time -v`. The machine was an
8-core AMD EPYC at 2.45 GHz shared with other jobs, and the same run can vary by up to 40% in CPU time.

## Line sweep

`make line-sweep` runs the line bench with `LINE_SWEEP=1`, one corner after another. On top of what
sign-off measures (band ends, supply sensitivity and power), the master dly_line is swept over the 64
codes of band 1 at a 5 ns period, in three decks that run side by side. The line is the schematic of
dly_elem and tap_buf with the converter's load on every tap. The LSB is the band's mean step over the
eight elements, and the DNL is the worst |step / mean step - 1|.

| Corner | LSB from the ends (ps) | LSB from the sweep (ps) | DNL (LSB) | Worst step | Supply sensitivity (%/%) | Power, 500 MHz (mW) | CPU (s) | Wall (s) |
|---|---|---|---|---|---|---|---|---|
| tt_1v20_27C, 27 C | 2.534 | 2.534 | 0.123 | 55 to 56 | 1.667 | 1.262 | 367 | 176 |
| ss_1v14_125C, 125 C | 4.413 | 4.412 | 0.113 | 59 to 60 | 1.766 | 0.795 | 466 | 218 |
| ff_1v26_m40C, -40 C | 1.550 | 1.550 | 0.147 | 55 to 56 | 1.506 | 2.114 | 223 | 109 |

Every corner is within the LSB budget (3.5 ps at tt, 5 ps at ss) and the DNL budget (0.25 LSB). The
DNL comes from the bow across the band: the first step is 0.11 to 0.13 LSB long and the steps near
code 56 are as much short. The LSB that sign-off prints from the band ends agrees with the sweep's to
0.001 ps. The supply sensitivity misses the 1.2 %/% budget at every corner, as before.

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
at its pins to stay within +-5 ps at 3 sigma about the mean, which it misses.

| Figure | Least | Most | Sigma |
|---|---|---|---|
| MON offset at the pins (ps) | -8.87 | 3.66 | 4.21 |
| PD offset at the pins (ps) | -9.88 | 0.45 | 3.29 |
| MON offset against the line (ps) | -21.36 | -8.53 | 4.60 |
| Tap skew, tap0 after tap8 (ps) | 6.59 | 11.88 | 1.74 |
| Settling margin at 600 MHz (ps) | 247.7 | 328.4 | 23.8 |

Three sigma about the mean spans -14.84 to 10.43 ps, against +-5. One `signoff sim` call with `-j 2`
took 1272 s of CPU and 644 s of wall time.
