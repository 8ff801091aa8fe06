# Delay line

The master and replica lines are the same subcircuit, `dly_line`. It chains eight `dly_elem` and buffers
the line input and every element output with a `tap_buf`. The sizes below are a first cut on the
schematic. They meet the delay range, band overlap, LSB and DNL targets at every corner and temperature
we ran. The supply sensitivity misses its target (see Known misses).

## Element

Each element is two inverters with a switched capacitor bank on the node between them (`mid`). Every
cap_cmim has its top plate on `mid` and its bottom plate on the drain of an nMOS switch to vss. An on
switch therefore holds the bottom plate at vss with full gate drive. An off switch leaves its drain
junction in series with the capacitor, and that bottom plate swings with `mid` above vss, so the off
switch stays off.

A rising line edge is timed by the first inverter's nMOS (discharging `mid`) and by the second
inverter's pMOS. These two devices and the tap buffer's input nMOS carry the matching area. The other
devices only shape the falling edge and are kept small to keep `mid` light.

| Device | Size (um) | Reason |
|---|---|---|
| xn1 | 2.8 / 0.45, ng=2 | about 1.7 kohm at tt sets the LSB, W*L of 1.26 um2 for matching |
| xp1 | 6.3 / 0.2, ng=2 | pull-up close to xn1, with a length near xn1's so the balance holds over temperature |
| xc0 .. xc5 | 1.17, 1.633, 2.332, 3.319, 4.716, 6.683 squares | 1.05, 2, 4, 8, 16 and 31.93 units of 2.13 fF |
| xs0 .. xs5 | 0.07 um of width a unit, 0.15 / 0.26 for bit 0 | the same switch RC on every bit |
| xcb0, xcb1 | 8.03 and 10.61 squares | 46 and 80 units |
| xsb0, xsb1 | 1.61 and 2.8, ng=2 | 0.035 um a unit, light on `mid` at band 0 |
| xp2 | 5.0 / 0.16, ng=2 | rising output edge, area against threshold mismatch on the slow `mid` edge |
| xn2 | 1.6 / 0.13, ng=2 | falling edge only |

The bit 0 and bit 5 capacitors are trimmed away from binary. Bit 0 is slightly larger and bit 5
slightly smaller, which centres the DNL at the 31 to 32 step between the slow and fast corners. The
band weights are not binary (80 rather than 92 units), so that band 3 is needed at the fast corner to
reach 400 MHz. Both band switches are parts that the 400 MHz range needs at ff_1v26_m40C. With xsb0
open the line reaches only 2.37 ns there, and with xsb1 open only 1.99 ns. The fine bank's largest switch is a poor choice for a planted fault,
because band 3 code 31 still gives 2.51 ns at that corner.

An element has 12 transistors (four in the inverters, eight switches) and eight MIM capacitors.

## Tap buffer and line

`tap_buf` is an inverter pair. Its input nMOS (1.2 / 0.26) times the rising tap edge and is sized for
matching, and its output pMOS (3.0 / 0.2) drives two flip-flop D inputs and 10 fF. A tap_buf has four
transistors.

In `dly_line`, each element output carries an estimated wire load of 4 fF (`cw1` to `cw8`, about 25 um
of routing to the next element and its tap_buf). The last element has no next element, so a dummy gate
load (0.94 of an element input, `xpd` and `xnd`) is placed on `n8`. Without it the last spacing came out
7% short. The line has 134 transistors and 64 MIM capacitors.

## Results

Figures from the line bench on the schematic (dly_elem and tap_buf netlists, dly_line included), at
each corner's supply.

| Corner | Temp (C) | delay_min_ns | delay_max_ns | band_overlap_min_pct | lsb_ps | dnl_lsb | supply_sensitivity | power_mw |
|---|---|---|---|---|---|---|---|---|
| tt_1v20_27C | 27 | 0.898 | 4.588 | 28.3 | 2.53 | 0.12 | 1.67 | 1.26 |
| tt_1v20_27C | -40 | 0.792 | 3.980 | 28.5 | 2.20 | 0.13 | 1.73 | 1.47 |
| tt_1v20_27C | 125 | 1.057 | 5.623 | 28.3 | 3.13 | 0.12 | 1.50 | 1.10 |
| ss_1v14_125C | 125 | 1.317 | 7.768 | 28.0 | 4.41 | 0.11 | 1.77 | 0.80 |
| ss_1v14_125C | 27 | 1.138 | 6.560 | 27.9 | 3.71 | 0.11 | 1.95 | 0.89 |
| ss_1v14_125C | -40 | 1.013 | 5.801 | 28.1 | 3.29 | 0.12 | 2.02 | 0.99 |
| ff_1v26_m40C | -40 | 0.635 | 2.869 | 28.9 | 1.55 | 0.15 | 1.51 | 2.11 |
| ff_1v26_m40C | 27 | 0.725 | 3.370 | 28.6 | 1.83 | 0.14 | 1.43 | 1.81 |
| ff_1v26_m40C | 125 | 0.865 | 4.244 | 28.5 | 2.33 | 0.13 | 1.28 | 1.49 |

