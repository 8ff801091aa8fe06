# Ends of the delay line

Every element of dly_line now has an element on each side. Element 0 sits between the line input and
element 1, and tap0 is its tap_buf. Element 9 follows element 8 on element 8's codes, with a tap_buf
whose output stays inside the subcircuit. The dummy gates that loaded element 8 are gone. The ports did
not change, so no deck had to.

Each tile (an element with its tap_buf and wire) hangs on its own vdd and vss nodes. Neighbouring tiles
are joined by one tile's rail resistance, and the two end tiles reach the ports through half of it, so
the line is fed from both ends. The resistances come from the note Rails of the drawn line (Resistance of
a tile). The kit's resistor corner picks the figure, because the high sheet resistance goes with the wcs
passives of ss_1v14_125C and the low one with the bcs passives of ff_1v26_m40C.

| Corner's resistor library | vdd a tile (ohm) | vss a tile (ohm) |
|---|---|---|
| res_bcs (ff_1v26_m40C) | 0.404 | 0.673 |
| res_typ (tt_1v20_27C) | 0.491 | 0.824 |
| res_wcs (ss_1v14_125C) | 0.578 | 0.973 |

bias_gen stays on the ports, since its diodes sit beside the line's first tile on the same feed.

## Element 0's code

Element 0's code is tied, because an edge is always passing through it. Its output edge is element 1's
input edge and tap0's, so it should look like the edge of an element at the line's own code. A single
code cannot do that over the whole range. A slower code gives a slower edge on n0, which delays tap0
more than it slows element 1, and bin 1 comes out short at the 600 MHz codes. A faster code makes it long
at the 400 MHz codes.

We swept element 0's code in a scratch deck (not in the project): ref_buf through 100 ohm, one line on
bias_gen, pin_dummy and 13.1 fF on every tap, all eight elements on one code, a 5 ns period so that the
edges do not meet in the line, the third to fifth rising edges, a 4 ps maximum step, the element
extracted before its rail straps were drawn and every other block a schematic. A first pass at a 25 ps step scattered by up to 0.4%, so the
table comes from the second pass. Bin 1 against the mean of bins 2 to 7 (%):

| Corner | Line codes (band, code) | Element 0 at band 0 code 40 | code 48 | code 56 |
|---|---|---|---|---|
| tt_1v20_27C | 0, 28 (600 MHz) | -0.46 | -0.69 | -0.91 |
| tt_1v20_27C | 1, 20 (400 MHz) | +0.51 | +0.35 | +0.18 |
| ss_1v14_125C | 0, 16 (600 MHz) | -0.46 | -0.57 | -0.67 |
| ss_1v14_125C | 0, 48 (400 MHz) | +0.10 | +0.01 | -0.07 |
| ff_1v26_m40C | 0, 46 (600 MHz) | +0.10 | -0.14 | -0.38 |
| ff_1v26_m40C | 1, 48 (400 MHz) | +0.97 | +0.79 | +0.62 |

Code 48 has the smallest worst case (0.79%). The first pass, over band 0 codes 0 to 63 and band 1
codes 16 to 48, also put code 48 first, within its scatter. Bin 8 read +0.06 to +0.20% in the
same runs, so element 9 removes the old +2.5 to +3.1% of the dummy gates.

## End bins at 400 MHz

At the 400 MHz period the end bins are short, which the row end_bins (within 0.5%) catches. The taps
bench without mismatch reads them with every element on one code, the word 8c just below the chosen
r, because a word 8c + k puts k elements one LSB (about 1% of a bin) above the rest.

| Corner | Rails | Bin 1 (%) | Bin 2 (%) | Bin 8 (%) | end_bin_error_pct |
|---|---|---|---|---|---|
| tt_1v20_27C | none | -1.02 | -0.36 | -0.97 | -1.02 |
| ss_1v14_125C | none | -0.74 | -0.20 | -0.78 | -0.78 |
| ff_1v26_m40C | none | -1.21 | -0.49 | -0.73 | -1.21 |
| tt_1v20_27C | per tile | -1.14 | -0.39 | -1.27 | -1.27 |
| ss_1v14_125C | per tile | -0.84 | -0.23 | -1.01 | -1.01 |
| ff_1v26_m40C | per tile | -1.37 | -0.49 | -0.93 | -1.37 |

