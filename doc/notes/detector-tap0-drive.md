# Detector benches: tap0 from ref_buf, and HC's threshold

In dabtap_top each detector's clock comes from tap0, which is tap_buf 0 on its line's input, and ref_buf's
branch drives that input (m_in for PD and HC, r_in for MON). The pd and monitor decks used to build tap0
like a data tap, with a kit buffer (sg13g2_buf_4) standing for an element. They now drive it as the IP
does. The clock source goes through 100 ohm into ref_buf, and each detector's tap0 hangs on its branch
with element 1 and tap_buf 0 and no wire, because dly_line puts none on its input. If a deck has no
detector on a branch (m_in in the monitor deck, r_in in the HC deck below), that branch carries 36 fF for
element 1 and tap_buf 0. div_ck and rl_ck carry 6 and 7 fF for their pins. The data taps (tap8, and tap3
for HC) still come from a source through a kit buffer with an element load.

We chose this over keeping only the pin offsets because the offsets against the line then carry the
skew of the IP's own taps. ref_buf's edge is sharper than an element's, so tap_buf 0 is 4 to 10 ps
faster than tap8's buffer. The offsets at the pins move by 0.05 ps or less. ref_buf is placed before
MON's chain in both decks, so a mismatch seed still gives MON the same devices in the pd and monitor
benches.

## Offsets before and after

Before: worktree of commit fd11ad1. After: branch detectors at commit 6d50672. Both use
`signoff sim signoff/dabtap.toml pd|monitor --corner C -j 1 --samples 0` at 600 MHz, with the extracted
dly_elem and every other cell a schematic. The runs are in /work/runs/detectors/before and after.

| Figure (ps) | tt before | tt after | ss before | ss after | ff before | ff after |
|---|---|---|---|---|---|---|
| pd: offset_ps (PD against the line) | -2.658 | 5.338 | -3.562 | 8.049 | -1.942 | 3.332 |
| pd: offset_pin_ps | -1.290 | -1.272 | -1.584 | -1.583 | -0.933 | -0.951 |
| pd: tap_skew_ps | 1.368 | -6.610 | 1.979 | -9.632 | 1.009 | -4.283 |
| pd: offset_mon_ps | -1.407 | 6.610 | -1.809 | 9.814 | -1.058 | 4.198 |
| pd: offset_mon_pin_ps | -0.348 | -0.305 | -0.401 | -0.383 | -0.232 | -0.261 |
| pd: offset_pin_ref_path_ps | -1.275 | -1.295 | -1.604 | -1.598 | -0.930 | -0.918 |
| pd: settle_margin_ps | 593.46 | 594.04 | 430.36 | 429.26 | 696.94 | 696.46 |
| monitor: offset_mon_ps | -1.396 | 6.756 | -1.798 | 10.052 | -1.043 | 4.338 |
| monitor: offset_mon_pin_ps | -0.337 | -0.307 | -0.383 | -0.367 | -0.223 | -0.243 |

