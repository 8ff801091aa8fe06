# Wide single fingers in the kit's MOS model

The first bias_gen gave an output branch of 1.3 uA where its pMOS mirror (53 um wide, one finger,
against a 12 um reference) should have given about 50 uA. A test deck at tt, 27 C, with the same gate
and drain voltages shows that the kit's lv pMOS model stops scaling with width in one finger: 12 um gave
31 uA, 24 um 38 uA, 36 um 23 uA and 53 um 15 uA, while 53 um in five fingers gave 137 uA. The lv nMOS
scales, though not linearly, up to 30 um (0.51 mA at 10 um, 1.75 mA at 30 um).

We keep every finger at or below 10 um and set ng on wider devices (the starving devices in dly_elem,
the mirrors in bias_gen). No other circuit had a finger above 10 um.
