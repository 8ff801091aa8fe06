# retime bench at ff_1v26_m40C_wcs: the step near lock left the line 8% long

The retime bench picks its code near lock from two points of each band. Within three codes of the
interpolated lock code it takes the step that flips the most fine bits, so that the large switches move
too, and then it requires the line to stay within 8% of the period, or the windows are not those of
lock. On the drawn element at ff, -40 C with wcs passives, band 0 runs from 1.220 to 3.472 ns, so a code
is about 36 ps of line delay. The interpolated lock code was 12.5, the bench took code 15 (15 to 16 flips
five bits), and the line ran at 1.802 ns against 1.667 ns. Interpolation put code 15 at +5.3%, and the
rest came from the line's curve between the two points. The schematic element had passed here (178.3
and 353.1 ps).

A tolerance on the interpolated delay would have changed the code at tt_1v20_27C too, where code 31 is
+4.7% by interpolation and the CI run of commit 376d83e measured its margins there (a scratch run with a
4% cut took code 27 and gave 245.1 and 330.7 ps, against 247.6 and 319.7 ps). So the bench now keeps its
choice and, only when the run then fails the 8% check, repeats the run at the next code in the same
order of preference, up to two more codes. A corner whose first code passes runs exactly as before, and
ff_1v26_m40C gave the CI figures again (181.7 and 315.6 ps, 276 s of CPU).
