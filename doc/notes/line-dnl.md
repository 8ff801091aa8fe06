# DNL at the major carry

With binary capacitor areas the 31 to 32 step was 0.22 LSB too large at ss_1v14_125C, 0.13 at tt and
0.02 at ff. It follows the process corner and not the temperature (0.21 at ss -40 C, 0.05 at ff 125 C),
as the MIM corner does, whose edge term does not scale with the area term. We made bit 0 slightly larger
(1.17 um square) and trimmed bit 5 to 31.93 units, which centres that step between the corners. The
worst DNL of band 1 is now 0.15 LSB over every corner and temperature. What remains is mostly a bow of
about 1.1 LSB across the band, which tilts the steps from about +0.1 at code 0 to -0.1 at code 63.
