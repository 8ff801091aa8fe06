# Master lock judged from the detector's decision point

With the starved element, the CI run of commit b11adf1 read locked = 0 at tt_1v20_27C and
ff_1v26_m40C although the step run's master dithered between two adjacent codes (38 and 39 at tt, 59
and 60 at ff) with lock high and the replica held, as the settling run had. The check then asked for
every master edge of the last four updates to lie within one line LSB of T (at first) or of the PD's
decision point (in the CI run). Those runs show why neither holds for a locked bang-bang loop:

| Corner | Edges from the decision point (ps) | Line LSB of the fit (ps) |
|---|---|---|
| tt_1v20_27C | -1.6 (code 38), +17.3 to +17.7 (code 39) | 17.33 |
| ss_1v14_125C | +1.25 (code 27), -19.3 (code 26) | 20.17 |
| ff_1v26_m40C | -8.6 to -13.4 (code 59), +10.3 to +10.5 (code 60) | 13.32 |

A code that sits on the decision point may dither with its neighbour on either side, so one code can
lie up to a whole step past the point. At ff the step from 59 to 60 is about 21 ps against the fit's
band-average LSB of 13.3 ps, a DNL the line sweep judges, and code 59's edges move by 5 ps within the
window.

The check now asks that the master's edges bracket the decision point, (line delay - T) + off_pd, to
within one element LSB (about how well the fit places that point), that its codes over the window are
two adjacent ones, and that it stays within T/4 of T against a harmonic lock. Unit tests cover a known
dither with an offset of each sign, a code on the decision point, and a dither over codes two apart.
The three CI step runs, measured again from their saved waveforms with this check, read locked 1.
