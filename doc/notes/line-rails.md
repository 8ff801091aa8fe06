# Rails of the drawn line

Each dly_elem tile now carries vdd and vss straps on Metal3, Metal4 and Metal5 over its whole length, so
abutted tiles form continuous straps and the line can be fed at both ends. The straps are joined to the
Metal1 rails by via stacks with two by two cuts at each level, about every 2.5 um (12 stacks on vss and
14 on vdd a tile). rep_line labels vdd and vss on Metal5 at both of its ends, which is where the line's
supply is brought in.

| Rail | Layer | Rows (um) | Width (um) |
|---|---|---|---|
| vss | Metal1 rail | 0 to 1.0 | 1.0 |
| vss | Metal3 | 0 to 0.95 | 0.95, 0.25 below the vbn rail |
| vss | Metal4 | 0 to 1.8, and 0 to 1.0 for 9.9 um below the largest fine plate | 1.8 and 1.0 |
| vss | Metal5 | 0 to 1.8, broken for 9.9 um below the largest fine plate | 1.8 |
| vdd | Metal1 rail | 27.4 to 28.4 | 1.0 |
| vdd | Metal3 | 27.45 to 28.7 | 1.25, 0.25 above the vbp rail |
| vdd | Metal4 | 25.86 to 28.7 | 2.84, 0.6 from the band plates |
| vdd | Metal5 | 26.26 to 28.7 | 2.44, 1.0 from the band plates |

The vss straps stay narrow below the largest fine plate (bit 5) because Magic's extraction counts
fringe capacitance out to 8 um, and every femtofarad that a strap adds to a bottom plate's load takes
about 0.9 fF off that bit's weight. Bits 0 to 4 are sized for the plates' present load
(doc/notes/line-dnl-extracted.md), so a wide strap there would move the DNL at the carry into bit 5.
There is no TopMetal1 strap. Drawn 1.64 um from the band cover of mid, it added 1.3 fF between mid and
vdd (0.75 fF to mid in all), where the straps as drawn add 0.12 fF. Even so, the straps as drawn
move the band 1 DNL at the slow corner at -40 C from 0.093 to 0.155 LSB (doc/results/sweeps.md).

## Resistance of a tile

The figures below are the resistance along one tile (40.92 um) with every strap in parallel with the
Metal1 rail, from the drawn widths and the sheet resistances of the kit's Magic extraction deck
(Metal1 110, Metal3 to Metal5 88 mohm/sq typical; 135 and 103 at the high corner; 85 and 73 at the low
one). The inner Metal1 vss strap between the switch rows is left out, so the vss figure errs slightly
high.

| Rail | Typical (ohm) | High (ohm) | Low (ohm) | Metal1 rail alone, typical (ohm) |
|---|---|---|---|---|
| vdd | 0.491 | 0.578 | 0.404 | 4.50 |
| vss | 0.824 | 0.973 | 0.673 | 4.50 |

The vias are not in these figures. The same deck gives 9 ohm a cut for Via1 to Via4 (20 at the high
corner), so a stack of two by two cuts from Metal1 to Metal4 or Metal5 is about 9 ohm, and a tile's
stacks in parallel are about 0.75 ohm on vss and 0.64 ohm on vdd. Only a tile's own current passes
them on its way to the Metal1 rail, which drops about 0.1 mV in every tile alike.

In the line's netlist we put one resistor of the figure above between neighbouring tiles on each
rail, and half of it from each end tile to its feed. The high figures go with the wcs passives of
ss_1v14_125C and the low ones with the bcs passives of ff_1v26_m40C.

## Drop along the line

The review's 15.6 mV (vdd) and 9.1 mV (vss) at tile 8 of a Metal1-only line fed at tile 1 come from
4.5 and 2.6 ohm a tile, which gives about 124 uA a tile. With ten tiles (the line and its two end tiles)
each drawing that current and the line fed at both ends, the drop at the middle is 12.5 times a tile's
current times a tile's resistance, and 6.5 times at tiles 1 and 8.

| Rail | Metal1 only, fed at tile 1, tile 8 (mV) | Straps, fed at both ends, middle (mV) | Straps, tiles 1 and 8 (mV) |
|---|---|---|---|
| vdd, typical | 15.6 | 0.76 | 0.40 |
| vdd, high | | 0.89 | 0.47 |
| vss, typical | 9.1 | 1.27 | 0.66 |
| vss, high | | 1.51 | 0.78 |

With both ends fed the line is symmetric, so tiles 1 and 8 see the same drop and the bow is at the
middle. These are hand estimates from the drawing. No simulation has carried them yet.
