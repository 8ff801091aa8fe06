# dly_elem layout: extracted loads against the wiring estimate

Before the element was drawn, its schematic carried 10 fF of wiring on `mid` and 1 fF on each bottom
plate. The first clean layout (DRC and LVS pass on dly_elem and rep_line) gives these totals in
build/extracted/dly_elem.spice, from `signoff extract signoff/dly_elem.toml dly_elem` (Magic,
capacitance only).

| Node | Estimate (fF) | Extracted (fF) | To vss (fF) | To mid (fF) |
|---|---|---|---|---|
| mid | 10 | 14.27 | 5.44 | - |
| x0 | 1 | 0.97 | 0.46 | 0.25 |
| x1 | 1 | 1.31 | 0.43 | 0.32 |
| x2 | 1 | 1.66 | 0.47 | 0.42 |
| x3 | 1 | 2.13 | 0.58 | 0.55 |
| x4 | 1 | 2.88 | 0.84 | 0.73 |
| x5 | 1 | 3.62 | 1.51 | 0.91 |
| y0 | 1 | 4.07 | 1.61 | 1.10 |
| y1 | 1 | 5.89 | 2.42 | 1.48 |

Most of `mid`'s load to vss is the fringe of the TopMetal1 bus (Magic's deck gives about 37 aF/um of
TopMetal1 edge to the substrate). The bus runs about 37 um across the tile from xn1 to xn2. A narrower
strap to each cap, with the bus moved 0.6 um further from the caps, saved nothing (14.30 fF, scratch
run). Another 1.9 fF goes to tail and ptail through xn1's and xp1's own contact columns.

The coupling from `mid` to each bottom plate lies in parallel with its MIM. It comes from the
TopMetal1 cover's edge over the Metal5 ring, so it grows with the cap's perimeter and not with its
area. If it all adds to a bit's step, bits 0 to 4 gain 2.27 fF together and bit 5 gains 0.91 fF. The
31 to 32 step would then shrink by about 1.4 fF, or 0.6 of a 2.13 fF unit. The trims of xc0 and xc5
were set on the schematic, so the DNL sweep must be rerun on the extracted netlist before they are
trusted.

The fine plates have since been shielded from each other and resized (line-dnl-extracted.md). On that
layout (`make extract`) mid carries 14.63 fF and the fine bottom plates 1.24, 1.90, 2.33, 2.97, 3.94 and
4.34 fF (x0 to x5), of which 0.88 to 2.81 fF goes to vss through the shields; the band plates are as above.