The per-tile rows are from `signoff sim signoff/dabtap.toml taps --corner NAME --samples 0`
(ss_1v14_125C's from the nominal run of `--samples 2`), with the element extracted with its rail straps
and every other block a schematic. The rows without rails ran the same bench on the same cells and
header with a copy of the line that has no rail resistors. All of them settled for eight periods (see
below). Bin 8 less bin 1 stays within 0.5% (-0.13, -0.17 and +0.44% at tt, ss and ff with the rails).

The scratch deck of the code sweep, run at a 2.5 ns period and read on the twelfth to fourteenth
edges, gives the cause. With the line at band 0 code 47 at ss_1v14_125C and no
rails, bin 1 reads -0.67% and bin 8 -0.43%. With 10 nF added from vbn to vss and from vbp to vdd (a
fixture that holds the bias still), they read +0.01% and -0.02%. With the per-tile rails they read
-0.77% and -0.60%, and -0.08% and -0.18% with the bias held. The rails' own share is 0.1 to 0.2% there
and up to 0.3% in the taps bench, and the bias takes the rest. Holding vbn alone does as well as holding
both (+0.02% and -0.02% without rails), which fits, because the rising edge that the taps are timed on
is the fall of mid, starved from vbn.

At 400 MHz the falling edge runs half a period, four elements, behind the rising one, and every element
kicks its line's vbn and vbp as it switches. An end element sees a different set of neighbours switching
with it than a middle one does, so it sees a different bias. The end elements now take their bias
through a low-pass of their own (End elements on their own bias, below).

## Line bench

The line bench's delay is tap0 to tap8, so element 0 is not in it. All rows ran the bench at each
corner's own temperature on one set of cells and headers (the element extracted with its rail straps,
every other block a schematic): the per-tile rows as `signoff sim signoff/dabtap.toml line --corner NAME
--at temp=T`, the others with a copy of the line as it was before (dummy gates) or without its rail
resistors.

| Corner | Line | Band 0 code 0 (ns) | Band 3 code 63 (ns) | 400 MHz code | Power at the 500 MHz code (mW) |
|---|---|---|---|---|---|
| tt_1v20_27C | dummy gates | 1.0416 | 5.5344 | band 1 code 19 | 1.956 |
| tt_1v20_27C | ends, no rails | 1.0314 | 5.5155 | band 1 code 20 | 2.244 |
| tt_1v20_27C | ends, per tile | 1.0347 | 5.5206 | band 1 code 20 | 2.241 |
| ss_1v14_125C | dummy gates | 1.2537 | 6.3766 | band 0 code 47 | 1.657 |
| ss_1v14_125C | ends, no rails | 1.2428 | 6.3524 | band 0 code 48 | 1.919 |
| ss_1v14_125C | ends, per tile | 1.2460 | 6.3582 | band 0 code 48 | 1.917 |
| ff_1v26_m40C | dummy gates | 0.8483 | 4.3654 | band 1 code 48 | 2.509 |
| ff_1v26_m40C | ends, no rails | 0.8383 | 4.3498 | band 1 code 48 | 2.871 |
| ff_1v26_m40C | ends, per tile | 0.8414 | 4.3551 | band 1 code 48 | 2.853 |

Element 9 loads element 8 less than the dummy gates did, so the line is about 10 ps shorter at band 0
code 0 (about 1%) and 0.35% shorter at band 3 code 63. The 400 MHz code moves up by one at tt and ss, and
the 600 MHz codes stay inside band 0 at every corner. The rails then add 3 to 6 ps. The power is the line
bench's supply, which carries the master line, bias_gen and the tap loads. Elements 0 and 9 and the
tenth tap_buf add 0.26 to 0.36 mW a line, 0.29 mW at tt. With both lines that is about 0.58 mW on top
of the 3.448 mW of the last CI loop run, which puts the loop and logic near 5.08 mW against 5 mW. That is
an estimate from the line bench, not a loop run.

## Taps bench settling

With element 0 in the line, a mismatch sample of the taps bench at ss_1v14_125C stopped with "only 5
edges passed the line in 17.5 ns of settling". Tap0 now rises about 2.4 ns after the reference's first
edge, so the sixth edge reached tap8 only 80 ps before the seven periods of settling ended, and a
slightly slower sample lost it. The bench now settles for eight periods.

