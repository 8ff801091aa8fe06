# retime bench at ss_1v14_m40C_wcs: a pulse lost after the band change

With its operating point mended (retime-operating-point.md), the retime bench runs at ss, -40 C with
wcs passives and fails on a lost pulse. The run is `make crossings` on commit e7b95e9 with the bench
mends, drawn element extracted and every other block a schematic
(build/crossings/retime-ss_1v14_m40C_wcs in that tree).

Band 0 holds the whole 400 to 600 MHz range at this crossing (1.326 to 3.406 ns), and the first
updates at band 0 code 7 load without fault. The last update is the sequence's band change, which goes
to band 1 code 0 and puts the line at 2.79 ns, 1.67 periods at 600 MHz. There an element passes a
falling edge in about 410 ps and a rising one in about 330 ps, so the low half of each pulse loses
about 80 ps in every element. The first pulse that crosses the change is gone by element 6, and taps 6
to 8 stop toggling for the 4 ns left in the run.

This is the condition that doc/notes/retime-lost-pulse.md describes for the schematic element at
ss_1v14_125C, -40 C, and it is the element's edge split at a long band, not the bench's operating
point. The loop does not select band 1 at 600 MHz at this crossing, so the bench's band change is the
only run that reaches it. We changed neither the element nor the bench's band change. Either the
element's rising and falling delays at band 1 are brought closer at the slow corner, cold, or the
bench's band change goes to a band that the logic can select at the corner. That choice is the
lead's.
