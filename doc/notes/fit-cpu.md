# CPU time of the line fit

Every run of the model and loop benches starts with the same fit (detector offsets, band tops, the
single bits of each band, the window around the lock, and the edges deck). The last CI run spent about
480 s of CPU on it at tt_1v20_27C, nine times a CI. We aimed at 250 s and got to about 85% of the old
time. No measured line point moved by more than 0.07 ps, and no bit weight by more than 0.13 ps.

## What changed

| Step | Change |
|---|---|
| every line deck | Each point pauses once tap8 has fallen and risen again (`stop when`, `resume`), so the idle tail after the measured edge is not simulated. Up to the pause the run takes the same steps, and the edges read the same. |
| every line deck | `noopiter`. On the points we checked the direct operating point failed after 100 iterations, and gmin stepping then found the same solution. |
| every line deck | Edge times are echoed from the start of the input's rising edge. `echo` prints six digits, so the old decks gave 0.1 ps steps past 10 ns (bands 2 and 3). |
| band tops | Run at a 40 ps maximum step. They only size the bit decks. They read up to 8 ps long (band 0), which lengthens that bit deck's low pulse by 8.5 ps, and its delays came out the same to 0.007 ps. |
| detector offsets | The first seven bisection steps run without the fine window (reported as `@probe`, not used). The bracket is then widened by 1.5 ps each way and six fine steps finish it, to 0.06 ps as before. At ss one fine decision point fell 0.12 ps outside the coarse bracket, well inside the margin. The pd bench keeps the plain bisection. |

Every deck's log now ends with its own ngspice CPU time.

## CPU seconds before and after

The decks of the reference and of the new runs were run again one after the other on one core, each
pair back to back, so both sides saw the same load. The machine was busier than during the
reference runs themselves (504 s of user time for the whole tt model run).

| Step | tt before | tt after | ss before | ss after |
|---|---|---|---|---|
| detector offsets | 98 | 83 | 98 | 87 |
| band tops | 58 | 11 | 58 | 14 |
| bits, four decks | 279 | 248 | 329 | 288 |
| window at 400 MHz | 33 | 25 | 32 | 27 |
| edges (unchanged deck) | 175 | 175 | 163 | 163 |
| total | 644 | 542 | 680 | 580 |

## Figures

Both sides are `signoff sim signoff/dabtap.toml model --corner C -j 1` on the schematic, in two copies
of the project that differ only in these benches (folders fitcpu/ref-tree and fitcpu/dev-tree under
build/work). lock_time_us is the same on both sides: 2.120 at tt_1v20_27C, 1.520 at ss_1v14_125C and
2.620 at ff_1v26_m40C. The edges deck is the same, so the shift onto the loop's taps is too (42.58,
19.75 and 51.94 ps).

| Figure (after less before) | tt_1v20_27C | ss_1v14_125C | ff_1v26_m40C |
|---|---|---|---|
| d0, largest of the four bands | -0.033 ps (band 3) | +0.036 ps (band 2) | -0.066 ps (band 2) |
| bit weights, largest | +0.076 ps (band 3) | -0.092 ps (band 2) | +0.134 ps (band 2) |
| element_lsb_s | 3.1753 to 3.1769 ps | 3.6413 to 3.6403 ps | 2.5256 to 2.5284 ps |
| PD offset at the pins | -1.505 to -1.485 ps | -1.909 to -1.909 ps | -1.117 to -1.139 ps |
| MON offset at the pins | -0.679 to -0.665 ps | -0.854 to -0.862 ps | -0.524 to -0.525 ps |
| clock-to-q | 261.19 to 260.85 ps | 383.32 to 385.50 ps | 182.89 to 182.89 ps |
| any measured line point | 0.052 ps | 0.056 ps | 0.068 ps |

At tt and ss the largest line differences are in bands 2 and 3, where the old decks printed 0.1 ps
steps. The ff band 2 deck is below 10 ns, and there the bit deck's period is the cause. Its reference
deck run again with the period moved by -3.5, +3.5 or +20 ps gives the new delays to 0.01 ps, so the
0.07 ps is the step pattern of that one reference period, not a change in what is measured. The
clock-to-q run sits 20 ps from the decision points found, which moved by up to 0.1 ps, and its fall
delay at ss moved by 2.2 ps.

## What we left

The bit decks need their 8 ps step. At 16 ps band 0 code 0 read 3.6 ps long and code 63 0.75 ps long
(tt), so the bit weights moved by up to 2.2 ps. The low pulse cannot be shortened either. The falling
edge's kick on vbn decays over some 20 ns, and band 3's code 63 read about 0.25 ps shorter with a 6.2 ns
low pulse than with 5.0 ns. Running several points in one transient would leave every point with the last
one's kick.

The edges deck is now a third of the fit and was not changed. Its line delay still rises by 0.03 to
0.05 ps a cycle at cycle 48, so the mean of the last four edges is about 0.35 ps short of settled. The
settling is not a single exponential (the ratio per cycle grows from 0.915 to 0.925 at ss), and a fit
to fewer cycles moved the result by 0.1 to 0.4 ps, so we kept the 48 cycles. Its T/100 step also costs
accuracy. Over the first 13 cycles at tt (band 1 code 26, 400 MHz) the master line read 2548.33 ps at
T/100, 2545.63 ps at T/200 and 2545.07 ps at 8 ps, so the shift onto the loop's taps carries about
3.3 ps of step error against the line bench's 8 ps.

A fine window of 8 ps in the detector deck would save another third of its time points and moved the
offsets by up to 0.05 ps. Shortening the window to 150 ps after the edge moved clock-to-q by 9 ps.
Neither is in.

With the drawn element the fit is slower again. The loop bench at tt_1v20_27C on the extracted
dly_elem (build/work/fitcpu/loop-tt) spent 685 s of ngspice CPU on the fit, 234 s of it in the edges deck, on a
busy machine.
