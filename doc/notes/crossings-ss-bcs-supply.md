# Line supply sensitivity at ss transistors with bcs passives

At ss_1v14_125C_bcs the line moves 1.418 %/% with the supply at its 400 MHz codes (band 1 code 53,
2.5186 ns at 1.135 V and 2.4875 ns at 1.145 V), against the 1.2 %/% budget. Every other crossing meets
the row (0.627 at ss_1v14_m40C_wcs, 0.353 at ff_1v14_125C_bcs, 0.009 at ff_1v26_m40C_wcs), and the
sign-off corner ss_1v14_125C gives 0.843 at its worst temperature. These are line bench runs of `make
crossings` on commit e7b95e9 with the bench mends, drawn element extracted and every other block a
schematic. The schematic element gave 1.421 %/% there, so the drawing did not change it.

To find which passive sets it, the same bench ran twice more at ss, 1.14 V, 125 C with the resistor and
capacitor corners split (scratch configuration in build/, 86 and 89 s of CPU):

| Resistors | Capacitors | 400 MHz codes | Supply sensitivity (%/%) |
|---|---|---|---|
| bcs | bcs | band 1 code 53 | 1.418 |
| bcs | wcs | band 1 code 38 | 1.418 |
| wcs | bcs | band 0 code 58 | 0.852 |

The capacitor corner does not change the figure, so the cause is rhigh in bias_gen. With the slow devices' high threshold
across the low bcs rhigh, hot, the reference draws 22.1 uA (8.4 uA at ss_1v14_m40C_wcs, 15.9 uA at
ff_1v14_125C_bcs), and each starving branch 108 uA. The bias bench there gives the least saturation
margin of all crossings (41 mV) and the largest pull-down supply sensitivity (0.238 %/%). With that much
current the starving devices limit mid's edges less, so the starved share of the delay, which grows
with the supply, no longer cancels the second inverter and the tap buffer, which shrink with it.

We tried no change of bias_gen or the element, since both belong to other work in this issue. A
reference that does not follow rhigh's corner as far, or a starving current set lower where rhigh is
low, would be the places to look. The row stays on the open list (crossing-ss-bcs-supply).