## Decks that time the line from its input

Element 0 sits between the line input and tap0, so a deck that measures from the input or from ref_buf
now sees tap0 one element later (about 210 ps at ff_1v26_m40C to 310 ps at ss_1v14_125C with band 0
code 48). Two parts of the loop and model benches broke on that at tt_1v20_27C, and neither is mended
in this change.

| Deck | What stopped | Fix needed |
|---|---|---|
| line fit, each band's bit deck | stops 1.1 times the band's top plus 0.2 ns after the input edge, and tap8 of band 0 code 63 rose 18 ps after that | size the stop from the input edge, with room for element 0 and the tap buffer (0.4 ns more let it pass in a scratch run) |
| edge delays, tap_buf_s (m_in to mt0) | element 0 creeps with the bias over the run, so its delay spread by 5.0 ps against the 2 ps allowed | read tap_buf_s from the last cycles, as the line delays are read |

tap_buf_s now holds element 0 as well as the tap buffer. The settling run adds it to every tap, which
stays right, because every tap now lies behind element 0.

## End elements on their own bias

The short end bins at 400 MHz came from the end elements' kicks on the line's bias. The eight line
elements span one period, so their kicks on vbn and vbp are spread evenly over it. Elements 0 and 9
switch at the same time as elements 8 and 1, so they add kicks at the phases of the end bins. Elements 0
and 9 now take vbn and vbp through a low-pass inside dly_line, each on its own tile: about 49 kohm of
rhigh (0.5 um by 18 um) from the line's bias into about 296 fF of cmim (14 um by 14 um), with the vbn cap
to vss and the vbp cap to vdd. The time constant is about 15 ns (10 to 20 ns over the passive corners),
which is four periods or more at 400 MHz and well inside the 266 ns of the coupling row's start-up. At
400 MHz the cap's impedance is about 1.3 kohm, so a kick reaches the line's bias about 35 times weaker.

Element 9 only has to load element 8 as an element would, so it is now tied to band 0 code 0, where mid
carries the least charge. Element 0 stays at band 0 code 48.

All rows below are the taps bench without mismatch (`signoff sim signoff/dabtap.toml taps --corner NAME
--samples 0`), with the element extracted with its rail straps and every other block a schematic. The
runs of element 9 on element 8's codes and of other element 0 codes ran the same bench in a copy of the
tree that differs only in those lines. Bins are read with every element on one code, against the mean
of bins 2 to 7 (%).

| Corner | Element 0 | Element 9 | Bias of elements 0 and 9 | Bin 1 | Bin 8 | end_bin_error_pct |
|---|---|---|---|---|---|---|
| tt_1v20_27C | code 48 | element 8's codes | line's own | -1.14 | -1.27 | -1.27 |
| tt_1v20_27C | code 48 | element 8's codes | low-pass | +0.40 | -0.46 | -0.46 |
| tt_1v20_27C | code 48 | band 0 code 0 | low-pass | +0.41 | +0.12 | +0.41 |
| tt_1v20_27C | code 56 | band 0 code 0 | low-pass | +0.25 | +0.05 | +0.25 |
| tt_1v20_27C | code 63 | band 0 code 0 | low-pass | +0.16 | +0.03 | +0.16 |
| ss_1v14_125C | code 48 | element 8's codes | line's own | -0.84 | -1.01 | -1.01 |
| ss_1v14_125C | code 48 | band 0 code 0 | low-pass | -0.08 | +0.16 | +0.16 |
| ss_1v14_125C | code 63 | band 0 code 0 | low-pass | -0.21 | +0.16 | -0.21 |
| ff_1v26_m40C | code 48 | element 8's codes | line's own | -1.37 | -0.93 | -1.37 |
| ff_1v26_m40C | code 48 | element 8's codes | low-pass | +0.77 | -0.34 | +0.77 |
| ff_1v26_m40C | code 48 | band 0 code 0 | low-pass | +0.76 | +0.18 | +0.76 |
| ff_1v26_m40C | code 56 | band 0 code 0 | low-pass | +0.54 | +0.16 | +0.54 |
| ff_1v26_m40C | code 63 | band 0 code 0 | low-pass | +0.43 | +0.27 | +0.43 |

