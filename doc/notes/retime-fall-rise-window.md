# The pull-up's current against the retime windows

bias_gen's xn4 sets the pMOS starving current, so it sets how fast the line's falling edges pass an
element against the rising ones. The retime bench at 600 MHz pulls that ratio both ways. At
ss_1v14_125C its band change puts the replica at band 1 code 0, about 1.5 periods long, and a high pulse
that shrinks along the line is lost in element 7 or 8 once falling edges are faster than rising ones. At
ff_1v26_m40C the falling edge that enters an element comes earlier as the pull-up gets stronger, and the
time from a code change to it (retime_margin_after_ps) runs out.

Runs of the retime bench with only xn4 changed (schematic, `signoff sim ... retime -j 1`,
build/work/lead/rt-*, rt30-*, rtv-*):

| xn4 (um) | ss_1v14_125C, after (ps) | ff_1v26_m40C, after (ps) |
|---|---|---|
| 22 | 239.3 | 352.8 |
| 24 | 224.1 | 180.5 |
| 27 | 191.2 | 28.0 |
| 30 | 166.2 | -66.6 |
| 32, 34, 36 | line lost a pulse in element 8 | not run |
| 40 | lost a pulse in element 7 | lost a pulse |

The retime_margin_before_ps figure did not move (343.5 ps at ss, 179.6 ps at ff). The window is narrow,
because the two pulls come from corners where the unstarved part of each edge differs: the second
inverter and the next element's input are a larger share of the delay at the slow corner. We chose 22 um,
which also gave 339.1 ps at tt_1v20_27C. The ff figure at 22 um comes from another operating point
than at 24 um and above (the bench found the line at a different code), which is why it jumps. A flatter ratio over the corners needs the
second inverter balanced against its own load, which is not done.
