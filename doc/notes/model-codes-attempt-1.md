# Model codes against the transistors, attempt 1

The model now takes the detector offsets from the pd deck (benches/pdchar.py) and the line's measured
codes around each lock (benches/linefit.py). At every corner its lock code equals the code where the
line bench's delay crosses T minus the PD offset. Against the whole loop on transistors it is still
off, and by the same sign every time.

| Corner | Model and settling run | Full run on transistors | Two-run replica error | Full-run replica error |
|---|---|---|---|---|
| tt_1v20_27C | dither 49/50, r = 398 | dither 49/50, r = 396 | 8.73 ps | 3.31 ps |
| ss_1v14_125C | dither 16/17, r = 134 | dither 16/17, r = 132 | 13.76 ps | 2.18 ps |
| ff_1v26_m40C | dither 32/33, r = 258 | dither 31/32, r = 256 | 5.93 ps | 3.00 ps |

The two-run figures are from `signoff sim signoff/dabtap.toml loop` at each corner, the full-run
figures from `make loop-full` (the ff run measured again from its saved waveforms after the fix of
the master window, below). All are schematic.

The monitor's own decisions in the full runs put its threshold where the replica reads 3.3 to 5.9 ps
long at tt, taps to taps, and the PD's where the master reads between -3.3 and +6.8 ps at ff. The pd
deck's offsets at the pins (-3.42 ps at tt, -2.64 ps at ff) fall inside both. The model works in the
line bench's delays, whose taps all carry the same load, so it takes the offset against the line
nodes instead (-11.49 ps at tt). That pairing puts the threshold about two element LSBs above where
the loop's monitor turns, so the line in the loop is a few ps longer at the same code than the line
bench's. The line bench drives its line from a kit inverter and loads every tap alike, where the loop
drives it from ref_buf and loads tap0, tap3 and tap8 with detector pins, and the replica's code bits
come from rep_retime.

Next attempt: measure the line in the loop's own surroundings (ref_buf drive, the detector pins on
its taps), which the equal pin set of the next issue (design review R3-2, R3-3) also changes, and fit
the model to that.

While comparing, the master error of the ff step run read 57 ps. The window took the last tap0 edge
of each update, which is still in the line when the next update's code arrives. An edge now counts
only if it reaches tap8 before the next clk_div8 rise.
