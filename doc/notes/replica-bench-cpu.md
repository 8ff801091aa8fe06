# Taps bench: where the CPU time goes, and the bias creep

The taps bench now runs in CI (bench `taps` in signoff/dabtap.toml), and the tap_spacing row takes 30
mismatch samples at each of its three corners from it. Since the master line went onto its own bias
pair, the deck holds the real master dly_line with its detectors and pin sets. A sample of the bench as
it stood took about 100 s of CPU at ss_1v14_125C and 125 to 180 s at tt and ff. It now takes 80 to 105 s
at every corner. The 15 s a sample we aimed at is far off, and on the way we found that the bench read a
line whose bias had not settled, so it chose a replica word two to four above the settled one at ss.

Every figure here comes from `signoff sim signoff/dabtap.toml taps --corner NAME`, or the same call on
a copy of an earlier version of the scripts, on the drawn element's extraction with every other block a
schematic, on the working tree of issue 15 over commit bef1bd5. The machine is the shared 8-core one
with a load average near 9, so CPU times carry perhaps 20% of noise. CPU is the user and system time
of the whole `signoff sim` call from `/usr/bin/time -v`, divided by the samples, unless a row says
ngspice (the bench's own cpu_s line). The run folders are under build/taps/.

## The bias creep

bias_gen's starving biases take about 100 ns to settle after the operating point, as its comment says.
A run at ss without mismatch held r at 380 and read every edge for 100 ns. The line grew from 2492.8 ps
on the first edge to 2499.5 ps at 15 ns, 2506.5 ps at 40 ns and 2510.1 ps at 97 ns, with a time
constant near 25 ns. A word is 3.2 ps at ss, so a search that reads the line between 15 and 30 ns
chooses a word up to three above the one the settled line would. The spacing errors of a given word
moved by no more than 0.05 points from the second edge on, so only the choice of word depends on the
time of reading.

The runs below hold the line at the seed word for 100 ns before the search (a copy of the bench with
SETTLE at 40 periods), to give the word that a settled line takes.

| Corner, no mismatch | Bench as it stood: r, worst bin | Search from 15 ns: r, worst bin | Bench now: r, worst bin | Settled 100 ns: r, worst bin |
|---|---|---|---|---|
| ss_1v14_125C | 380, 2.944 % | 380, 2.951 % | 377, 3.403 % | 377, 3.366 % |
| tt_1v20_27C | 142, 2.398 % | 143, 2.302 % | 142, 2.442 % | 141, 2.520 % |
| ff_1v26_m40C | 359, 2.330 % | 360, 3.003 % | 359, 2.352 % | 358, 2.421 % |

With mismatch at ss, the settled runs chose r 371 and 373 for samples 1 and 2 (worst bins 2.617 and
3.194 %), where the bench as it stood chose 373 and 376 and the bench now chooses 371 and 372.

The creep matters for the band too. At tt, band 0's last word (r 488) is read last in every sample, and
its settled estimate came to 2494.4 and 2490.2 ps for samples 1 and 2, 6 to 10 ps short of the period,
where the bench as it stood read 2460.7 and 2457.0 ps at the start of its search.

## How a sample runs now

The deck starts at the corner's seed word (SEEDS in benches/taps.py, from the runs without mismatch),
and the line runs there for seven periods. Three of its edges, at about 4.6, 9.6 and 14.6 ns, give
the creep's curve as a decaying exponential, and the search judges every word by the delay it will
settle at (the reading plus what the curve has still to add at the reading's time). At ss without
mismatch the curve put the settled delay at 2509.5 ps against the 2510.1 ps read at 97 ns. At tt and
ff it falls about 2.5 ps short of the settled runs, so the bench there still chooses one word above.

The search reads the seed on the last edge of the settling, makes its first guess from the seed's
distance to the period and a fixed step for each corner, and goes on with the secant through its last
two words (replica.seeded_codes). A seed in band 1 checks last that band 0 ends below the period, so
no band change kicks the bias before the words are read. A sample whose period lies outside the seed's
band falls back to the plain search from the points already read.

The measurement is the search's own edge at the chosen word. The errors of one edge agree with the
three-edge average to 0.03 points (three edges at each of two ss samples and at tt without mismatch,
and the 40 edges of the creep run), so one edge is read, and a word that the search read last costs
nothing more.

## Side by side at ss_1v14_125C

| Sample | r: as it stood, from 15 ns, now | Worst bin (%): as it stood | from 15 ns | now | ngspice CPU (s): as it stood, now |
|---|---|---|---|---|---|
| 1 | 373, 373, 371 | 2.363 | 2.357 | 2.669 | 108.0, 69.9 |
| 2 | 376, 376, 372 | 3.905 | 3.894 | 3.370 | 94.5, 87.1 |
| 3 | 364, 364, 360 | 3.691 | 3.695 | 4.295 | 95.1, 96.6 |
| 4 | 380, 380, 378 | 3.795 | 3.829 | 4.112 | 92.2, 65.8 |
| 5 | 380, 380, 378 | 3.955 | 3.981 | 4.266 | 108.6, 64.8 |
| 6 | 371, 371, 368 | 3.962 | 3.957 | 4.377 | 105.9, 82.7 |

"From 15 ns" is the seeded search without the creep's curve, reading no edge before six periods. It
chose the same words as the bench as it stood, because both read the line at about the same time.
Without any settling, the same search chose r 365 and 381 for samples 3 and 4, one word above again.
The bench now chooses words two to four lower, as the settled runs do, and the worst bin over the six
samples rises from 3.96 to 4.38 %. The figures move because the word moves, and the row's limit of
8 % keeps a margin of 3.6 points.

## Cost

| Run | As it stood | Now |
|---|---|---|
| ss, samples 1 to 6 | 615.3 s, 102.6 s a sample | 476.6 s, 79.4 s a sample |
| tt, samples 1 and 2 | 253.2 s, 126.6 s a sample | 200.0 s, 100.0 s a sample |
| ff, samples 1 and 2 | not run | 206.3 s, 103.1 s a sample |
| ss, no mismatch | 82.7 s | 81.0 s |
| tt, no mismatch | 134.2 s | 78.6 s |
| ff, no mismatch | 181.6 s | 91.4 s |

The settling costs about 47 s of ngspice CPU (17.5 ns at about 2.7 s a ns on this deck at this load),
and every further word about 14 s, because the codes change just after an edge leaves tap8, when the
next edge has already entered the line. The parse and operating point take 3 s.

For CI, 30 samples at each corner and one run without mismatch at each come to about 8700 s, or
145 CPU-minutes at this load, and about 20 minutes of wall time when eight run at once. That is as much
as CI's whole CPU budget.

## What we tried before the master line was in the deck

These figures come from the bench with a one-element master stub and one bias for both lines, so they
compare bench versions and do not describe the current design. A sample at tt, seed 19, took 41.1 s of
CPU: 1.5 s to parse, 32.8 s for a search of six words and 5.5 s for three edges. Every step of the
transient sat at the maximum step (T/200) with 3.4 Newton iterations a step, and loading the devices
took 7.3 s of 7.85 s.

| change | taps CPU, tt seed 19 | figure | kept |
|---|---|---|---|
| none | 41.1 s | 3.0071 % | |
| `.option klu` | 36.7 s | 3.0071 % | no, the solve is 1% of the time |
| T/50 for the whole run | 24.6 s | 4.1195 % | no, the figure moves |
| search at T/50, then a fresh run at T/200 for the edges | 32.9 s | 3.1437 % | no, the fresh run's bias had not settled |
| read the taps when the edge is due, not every T/4 | 39.2 s | 3.0381 % | no, r moved by one word at ss |

A pair of sine sources switched on by `alter` to hold a fine step only around the measured edges gave
a largest step of 17 ps, and holding it under T/200 that way costs about 1.5 times a plain T/200 run.

## What is left

Seven periods of settling and about two words of search are the least this method can read, so a
sample will not come near 15 s while ngspice takes close to 3 s a ns on this deck. The curve's
shortfall of about 2.5 ps at tt and ff would go with a fourth reading of the settling (a second time
constant), at two more periods. A bias that settled within a few periods would serve the bench and the
loop's first lock alike, but the same 4.7 pF on vbn sets its noise bandwidth, so that is a design
question for bias_gen.

The ripple bench has its own note (Ripple bench: a shorter run).
