# Fault: the refloss timer resistor drawn too short

The planted circuit fault for refloss_false (tests/cases/faults/refloss_timer_short.patch) draws
refloss_det's timing resistor xr1 8.2 um long in place of 82 um. The timer then runs out within
one gap between reference edges, and refloss pulses on almost every half-cycle.

Our first choice was the resistor drawn ten times too wide (w=5u). It lowers the resistance ten
times but also puts ten times the resistor's own capacitance on the timing node, and the reset
pulse adds its own width to the time. With the patch on a copy, the row still passed at
ss_1v14_125C (margin 1.59 at -40 C and 1.22 at 125 C), so that slip could hide at the slow corner.

The short resistor fails the row at every corner (refloss bench, schematic, patched copy):

| Corner | -40 C | 27 C | 125 C |
|---|---|---|---|
| tt_1v20_27C | 111 | 111 | 112 |
| ss_1v14_125C | 0 (margin 1.27) | 0 (margin 1.16) | 55 |
| ff_1v26_m40C | 112 | 112 | 112 |

At the slow corner, cold and room temperature, the reset pulse and the node's other capacitance
keep the time just above one gap, so only 125 C flags there. Without the patch false_flags is 0
everywhere, with margins from 2.99 (ff_1v26_m40C at 125 C) to 8.43 (ss_1v14_125C at -40 C).
