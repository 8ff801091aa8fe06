# The model's line at the carries, and the line sweep over every band

The loop model fitted each band of the master line as the sum of its single bits, joined to the line at
every measured code. Band 0 is far from additive. At ss_1v14_125C its code 31 is 42 ps longer than the
sum of bits 0 to 4, and the model's step from code 31 to 32 was 77 ps where the line steps 35 ps. We
now measure the codes below each carry as well, fit the bit weights and a bow term by least squares, and
join the result to the measured codes as before. The bench also measures the codes that the lock and
replica use once the fit is moved onto the loop's own taps, which the old window often missed.

## The fit

Each swept band is read at code 0, the six single bits and the codes below each carry (3, 7, 15, 31 and
63), twelve codes in one deck. The fit is

    D(b, c) = d0(b) + sum_i w_i(b) * bit_i(c) + q(b) * c^2 + corr(b, c)

with d0, the six weights and the bow q found by least squares over those twelve codes. corr is the
measured line minus the fit, exact at every measured code and linear between neighbours, as before.
The parameter file gives q per band as `bow_s`, so a file without it (the synthetic line, the logic's
cases) is still the plain sum of its bits. The element LSB is still the mean code-1 step of the four
bands.

We tried three other forms against full sweeps of every band (see below), each with the same twelve
codes and the same join:

| Form | band 0, tt | band 0, ss | band 1, ss | bands 2 and 3, tt and ss |
|---|---|---|---|---|
| single bits, eight codes (the old model) | -25.3 at 31 | -42.0 at 31 | +15.9 at 31 | 5.2 to 13.9, at 31 |
| single bits, the twelve codes joined | -8.7 at 47 | -12.2 at 47 | -5.1 at 48 | 2.7 to 11.2 |
| neighbouring-bit terms through the carry codes | -14.7 at 43 | -26.8 at 43 | +18.7 at 47 | 6.6 to 30.5 |
| bits and bow, least squares (chosen) | -7.3 at 44 | -10.9 at 44 | +1.8 at 50 | 0.7 to 3.3 |

The figures are the model's worst error against the 64-code sweep (model minus line, ps, at the code
named). The terms of neighbouring bits meet the carry codes exactly, but the line's interaction is not
between neighbours (bit 5 with bits 2 and 3 in band 0), so they do worse between the carries. The bow
with only the old eight codes leaves band 0 at tt 18 ps off at code 31, so the carry codes are needed.
Two more codes per band (47 and 48) would take band 0's worst to 3.9 ps at tt and 5.4 ps at ss. We left
them out because the codes around each lock are measured anyway.

With the bow the model's steps at the carries are the line's:

| Step | line, ss | old model, ss | new model, ss | line, tt | old model, tt | new model, tt |
|---|---|---|---|---|---|---|
| band 0, 15 to 16 | 33.0 | 49.4 | 33.0 | 25.4 | 36.5 | 25.4 |
| band 0, 31 to 32 | 35.1 | 77.1 | 35.1 | 25.8 | 51.1 | 25.8 |
| band 0, 47 to 48 | 27.5 | 51.3 | 37.4 | 21.9 | 37.5 | 28.1 |
| band 1, 31 to 32 | 26.4 | 10.5 | 26.4 | 21.7 | 11.2 | 21.7 |

(ps, from the sweeps at a 5 ns period.)

## The lock on the loop's own taps

The fit measures a window of codes around the line bench's lock and is then moved onto the loop's taps
(47.7 ps at tt, 23.4 ps at ss and 57.6 ps at ff for the model bench). The move lowers the lock by up to
three codes. At ff the model's lock at 400 MHz was band 1 code 45 with the window at 46 to 50, and at
tt code 18 with code 17 (the dither's lower code and the replica's word 136) unmeasured. The model
there ran on interpolated codes. `linefit.in_loop_measured` now measures the points that the moved lock
and replica need in one more deck at the period (up to two decks, then the bench stops), and the bench
prints them.

## The fit's error in the bench log

The model and loop benches print the fit's worst error against the measured codes, before the join, with
its band and code, and beside it the single bits' sum on the same codes:

    # fit minus line at its worst measured code: -13.40 ps at band 0 code 46; the single bits' sum alone -60.03 ps at band 0 code 63
    fit_error_ps = -13.40

It is a printed figure, with no row. The window codes are measured at the loop's period and the fit's
decks at twice the band's top, so the error at a window code includes a few ps of that difference.

## Line sweep over every band