The bench's LSB comes from band 1. Band 0 has the largest LSB, 4.78 ps at ss_1v14_125C, and that is the
band the slow corner locks in. The power figure is the whole line (elements and tap buffers) at the
500 MHz lock code of that corner.

Delays at tt_1v20_27C, line bench, schematic (ns).

| Band | Code 0 | Code 63 |
|---|---|---|
| 0 | 0.898 | 2.280 |
| 1 | 1.861 | 3.138 |
| 2 | 2.550 | 3.766 |
| 3 | 3.422 | 4.588 |

Within a band the delay bows above the straight line between its ends by about 1.1 line LSB at
mid-band (21 ps at tt, 38 ps at ss, 14 ps at ff, band 1), so a fit that needs to hit the lock code
should carry a quadratic term in the code.

The sequencer settles in the lowest band that reaches T. With the band ends above, 400 to 600 MHz uses
band 0 at ss_1v14_125C, bands 0 and 1 at tt_1v20_27C, and bands 1, 2 and 3 at ff_1v26_m40C (band 3 only
for T above 2.37 ns).

These figures come from scratch runs outside the line bench and are estimates.

| Figure | Value | Run |
|---|---|---|
| Mismatch sigma of a tap spacing | 1.05% at tt (band 1 code 16), 1.24% at ss (band 0 code 20) | kit mismatch libraries on every device and MIM, 20 and 12 seeds, the six spacings from tap1 to tap7 |
| Power of one element | 0.133 mW | tt, 500 MHz, band 0 code 51 (D = 2.04 ns), elements on their own supply |
| tap8 high time at 500 MHz near lock | 58.5% tt, 49.8% ss, 64.6% ff | line bench deck at a 2 ns period |

## The line bench

`benches/linechar.py` writes one deck for a list of (band, code) points and runs them in one ngspice
session, changing the code sources with `alter`. The eight master elements all take the same code. A
pulse source with 50 ps edges drives the line input through 100 ohm and a kit inverter (sg13g2_inv_2).
The line input sits high at the start, falls, and rises half a period later, and the delay is tap8's
first rise minus tap0's first rise. The preceding falling edge puts every off switch's bottom plate in
its running state. We use a 10 ns period for the band ends so that the slow corner's band 3 pulses
survive, and 5 ns for the band 1 sweep. Against a 500 MHz square wave the delay near the lock code
differed by 0.2 ps at tt, 0 ps at ss and 3.3 ps at ff. The maximum time step is 8 ps, because 25 ps left
about 0.1 LSB of noise in the DNL at ff.

Every tap carries two copies of the D input stage of sg13g2_dfrbp_1 (its four input transistors with
the kit's sizes and junctions) and 10 fF. The whole kit cells tripled the run time, and with them on
tap0 and tap8 the delays moved by less than 0.05 ps.

`benches/line.py` runs the band ends, the 64 codes of band 1, vdd plus and minus 5 mV at band 1 code 32,
and the power at the 500 MHz lock code, three ngspice sessions at a time. It writes every delay to
`line/line_table.txt` under `SIGNOFF_DIR`. A run takes about 2 minutes at tt_1v20_27C and
ss_1v14_125C and 1.2 minutes at ff_1v26_m40C on this machine. `supply_sensitivity` is printed as a
magnitude, and the delay falls as the supply rises.

## Known misses

- Supply sensitivity is 1.28 to 2.02 %/% against the 1.2 %/% target, worst at ss -40 C. The element
  has no mechanism yet (see the note Supply sensitivity of the line).
- The mismatch estimate at the slow corner, 1.24%, is at the 1.2% target.
- The line stretches high pulses at the fast corner (tap8 high for 64.6% of a 500 MHz period), because
  xp1 is weaker than xn1 there. The 40% minimum pulse stretch row may see this on the replica.
