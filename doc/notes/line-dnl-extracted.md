# DNL of the drawn element

The extracted element gave a band 1 DNL of 0.467 LSB at ff_1v26_m40C, -40 C, against 0.25. The worst
steps were at the carries into bits 3 and 4 (15 to 16 +0.47, 7 to 8 +0.28, 39 to 40 +0.25). We fitted
each sweep with a least-squares model of the delay against the code bits, with a square term in the code
for the bow of about 1 LSB that the schematic already had. On the schematic that model leaves 0.02 LSB
rms. On the extracted element it leaves 0.12 LSB rms, and adding one product term for each pair of
neighbouring bits brings it down to 0.015 LSB. Those terms are -0.12, -0.20, -0.26, -0.35 and -0.46 LSB
for the pairs from bits 0 and 1 up to bits 4 and 5. They follow the extracted coupling between the
neighbouring bottom plates (0.18, 0.27, 0.33, 0.41 and 0.53 fF), which comes from the facing edges of
their Metal5 plates, 0.59 um apart. An off bit sees that coupling as a load to ground only while its
neighbour is on, so the step of one bit depends on its neighbours. No choice of sizes cancels such
terms. The best trim we could find on the fitted model still left 0.246 LSB at ff alone.

We therefore put a vss shield on Metal5 in each gap between neighbouring fine plates (0.2 um wide, 0.3 um
from each plate, tied to the vss rail through a via stack below the bank). The gaps grew from 1.79 to
2.0 um. The coupling dropped to 0.01 to 0.02 fF and the pair terms to 0.01 LSB or less. The shield adds
0.4 to 1.2 fF from each bottom plate to vss. An off bit still leaves Cm*Cg/(Cm+Cg) on mid, where Cm is
the MIM with its coupling to mid and Cg is the bottom plate's load to vss, so its weight is about
Cm^2/(Cm+Cg). Cg is a larger share of a small cap, and bits 0 to 2 lost 12 to 16% of their weight against
bit 5. That model predicts the weights measured on the shielded bank to within 2%. The weights per unit moved by
1.4% or less between ff_1v26_m40C and ss_1v14_125C, so the MIM's corner against the fixed wiring
matters much less than the plate's load.

We sized bits 0 to 4 with the same model from the extraction, keeping bit 5 at 6.685 um. The switches
are unchanged. Every layout passed DRC and LVS. Each sweep is the line bench's band 1 sweep (64 codes,
5 ns period) on the extracted element. The units are the MIM's own capacitance (1.5 fF/um2 and 40 aF/um
of edge) over 2.135 fF.

| Attempt | xc0..xc4 side (um) | Units | Corner | DNL (LSB) | Worst step | LSB (ps) |
|---|---|---|---|---|---|---|
| drawn, no shield | 1.17, 1.635, 2.33, 3.32, 4.715 | 1.05, 2, 4, 8, 16 | ff_1v26_m40C, -40 C | 0.467 | 15 to 16 | 2.32 |
| shield | 1.17, 1.635, 2.33, 3.32, 4.715 | 1.05, 2, 4, 8, 16 | ff_1v26_m40C, -40 C | 2.184 | 31 to 32 | 2.19 |
| shield | same | same | ss_1v14_125C, 125 C | 2.115 | 31 to 32 | 3.29 |
| first sizing | 1.25, 1.755, 2.465, 3.43, 4.79 | 1.19, 2.30, 4.45, 8.52, 16.48 | ff_1v26_m40C, -40 C | 0.272 | 31 to 32 | 2.26 |
| first sizing | same | same | ss_1v14_125C, 125 C | 0.251 | 31 to 32 | 3.39 |
| second sizing | 1.255, 1.765, 2.48, 3.445, 4.8 | 1.20, 2.32, 4.51, 8.60, 16.56 | ff_1v26_m40C, -40 C | 0.055 | 61 to 62 | 2.27 |
| second sizing | same | same | ss_1v14_125C, 125 C | 0.081 | 15 to 16 | 3.40 |

The second sizing is the one drawn. The tile grew from 39.48 to 40.92 um. The LSB column is the sweep's
own (band 1 span over 63 codes and eight elements). We have not yet run the sweep at tt_1v20_27C or at
the other temperatures of each corner.
