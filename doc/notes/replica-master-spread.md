# Replica-to-master spread on the IP's bias

Once the master locks, the replica search looks for the replica's crossing in the window
[8(A-2), 8(B+2)] around the master's dither codes A and B = A + 1. That is 20 element LSBs each side of
the dither centre 8A + 4. With identical lines the crossing would lie within 4 LSBs of the centre.
Every picosecond by which the replica's tap0-to-tap8 delay differs from the master's at the same codes
moves the crossing by 1/LSB words, and the monitor's own offset moves it further. When the crossing
falls outside the window, search_failed is set and the search is retried, and rep_valid never rises.
Design review R5-13 put that spread near 14 ps sigma, an estimate made when both lines shared one bias
pair. Since then each line has its own mirror branch in bias_gen. This note measures the spread with
both lines on the IP's own bias, over mismatch samples.

## The bench

`make spread` runs benches/spread.py through benches/spread.toml, outside CI, at each corner. It runs
once without mismatch and then over 30 mismatch samples with signoff's fixed seeds, one ngspice thread
a run. The summary lands in build/sweeps/spread/CORNER.md. `SPREAD_CORNERS` and `SPREAD_SAMPLES` narrow
the run.

The deck is dabtap_top's analog part: ref_buf, one bias_gen with a pair for each line, both whole
lines, PD, HC and MON, every tap's pin set and the converter's load. The divider and the loss detector
are left out, and the loads that ref_buf's branches are sized for stand in for them. rep_retime's window
inputs are stood in by pin_dummy, as in the taps bench. Both lines sit on the same band and code, the
replica at word 8 x code, so each of its elements is on the master's code. The bench prints the
replica's delay less the master's on rising edges (the edges the monitor and PD compare) in two
cases:

| Corner | Lock case (loop bench, 500 MHz, lower dither code) | Band-top case (band 0 code 60) |
|---|---|---|
| ff_1v26_m40C | band 1 code 17, 2.0 ns | 2.0 ns |
| tt_1v20_27C | band 0 code 40, 2.0 ns | 2.45 ns |
| ss_1v14_125C | band 0 code 28, 2.0 ns | 2.85 ns |

The band-top periods put the master between codes 60 and 61, as in the logic case
band_top_fast_replica. The bench fails when the master at a case's code lies more than 8% from the
period.

Cases at the same period share one transient. The lines start at the first case's codes and run nine
periods, of which edges 5 to 7 are read. Each later case then runs six periods after a code change, of
which the last three whole edges are read. The run without mismatch also reads each case's code above
and then its code again, after 30 periods of settling. From these it gives the replica's element LSB as
an eighth of its step, taken against the mean of the two readings at the code, so that the creep of the
line cancels. `python3 benches/spread.py summary` combines the runs into mean, sigma and worst sample,
in picoseconds and in element LSBs, together with the window figures below. The bench fails when the
difference moves by more than 1 ps over a phase's three edges, and the summary fails when a run is
missing, garbled or repeats a seed.

## Results

Every figure here comes from the extracted element with every other block a schematic, on branch spread
at commit 0c29424 (the bench as merged), with `signoff sim benches/spread.toml spread --corner
ff_1v26_m40C -j 1`, once with `--samples 0` and once with `--samples 30`, and the summary step of `make
spread`. CPU is user plus system seconds of each signoff run, one ngspice thread, beside other jobs on
this 8-core machine.

| Run | Samples | CPU (s) | Wall (s) |
|---|---|---|---|
| ff_1v26_m40C without mismatch | 0 | 243 | 270 |
| ff_1v26_m40C | 30 | 1935 | 1946 |

An earlier run of the same bench at ff read the same sigma (36.3 ps); its folders, and those of a run at
ss, were lost with the machine before they were recorded, so only ff is reported here.

The spread is the replica's tap0-to-tap8 delay less the master's. A positive value means a slower
replica, whose crossing then lies below 8 x the master's crossing code.

| Case | Codes | No mismatch (ps) | LSB (ps) | Mean (ps) | Sigma (ps) | Worst sample (ps) | Sigma (LSB) | Worst (LSB) |
|---|---|---|---|---|---|---|---|---|
| lock | band 1 code 17, 500 MHz | +0.19 | 2.282 | +14.84 | 36.34 | +87.02 (seed 13) | 15.92 | +38.13 |
| top | band 0 code 60, 500 MHz | +0.20 | 2.169 | +14.13 | 35.18 | +82.89 (seed 13) | 16.22 | +38.21 |

The most negative sample is seed 28 (-68.36 and -67.59 ps). The two cases track each other within
4 ps on every seed, so the spread is a property of the part, not of the code.

