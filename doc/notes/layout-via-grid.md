# dly_elem layout: off-grid via centres and a tie beside xn2

The first DRC run of the drawn element (signoff run signoff/dly_elem.toml --only drc) found V1.a to
V4.a on the via stack of xsb1's drain. That stack is centred half a device width from the switch's
left edge, which falls between 5 nm grid points. Snapping each edge of the cut on its own gave 0.185 or
0.195 um cuts, while the rule allows exactly 0.19 um. The script now snaps the centre before it adds
the half widths.

The same run found pSD.j (0.30 um from pSD to an nMOS gate) on a ptap1 placed at the end of the vss
strap, right beside xn2's gate. We dropped that tie. The tie at xc0's ring is 4 um away and still
covers xn2 for latch-up (LU.b allows 20 um).