The rows on the line's own bias are from the section above. With the low-pass, bin 1 lands within
0.1 point of the figures of the code sweep for the same corner and element 0 code (+0.35, +0.01 and
+0.79% at tt, ss and ff), where the edges never met in the line. What is left of bin 1 is therefore
element 0's edge, and the row end_bins is still missed at ff_1v26_m40C (+0.76%). A slower element 0 code
meets it at 400 MHz (code 63 reads +0.16, -0.21 and +0.43% at tt, ss and ff), but bin 1 then falls short
at 600 MHz. We ran the same bench at a 600 MHz period in a copy of the tree (PERIOD in the replica bench
set to 1/600 MHz and the search seeded near each corner's 600 MHz word) to check this.

| Corner, 600 MHz | Element 0 | Line code | Bin 1 | Bin 8 |
|---|---|---|---|---|
| tt_1v20_27C | code 48 | band 0 code 26 | -0.47 | -0.31 |
| tt_1v20_27C | code 63 | band 0 code 26 | -0.77 | -0.31 |
| ss_1v14_125C | code 48 | band 0 code 16 | -0.63 | -0.45 |
| ff_1v26_m40C | code 48 | band 0 code 44 | +0.18 | -0.20 |
| ff_1v26_m40C | code 63 | band 0 code 44 | -0.19 | -0.14 |

No single code for element 0 keeps bin 1 within 0.5% at both ends of the range at every corner. Code 48
misses at ff_1v26_m40C at 400 MHz and at ss_1v14_125C at 600 MHz, and code 63 is further off at
tt_1v20_27C at 600 MHz, where it also costs power. Element 0 keeps code 48 in this change. Note that the
row end_bins is run at 400 MHz only, so the 600 MHz figures above are in no row.

Element 9 on band 0 code 0 does not leave bin 8 where it was. It raises it by about half a percent
(+0.58 points at tt, +0.52 at ff), which brings it within 0.2% of the middle bins. With element 9 on
element 8's codes and the low-pass, bin 8 still reads -0.46% at tt, so some end effect is left that the
low-pass does not remove, and element 9 on code 0 happens to cancel most of it at 400 MHz. At 600 MHz
bin 8 still reads -0.14 to -0.45%. We have not found its cause.

The line bench at tt_1v20_27C (`signoff sim signoff/dabtap.toml line --corner tt_1v20_27C`) gives
2.177 mW a line at the 500 MHz code, against 2.241 mW with element 9 on element 8's codes and 1.956 mW
before the ends. The ends now cost 0.22 mW a line, or 0.44 mW for both lines, which puts the loop and
logic near 4.94 mW against the 5 mW goal. That is an estimate from the line bench, not a loop run. The
line bench's delays at tt moved by 1 to 3 ps (1.0359 ns at band 0 code 0 and 5.5236 ns at band 3 code
63, at 27 C).

The low-pass adds two rhigh resistors and two 14 um MIMs to each end tile of the drawn line. Element 0's
bias now has its own kT/C noise on 296 fF (about 0.12 mV rms) and filters the line's bias noise above
about 11 kHz, so tap0 and element 1 see slightly different bias noise from the other elements. Its
effect on jitter has not been estimated.

## Element 0 taken out for power

A loop bench run at tt_1v20_27C on the tree with both end elements, their low-pass and the larger
monitor (`signoff sim signoff/dabtap.toml loop --corner tt_1v20_27C`, extracted element, 27 min 43 s of
wall time) locked with a replica error of 0.62 ps, but drew 4.077 mW, against 3.448 mW in the CI run of
commit 376d83e. With the logic's 1.051 mW that is 5.13 mW, over the 5 mW goal that the design met
before. About 0.44 mW of the rise is the two end elements and about 0.15 mW the monitor's wider inputs
on every tap's pin set.

We took element 0 out and kept element 9, its low-pass and the rails, so bin 1 is again driven by
ref_buf's branch. Element 0 also cost the PD's settling margin its own delay, because the divider
clocks from ref_buf and not from tap0 (pd bench at ss_1v14_125C: 120.9 ps with element 0 in the deck
against 430.4 ps without). A stage with an element's output impedance but without its bank (the
element's output inverter driven from a small RC) would give element 1 an element-like edge for a few
microwatts; it is not built. Bin 1 with ref_buf's drive is in the open list under end_bins.
