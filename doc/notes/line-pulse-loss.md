# Pulses lost at long delays

With a 400 MHz input, band 3 at the slow corner and the hot ends of every corner returned no tap8 edge.
Two things added up. The half period (1.25 ns) was shorter than a few `mid` time constants at the
largest capacitance, and the rise and fall delays drifted apart with temperature while xp1 had the
minimum length and xn1 0.45 um. We moved xp1 to 0.2 um and resized it, which keeps rise and fall within
15% of each other near the 500 MHz lock codes and within 18% at band 3 code 63, from -40 to 125 C. The
bench now measures with a 10 ns period. Near the lock code a 500 MHz input gives the same delay within
3.3 ps.