`make line-sweep` now sweeps all four bands over their 64 codes, one deck per band, two decks at a time,
at every corner and temperature it ran before. It prints each band's DNL and the code below its worst
step (`dnl_band0_lsb`, `dnl_band0_code` and so on), the worst band's DNL as `dnl_lsb` with
`dnl_worst_band`, and band 1's own LSB as `sweep_lsb_ps`. A sweep costs about 1150 to 1250 s of CPU
per corner, four times the band 1 sweep, so it stays out of CI and the DNL is not a row.

Each row is one `make line-sweep` target run alone under `/work/runs/time_bench.sh` on worktree
linemodel (commit 5971d93, the sweep as committed), with the drawn element's extraction and every other
block from its schematic. The DNL is the worst |step / mean step - 1| of a band, and the code is the one
below that step (signed value and step in parentheses).

| Corner, temperature | band 0 | band 1 | band 2 | band 3 | CPU (user+sys) |
|---|---|---|---|---|---|
| tt_1v20_27C, 27 C | 0.234 at 3 (-, 17.6 ps) | 0.074 at 47 (-) | 0.335 at 31 (-, 15.1 ps) | 0.253 at 31 (-, 16.6 ps) | 1154 s |
| ss_1v14_125C, 125 C | 0.336 at 31 (+, 35.1 ps) | 0.076 at 1 (+) | 0.306 at 31 (-, 18.1 ps) | 0.238 at 31 (-, 18.6 ps) | 1249 s |
| ff_1v26_m40C, -40 C | 0.187 at 3 (-, 14.5 ps) | 0.066 at 47 (-) | 0.292 at 31 (-, 12.5 ps) | 0.189 at 31 (-, 14.2 ps) | 1108 s |

The mean steps are 23.0, 23.3, 22.7 and 22.2 ps at tt, 26.3, 27.1, 26.1 and 24.4 ps at ss and 17.9,
18.1, 17.7 and 17.5 ps at ff, bands 0 to 3. Band 1 is the band that was swept before, and its figures
are those of the README. Band 2 misses the 0.25 LSB budget at all three corners, and band 3 at tt by a
hair, each at the carry into bit 5, where the step is short. Band 0 misses it at ss at the same carry,
where the step is long, and its second worst step there is the carry into bit 2 (-0.318, 17.9 ps).
Bit 5 was trimmed to centre band 1's carry between the corners (the notes on the DNL at the major carry
and of the drawn element), and the bands with more fixed load on `mid` see it differently. The lower
carries of bands 2 and 3 (47 to 48, -0.15 to -0.21) follow the same pattern. We changed no capacitor;
the design change and its CPU are not weighed here, and the open list carries the misses (line-dnl-bands).

## Runs and CPU

| Run | Tree | Result | CPU (user+sys) |
|---|---|---|---|
| `make line-sweep`, each corner alone | worktree linemodel, commit 5971d93 | the sweep table above | 1154, 1249 and 1108 s |
| model bench, `signoff sim signoff/dabtap.toml model --corner tt_1v20_27C` | main at commit 220ee44 (this work merged with the replica logic's) | fit_error_ps -5.63 at band 0 code 61 (the single bits' sum alone +34.96 ps at band 1 code 63), lock_time 2.155 us, 400 MHz lock codes measured on the loop's taps (band 0 code 61) | 243 s |
| unit tests (tests/test_linefit.py, test_line.py, test_model.py and the rest) | main at commit bbe50b1 | 782 passed | 139 s |

The fit-form comparison above came from the sweeps and fits of the same worktree. The model bench's runs
at ss and ff on this tree come from CI, which prints fit_error_ps at each corner.

## What was not run

- The line sweep is not in CI (about 1200 s of CPU a corner), so the worst band's DNL is not a row; the
  open list carries it with the figures above (line-dnl-bands).
- No capacitor or switch was changed for the carry into bit 5 of bands 2 and 3 or band 0 at ss.
- The crossed temperatures ran once on commit bbe50b1 (`LINE_SWEEP=1 signoff sim signoff/dabtap.toml line` with `--at temp`). At ff 125 C band 0 reads 0.529 LSB at code 31, the carry into bit 5 (bands 1 to 3 0.129, 0.190 and 0.127; 1185 s of CPU). At ss -40 C the bench stops in band 3 at code 29, where its deck gives two of the four edge times it reads, so that deck needs a longer window there (1189 s of CPU, four decks at a time); this is not mended.
- The codes 47 and 48 were not added to the fit's decks.
