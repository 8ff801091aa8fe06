# Model codes against the transistors, attempt 3

Attempts 1 and 2 moved the model's line onto the loop's own taps and took the detectors' offsets at
their pins, and the model then chose the transistors' codes at tt and ff but r 230 against 228 at ss on
the drawn element. Most of the ss gap in the two-run form turned out to be the step run's time step
(doc/notes/loop-step-convergence.md). This attempt rests on two changes to what the model is fitted
from, and on the first CI-form runs in which the monitor on transistors chooses r.

## What changed

The pd and monitor decks now drive each detector's tap0 from ref_buf's branch, as dabtap_top does
(doc/notes/detector-tap0-drive.md). The offsets at the detectors' pins, which the model takes, moved by
0.05 ps or less, so the detectors' tap0 was not a cause of the gap.

The line fit reads the codes below each carry as well as the single bits, fits bit weights with a bow,
and measures the codes the lock and the replica use once the fit is moved onto the loop's taps
(doc/notes/model-line-carries.md). The single bits' sum had been up to 35 to 60 ps off at band 0's and
band 1's upper codes; the fit's worst error at a measured code is now -5.6 ps at tt in the model bench
(400 MHz) and -11.8, -11.2 and -4.6 ps at tt, ss and ff in the whole-loop runs (500 MHz fit, commit
bbe50b1), each at a window code measured at the loop's period against decks at twice the band's top.

## Result

| Corner | Model (settling run): dither, r | Whole loop on transistors: r | Step run, MON on transistors: r | Replica error at r, model and whole loop (ps) |
|---|---|---|---|---|
| tt_1v20_27C | 40/41, 321 | 321 | 321 | -0.99, -1.78 |
| ss_1v14_125C | 28/29, 227 | 227 | 227 | -0.39, -0.56 |
| ff_1v26_m40C | 16/17 (band 1), 135 | 136 | 136, with the master at 17/18 | +1.18, -0.68 |

The whole-loop runs are `make loop-full` at each corner on commit bbe50b1 (extracted element, every
other block a schematic, README "The whole loop on transistors"). The step runs are the loop bench's
released step run on branch loopmon (doc/notes/loop-monitor-on-transistors.md), in which the logic's own
search with MON on transistors chooses r. The model's settling runs are those of the same loop bench runs
(commit 14ca9e1). The model and the transistors choose the same r at tt and ss and r one element LSB
apart at ff (135 against 136, with the master one code higher on transistors, 17/18 against 16/17,
the master 11.9 ps from T on average over the whole-loop run's last four updates, with an 18.1 ps line LSB), and at the transistors' r the replica errors agree within 0.8, 0.2 and
1.9 ps, less than one element LSB (2.9, 3.3 and 2.3 ps). The settling of the warm start matched update for update at tt and ss and took
one more update on transistors at ff (8 against 7).

So the row model-codes, which asks for the model's codes within one of the transistors', is closed with this attempt. What remains between the two is the step run's
time-step error at the T/100 bound, which stays listed as loop-step-convergence.
