# Line edges split at the passives-against-transistors crossings

The first crossing runs (`make crossings`, schematics with the starved element and the current
bias_gen) lost pulses at both crossings of passives against transistors. At ss_1v14_125C_bcs the line
bench measured the band ends, but its 500 MHz power run never saw tap8 switch, so the bench failed.
The falling edge took 1.30 to 1.48 times as long as the rising edge over the eight band ends, against
1.08 to 1.15 at ss_1v14_m40C_wcs and 1.10 to 1.14 at ff_1v14_125C_bcs. At ff_1v26_m40C_wcs the split
went the other way (0.83 to 0.96). The line bench still passed there, but a scratch retime run at
600 MHz lost a pulse (band 0 code 0 fell in 1.13 ns and rose in 1.29 ns).

At ss_1v14_125C_bcs the bias bench points at bias_gen. The low rhigh (bcs, hot) and the high VGS of the
slow reference device push the reference current to 21.8 uA (8.4 uA at ss_1v14_m40C_wcs), and a
reference or mirror device leaves saturation (bias_headroom -65 mV, bias_supply_sensitivity 0.374 %/%
against 0.3). The pMOS bias moves 1.42 %/% with the supply there, against 0.52 to 0.83 %/% at the other
crossings. We have not shown which starving device sets the split at ff_1v26_m40C_wcs, where bias_gen
meets its rows. Nothing was changed here, since the element and bias_gen are being reworked, so both
crossings stay open and are listed in doc/crossings.md.
