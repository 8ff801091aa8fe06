# Supply sensitivity of the element: starving both edges of mid

The first element moved its line by 1.28 to 2.02 %/% of supply (CI line bench at band 1 code 32,
commit 2fa176b), and the budget is 1.2 %/% at every corner and temperature. The review of the first loop
had tried two mechanisms at ss, -40 C only: light starving of the pull-down from a fixed gate voltage
(-1.16 %/% at 0.75 V, +59% delay) and rppd in series with the first inverter's devices (-1.45 %/% with
the delay doubled). The resistor misses at that corner already, so we did not run it further. These
runs chose the starving. All are scratch line runs (the line bench's deck, eight elements, every tap
loaded as in the IP), sensitivity for +-5 mV, schematic, in build/explore.

| Attempt | Bias | tt 27 C | ss -40 C | ss 125 C | ff -40 C |
|---|---|---|---|---|---|
| none (CI, band 1 code 32) | - | -1.67 | -2.02 | -1.77 | -1.51 |
| pull-down starved, 400 uA a device | ideal current into a diode | -1.45 | -1.84 | failed run | -1.22 |
| both sides starved, 352 uA | ideal current into a diode | -0.81 | -1.74 | -1.36 | -0.35 |
| the same with xn1 at 8 um | ideal current into a diode | -0.42 | -0.90 | | |
| as built (line bench, 400 MHz codes) | bias_gen | -0.32 | -0.64 | -0.88 | -0.06 |

Starving the pull-down alone was too weak at the slow corner, and it leaves mid's rise on an unstarved
pMOS, so the falling edge would drift against the rising one by up to 2x over the corners and the pulse
would close along the line. With both sides starved from the same reference the fall-to-rise ratio
stays between 0.93 and 1.18 at every corner. The third row was still at -1.74 %/% at ss, -40 C because
xns sat at the knee of its curve: with a 4 um xn1 the tail node reached only about 0.2 V, so xns's
current rose with vdd and cancelled most of the starving (finding R4-3 of the review). An 8 um xn1 keeps
xns saturated. The LSB and the shortest line set the starving current: 440 uA a device at tt gives an
LSB of 2.9 ps (3.5 allowed) and band 0 code 0 of 1.36 ns at ss, -40 C with the wiring estimate (1.5
allowed).