The row pd_offset (PD against the line, within 5 ps) is now missed at tt (5.338 ps) and ss (8.049 ps).
It was met before because tap0's buffer saw a kit buffer's edge, as tap8's does. The row
pd_offset_pins is met at every corner. The model and the settling run use the pin offsets
(`linefit.in_loop` with the loop's tap-to-tap delays), and these moved by 0.05 ps or less. So the
detectors' tap0 was not a cause of the model-codes gap at ss.

The monitor bench reads MON's offset against the line 0.14 to 0.24 ps higher than the pd bench does,
and at the pins within 0.02 ps. The pd bench's m_in carries PD's real tap, while the monitor bench's m_in carries
only the 36 fF stand-in. That load reaches r_in through ref_buf's input stage.

The model bench at tt_1v20_27C after the change (`signoff sim signoff/dabtap.toml model --corner
tt_1v20_27C -j 1`) prints detector offsets PD 5.339 ps (-1.284 ps at the pins) and MON 6.610 ps (-0.319
ps). Its lock time is 2.015 us, against 1.995 us in the clean-clone CI run of 5b0afea. The fit's lock
code for the edge deck moved from band 1 code 20 to code 19, because the fit places the lock with PD's
offset against the line. The shift onto the loop's taps is 47.25 ps, against 47.70 ps before.

## Coarse runs through ref_buf decide early

The first run after the change failed at ss_1v14_125C. MON's fine runs all read 0 in the bracket
that the coarse runs had left. The coarse runs take T/50 steps without the fine window. When both taps
had the same kit buffer, the step's timing errors cancelled between them. With ref_buf on one tap they
do not cancel, and the coarse runs place the decision point early. The fine point lay this far above
the coarse bracket (no mismatch, offset deck at 600 MHz, from the failed runs and a fine-only run at
ss):

| Corner | MON (ps) | PD (ps) |
|---|---|---|
| tt_1v20_27C | 0.5 to 1.4 | 1.1 to 2.1 |
| ss_1v14_125C | 2.3 to 3.3 | 1.5 to 2.4 |
| ff_1v26_m40C | 0.3 to 1.3 | 0.3 to 1.3 |

The fine bracket now widens by 1.5 ps below and 6 ps above the coarse one. Seven fine runs close it to
0.054 ps. The pd bench, the monitor bench and `detector_offsets` (model and loop benches) now share
this scheme. Before, they used six, five and five fine runs with margins of 1.5, 0.75 and 0.5 ps each
way, and the monitor took eight coarse runs. At ss the pd bench's offsets after the fix agree with an
all-fine bisection within 0.002 ps. The bracket is also centred on a 35 ps source lead, the middle of
ref_buf's 23 to 49 ps lead over the kit buffer at the three corners, and the settling deck uses the
same centre with the plain bracket and step count (one run fewer than its earlier 100 ps bracket).

## HC's threshold

HC samples master tap3 on tap0. Near its threshold tap3 rises just after tap0 falls and falls just
after tap0 rises. With a sharp threshold HC would read 1 exactly for a line longer than 4T/3. A new deck
in the pd bench measures where HC actually turns at 400 and 600 MHz:

- Tap0 comes from ref_buf's m_in as above and carries HC, a pin_dummy for PD's clock pin and the
  converter load. Tap3 is a data tap with the pin set of master tap3 (HC's d pin and dummies).
- A run has five cycles, and tap3's pulses are T/2 wide. Pulses 0 to 2 come 200 ps early, so HC has
  read 0 before the test, as it does on a line that climbs from below. Every run checks that reading.
  Pulse 3 is the test: HC decides on it at tap0's edge 4, and the bench reads q at edge 5.
- Tap3's source delay is bisected from T/2 - 460 ps to T/2 + 60 ps in nine steps, to 0.9 ps. Tap3's
  rise after tap0's, at the line nodes and at the pins, is the mean over the tries within 30 ps of the
  point, because a single edge time at T/50 can be 1 ps off.
- The threshold as a line is the loop's tap0-to-tap8 delay at which tap3 is that late: 8/3 of the
  node delay plus the buffers' skew (pin minus node). This assumes tap3's and tap8's buffers are
  alike. At tt and 600 MHz a T/200 step moved it by +3.2 ps (2063.0 to 2066.1 ps).

The false-lock check's margin is 4T/3 less the longest line the loop reaches below 4T/3. We took that
line from the model bench's fit in the clean-clone CI run of 5b0afea (params.json at each corner, moved
onto the loop's taps). It is the code above the lock code, or the landing of a move down from a band
whose floor lies above T, where that landing is longer and still below 4T/3. At ff the band floors lie
close enough to T to matter. At 400 MHz band 2 code 2 (2549 ps, estimated from band 2's code 0 and LSB)
lands on band 1 code 61 (2796.0 ps). At 600 MHz band 1 code 2 (1730 ps) lands on band 0 code 61
(1990.8 ps). Every other landing lies above 4T/3, where HC restarts the sweep as designed
(doc/notes/logic-band-floor-hc.md). The bench carries these lines as a table (pd.LOOP_REACH_PS). At a
corner without an entry it prints the threshold and its shift only.

Branch detectors at commit 6d50672, pd bench, no mismatch:

| Corner | f (MHz) | 4T/3 (ps) | Longest line below it (ps) | Margin (ps) | HC threshold (ps) | Shift (ps) | Room (ps) | 3T/2 less threshold (ps) |
|---|---|---|---|---|---|---|---|---|
| tt_1v20_27C | 400 | 3333.3 | 2548.0 | 785.3 | 3183.2 | -150.2 | 635.2 | 566.8 |
| tt_1v20_27C | 600 | 2222.2 | 1702.8 | 519.4 | 2063.0 | -159.2 | 360.2 | 437.0 |
| ss_1v14_125C | 400 | 3333.3 | 2535.7 | 797.6 | 3114.3 | -219.0 | 578.6 | 635.7 |
| ss_1v14_125C | 600 | 2222.2 | 1699.7 | 522.5 | 1990.2 | -232.1 | 290.5 | 509.8 |
| ff_1v26_m40C | 400 | 3333.3 | 2796.0 | 537.3 | 3232.9 | -100.4 | 436.9 | 517.1 |
| ff_1v26_m40C | 600 | 2222.2 | 1990.8 | 231.4 | 2119.6 | -102.6 | 128.8 | 380.4 |

HC turns when tap3 rises 39 to 91 ps before T/2 after tap0 at the nodes, so the threshold lies 100 to
232 ps of line below 4T/3. We read the cause from the circuit and did not probe it. The arbiter's d
side is released only once both inputs are low, so a tap3 that falls shortly before tap0 rises can
leave o1 low at the clock edge, and HC then reads 1. Every threshold still
lies above the longest line the loop reaches, by 128.8 ps at least (ff, 600 MHz, against the landing on
band 0 code 61), and at least 380 ps below 3T/2, where PD starts to read "too short" on a harmonic. The
threshold has not been run over mismatch. The printed room is the figure to watch if bands or the
arbiter change. The pd bench prints it with no limit, because no row asks for it.

## CPU

User plus system seconds of each `signoff sim` run from /usr/bin/time (the .time files). Other helpers
were running on the machine during both sets of runs. The load average was about 11 on 8 cores during
the runs after the change, which inflates their CPU time.

| Run | tt before | tt after | ss before | ss after | ff before | ff after |
|---|---|---|---|---|---|---|
| pd bench | 148.6 | 178.9 | 142.0 | 194.3 | 131.9 | 182.3 |
| of which the offset deck | 55.3 | 57.2 | 45.2 | 62.5 | 44.3 | 54.0 |
| of which HC's two decks | | 31.0 | | 22.9 | | 29.5 |
| monitor bench, one run | 24.7 | 29.8 | 19.2 | 26.6 | 25.4 | 37.8 |

`detector_offsets` in the model bench at tt took 65.5 s against 53.1 s in the CI run of 5b0afea. In
CI, HC adds about 1.4 CPU-minutes over the three corners. The offset decks take one more fine run in
the pd bench and two more in the model and loop benches (about 5 s each), and the monitor takes two
more fine runs and one coarse run fewer a sample. For MON's 30 samples at ss see below.

## MON over mismatch

Thirty samples of the monitor bench at ss_1v14_125C (`signoff sim signoff/dabtap.toml monitor --corner
ss_1v14_125C -j 1 --samples 30`, branch detectors at commit 6d50672) meet the row mon_offset_sigma. The
before column is the clean-clone CI run of 5b0afea (/work/ci-check), whose CPU is the sum of the
samples' own cpu_s lines, taken in that run under CI's load.

| Figure over 30 samples | Before | After |
|---|---|---|
| offset_mon_pin_ps, sigma (row, at most 3.2 ps) | 2.207 | 2.273 |
| offset_mon_pin_ps, mean | -0.934 | -0.825 |
| offset_mon_ps (against the line), sigma | 3.688 | 3.234 |
| offset_mon_ps, mean | -2.632 | 9.723 |
| tap_skew_mon_ps, sigma | | 2.33 |
| CPU, user plus system (s) | 581.6 | 875.7 |

In every sample the fine point lay between 0.7 and 3.5 ps above the lower end of the coarse bracket,
inside the 1.5 ps and 6 ps margins. The 30 samples cost 294 s of CPU more than the CI run's. About
120 s of that comes from the runs themselves: each sample takes two fine runs more and one coarse run
fewer, at about 2.2 and 0.5 s each (estimated from the run counts of the nominal runs). The rest is the
machine's load (about 11 on 8 cores) and ref_buf's faster edges, which we did not separate. The clock-to-q run at the end of each sample prints a figure that no row
reads, so dropping it would save about 2 s a sample.

## Not run

The pd bench over mismatch (make pd-mismatch), the loop bench, make loop-full and the crossings were not
run. HC's threshold was measured without mismatch, and only at the three corners.
