# dly_elem layout: rail straps and the plates' load

The first straps were as wide as the free rows allowed: Metal4 and Metal5 on vss from the bottom edge
to 0.2 and 1.0 um below the largest fine plate, Metal4 and Metal5 on vdd from 0.25 and 0.6 um above the
band plates, and a TopMetal1 vdd strap 1.64 um above mid's band cover. DRC and LVS passed, but the
extraction moved the loads that set the bank's weights:

| Net | Before straps (fF) | First straps (fF) | As drawn (fF) |
|---|---|---|---|
| mid | 14.625 | 15.370 | 14.749 |
| x5 (bit 5's bottom plate) | 4.342 | 4.925 | 4.516 |
| x4 | 3.937 | 3.957 | 3.980 |
| y1 (band bit 1's bottom plate) | 5.886 | 7.259 | 6.560 |

Magic's deck counts fringe capacitance out to 8 um (sidehalo), so even a strap that keeps 1 um from a
plate adds to it. An off bit leaves about Cm*Cg/(Cm+Cg) on mid, so 0.58 fF more on x5 takes about
0.53 fF (0.25 LSB) off bit 5's weight against bits 0 to 4, which are sized for the old load. That
would move the DNL at the carry into bit 5 by about a quarter of an LSB. The TopMetal1 strap put
1.3 fF between mid and vdd.

We dropped TopMetal1, kept the vss straps at the rail's width below the largest plate (Metal4 only,
Metal5 broken there), and moved the vdd straps to 0.6 and 1.0 um above the band plates. Metal3 runs
beside the bias rails on both sides, where it is shielded from the plates by Metal4. That leaves x5
0.17 fF higher (about 0.08 LSB) and mid 0.12 fF higher. The element bench at ss_1v14_125C gives
164.2 ps at -40 C for the rising edge, against 162.3 ps before the straps, and the band 1 sweep there
at that temperature lost 0.06 LSB of DNL at the carry into bit 5 (doc/results/sweeps.md).

The first try of the narrow vss strap failed M5.c1 at every stack below the largest plate, because
the stacks there still had their Via4 cuts with no Metal5 above them. Those stacks now stop at Metal4.
