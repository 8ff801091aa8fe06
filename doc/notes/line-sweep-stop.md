# Line sweep lost its last edges at the slow corner

With the extracted element, the line bench's sweep (LINE_SWEEP=1) at ss_1v14_125C, 125 C failed in its
third deck: band 1 code 56 gave no tap8 rise. The sweep decks share their stop time with the supply
decks, and that stop is sized from the band that locks 400 MHz. On the extracted element that is band 0
at this corner (code 50, 2.52 ns), so the room came from band 0 code 63 (2.85 ns) and the decks stopped
at 7.06 ns, before tap8 of band 1 code 56 rose. On the schematic band 1 locked 400 MHz, so the room
fitted the sweep.

The sweep's stop must come from band 1 code 63, which the band ends already give:
`stop_room(_delay(band_ends, SWEEP_BAND, CODES - 1))` in benches/line.py. The sweeps of the bank
sizing were run with a 9 ns room, which only adds idle time because every deck pauses once tap8 has
risen.
