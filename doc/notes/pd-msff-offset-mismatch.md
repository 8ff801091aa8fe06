# pd_msff: offset spread from mismatch

Over ten mismatch samples at ss_1v14_125C (make pd-mismatch, schematic, every tap with its pin set),
MON's offset against the line had a sigma of 5.31 ps, 4.13 ps at its own pins, and the tap skew
(tap0 after tap8) 2.64 ps. The replica error budget allows 3.2 ps against the line, so that three
sigma plus the nominal replica error stays within 15 ps.

## Where the spread comes from

We found the sources from sensitivities rather than from samples. A scratch deck held one copy of
MON's chain from the pd bench's offset deck for each device, with a DC source in series with that
device's gate, and bisected every copy's decision point at once (ss_1v14_125C, 125 C, no mismatch,
extracted dly_elem and every other cell a schematic). Each sensitivity times the kit's threshold
sigma for that device (3.9 mV um for nMOS and 2.2 mV um for pMOS over the root of the gate area)
gives the device's share. The kit also draws each device's length with a sigma of 2 nm whatever its
size, so we lengthened each device by 2 nm in a second deck.

| Device | Size (um) | Share against the line (ps) | Share at the pins (ps) |
|---|---|---|---|
| pd_msff xn2, xn4 (inputs) | 0.42/0.13 | 2.39, 2.50 | 2.41, 2.52 |
| pd_msff xn1, xn3 (regeneration) | 0.42/0.13 | 1.32, 1.35 | 1.32, 1.36 |
| pd_msff pMOS, buffers and slave | | 0.2 or less each | 0.2 or less each |
| tap_buf xn1, each tap | 1.2/0.26 | 0.97 | 0.00 |
| tap_buf xp2, each tap | 3.0/0.2 | 0.64 | 0.12 |
| Root sum of squares, thresholds | | 4.28 | 3.99 |

The threshold shares add up to 3.99 ps at the pins, close to the 4.13 ps of the ten samples. Only
the four arbiter nMOS count. The inputs count most because a threshold shift moves the instant at
which they turn on along the tap's rising edge, so their share grows as the tap edge slows.

The tap skew is set by the tap buffers and does not depend on pd_msff. With the arbiter resized
(below), 2 nm of length on tap_buf xp2 moves the offset against the line by 1.27 ps for each tap,
and on the arbiter's nMOS by 0.28 to 0.33 ps each. Thresholds and lengths of the two tap buffers
give a tap skew of about 2.5 ps, which matches the 2.64 ps of the ten samples.

## Fix

The arbiter's nMOS are wider, and the release pMOS grew with the load they lift:

| Device | Before (um) | Now (um) |
|---|---|---|
| xn2, xn4 (inputs) | 0.42/0.13 | 2.1/0.13 |
| xn1, xn3 (regeneration) | 0.42/0.13 | 1.68/0.13 |
| xp2, xp5 (release) | 0.42/0.13 | 0.84/0.13 |
| xp3 (shared release) | 0.6/0.13 | 1.2/0.13 |

pin_dummy's clock and data ports follow, so every tap still carries one full pin set. The inputs
sit on three pins of every tap, so a wider input also slows the tap edge and raises its own share
(0.145 ps/mV at 0.42 um, 0.17 ps/mV at 1.68 um, 0.19 ps/mV at 2.52 um). We compared three sizings in
the sensitivity deck (thresholds only):

| Inputs, regeneration, release (um) | Against the line (ps) | At the pins (ps) | o2 release (ps) |
|---|---|---|---|
| 0.42, 0.42, 0.42 and 0.6 (before) | 4.28 | 3.99 | 105 |
| 1.68, 1.68, 0.63 and 0.9 | 2.74 | 2.23 | 142 |
| 2.52, 2.1, 0.63 and 0.9 | 2.57 | 2.01 | 168 |

The chosen sizes (2.1, 1.68, 0.84 and 1.2) were not run in this deck; their release takes 136 ps.
The release time is from ck's fall to o2's rise in a scratch deck with one pd_msff and one
pin_dummy on a tap buffer, which carries more clock pins than a real tap (ss_1v14_125C, 125 C).
HC's threshold was placed with the old release time (doc/notes/pd-msff-release-speed.md) and no
bench measures it, so we grew the release pMOS to stay near it rather than going to the widest
inputs. HC's threshold with the new arbiter has not been measured.

Over 30 mismatch samples at ss_1v14_125C (make pd-mismatch, doc/results/sweeps.md) MON's offset has
a sigma of 2.20 ps at its pins and 3.68 ps against the line, and its tap skew 3.11 ps. The settling
margin stays at 389 ps or more in every sample.

Without mismatch, the pd bench with the new arbiter gives these figures (600 MHz, committed pd bench
with MON's chain first, dly_elem extraction then in build/layout, every other cell a schematic):

| Figure | ss_1v14_125C before | ss_1v14_125C | ff_1v26_m40C |
|---|---|---|---|
| PD offset against the line (ps) | -4.72 | -3.55 | -1.93 |
| PD offset at the pins (ps) | -1.89 | -1.57 | -0.93 |
| MON offset against the line (ps) | -2.38 | -1.79 | -1.05 |
| MON offset at the pins (ps) | -0.84 | -0.38 | -0.23 |
| Clock to q (ps) | 381 | 340 | 166 |
| Settling margin (ps) | 423 | 430 | 697 |

## What is left

The offset against the line misses 3.2 ps, and a larger arbiter cannot close it. Even an arbiter
without mismatch would leave the tap skew, 3.11 ps over the 30 samples, of which the thresholds and
lengths above explain about 2.5 ps. Reaching 3.2 ps with some room (about 2.7 ps, so that a 30-sample
run passes most of the time) with MON at 2.2 ps at its pins needs a tap skew of about 1.6 ps, half
of today's. In tap_buf that means xp2 longer than 0.2 um, with its width raised to keep the rising
edge, and xn1 at two to four times its area. Every line node then carries a heavier tap buffer
input, so the element's delay and LSB move. Neither change is made or simulated here.
