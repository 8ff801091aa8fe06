# Extracted element: fingers cost twice the simulation time

Magic writes the drawn element with one instance per finger, 28 transistors where the schematic has
14 multi-finger devices, and about 130 wiring capacitors. With that netlist the line bench at
tt_1v20_27C, 27 C took 149 s of CPU against 63 s on the schematic (the band-ends deck alone 94 s against
32 s), which would have pushed CI far past its budget.

We first merged parallel fingers into one device with ng and the summed junction areas. That made the
element 10% faster (element bench at tt_1v20_27C, 27 C: 103.8 ps against 115.2 ps on Magic's netlist).
The kit's PSP wrapper passes explicit areas straight through with nf = ng, and the model then counts the
gate-edge part of the junctions differently from single fingers, so this netlist was not the drawn element.

Folding the fingers with m instead (layout/fold_fingers.py, same W, L and per-finger areas, their mean so
the sums stay exact) gives the same element delay to 0.01 ps and the same line delays to five digits as
Magic's netlist, and the band-ends deck runs in 48 s. The rest of the difference to the schematic is the
wiring capacitance (40 s without it). `make extract` runs Magic through `signoff extract` and the fold,
and the configurations take the folded netlist as the project's own extraction; signoff checks that it
matches the schematic and holds Magic's capacitance.
