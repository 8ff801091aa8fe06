# First edge through an unsettled bank

The first bench started with the line input low. The first falling `mid` edge then pushed the bottom
plate of every off capacitor about 1.1 V below vss, the off switches conducted, and the whole bank
loaded `mid`. The first edge took 390 ps an element at band 0 code 0 on tt, and the low pulse was lost
inside the line. The bench now starts with the input high, so the first falling edge of the input
lifts the bottom plates and the measured rising edge finds them where they sit in running operation.
The first and second rising edges then agree within 0.01 ps (tt, band 1).