With both lines on the same codes and no mismatch, the replica reads 0.2 ps longer than the master at
ff. The two lines differ only in their loads (MON against PD and HC, and rep_retime's inputs).

The spread is more than twice the review's estimate. A scratch run showed where it comes from. This
run is not in the project. It used the bench's deck at ff with the replica line moved onto the
master's pair, so that every device, and with it every mismatch draw in deck order, stayed the same.
On the same seeds 1 to 10, the spread fell from 25.5 ps sigma to 5.0 ps sigma, and the two sets of
samples are uncorrelated (-0.18). So the elements and tap buffers of both lines give about 5 ps. The
rest, about 35 ps of the 36.3 ps sigma over 30 samples, comes from the two mirror branches of bias_gen
that each line now has on its own. Their diodes are small (xn3 is 2.125 x 0.7 um and xp4 is
6 x 0.2 um, each an eighth of the element's starving device), and the rising edge moves about 5 ps/mV
with vbn (design review R5-6). The earlier estimate took bias_gen's mismatch as common to both lines.
That held with one shared pair, but no longer holds with a pair for each line.

## What it means for the replica search

The crossing lies (spread + monitor offset)/LSB words from 8 x the master's crossing code, and that
point lies anywhere within 4 LSBs of the dither centre. We take the monitor's offset against the line
as 3.7 ps sigma. That is the ss figure of the monitor bench (design review R6-1), since no other corner
has been measured. It adds in quadrature. The window figures in the table are:

- how many combined sigmas the window's 20 LSBs reach beyond the mean, with the crossing at the
  dither centre and at the worst placement (16 LSBs left),
- the share of parts whose crossing falls outside the window, taking the error as normal and the
  placement as even,
- the half-window about the dither centre that covers 4.5 combined sigmas beyond the mean at the
  worst placement.

| Window about the dither centre | Case | Sigmas beyond the mean, centre | Worst placement | Parts outside | Half-window for 4.5 sigma (LSB) |
|---|---|---|---|---|---|
| 20 LSBs (two master codes, the logic before) | lock | 0.84 | 0.59 | 25.3% | 83 |
| 20 LSBs | top | 0.83 | 0.58 | 26.0% | 84 |
| 84 LSBs (ten master codes, the logic now) | lock | 4.84 | 4.59 | 0.00% | 83 |
| 84 LSBs | top | 4.75 | 4.51 | 0.00% | 84 |

So one part in four would have failed its search with the old window. The logic's window is now ten
master codes beyond the pair (doc/notes/logic-rep-valid.md), which the summary reads as 84 LSBs about
the centre. The rows for 20 LSBs are the summary of commit 0c29424, and those for 84 LSBs the same runs summarised again by the bench on main after the window change.

The sample means (+14.8 ps at ff) lie within about two standard errors (36.3/sqrt(30) = 6.6 ps) of the
0.2 ps without mismatch. They may well be a property of these 30 seeds and not a real offset. The
window figures use the sample mean, which errs on the side of a wider window. Taken at a zero mean,
the ff lock case needs 4.5 x 36.5 = 164 ps, which is 72 LSBs, plus 4, so 76 LSBs.

## Checks on the method

The following runs were scratch runs of the same deck with one case, at ff_1v26_m40C, lock codes, on
seeds 1 and 2. They are not in the project.

| Check | Seed 1 (ps) | Seed 2 (ps) | CPU per run (s) |
|---|---|---|---|
| T/50, edges 5 to 7 | -8.44 | +5.82 | 21 to 22 (12 periods) |
| T/100, edges 5 to 7 | -11.96 | +7.87 | 25 (12 periods) |
| T/200, edges 5 to 7 (the bench) | -11.54 | +7.55 | 24 to 27 (8 periods) |
| T/400, edges 3 to 5, against T/200 edges 3 to 5 | -11.54 / -11.40 | +7.40 / +7.46 | 41 to 44 (7 periods) |
| T/200, edge 38 of a 40-period run | -11.69 | +7.81 | 119 to 121 |
| band-top case run alone for 30 periods, edge 28, against the bench after its code change | -12.12 / -12.12 | +8.03 / +7.84 | 92 to 97 |

At T/100 the difference moved by up to 1 ps from edge to edge, and at T/50 it read up to 3 ps off
with 2 ps of noise. At T/200 and T/400 the readings agree to 0.15 ps, so the bench uses T/200. Without
mismatch both lines' edges coincide and every bound reads the same difference to 0.01 ps, so a run
without mismatch cannot show this.

Each line creeps by about 40 ps over 80 ns after the operating point, and the difference grows with
it. The bench's short phases read the difference 1.3 and 3.3% short of its value at 80 ns. The sigmas
above are therefore likely to be about 2 to 3% low. After a code change the difference settles within
two edges, apart from that creep, as the band-top row shows.

## Not run

- Only ff_1v26_m40C, the corner with the smallest LSB, was run to the end and recorded; tt and ss were not.
- No corner other than ff had the shared-pair decomposition run.
- The monitor's offset at ff and tt is taken from the ss figure.
- The logic cases take the measured sigma: mid_band_monitor_offset_ff at -3.5 x 36.5 ps and
  band_top_fast_replica at 3.5 x 36.5 ps fast both pass with the wider window (logic bench at commit
  07f281d).
- The mirror branches were not resized, and no trim was tried.
