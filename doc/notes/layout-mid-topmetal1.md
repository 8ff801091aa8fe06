# dly_elem layout: mid on TopMetal1

We join the top plates with a TopMetal1 bus that runs between the fine row and the band row. The kit's
cmim PCell draws its TopMetal1 0.01 um inside a large MIM, and a strap that crosses the MIM edge to reach
it fails MIM.e (0.6 um from TopMetal1 to MIM). Magic doesn't join such a strap to the plate either,
so LVS found each big cap's top plate on a net of its own. Every cap therefore gets a TopMetal1 cover
0.045 um beyond its MIM (1.64 um square on xc0, the TM1.a minimum width), and the cover runs at its full
width up to the bus. A narrower strap leaves a notch between the cover and the bus that is under
the 1.64 um of TM1.b. Neighbouring covers are kept 1.64 um apart.

The first rep_line failed TM1.b at every joint between tiles. The bus of one tile ended 0.94 um from
the next tile's bus, and the two carry different mid nets. The bus now stops at the via stacks over
xn1 and xn2, which leaves 1.94 um across each joint.
