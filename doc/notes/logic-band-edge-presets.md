# Presets outside codes 2 to 61 hung the sequencer

A warm start by register at band 1 code 0 with a 600 MHz reference put the line at 1.88 ns, which reads
"too long". The band-edge tests were equalities (code 2 and code 61), so the code sat at 0, saturated, and
neither moved down a band nor raised cal_fail. Presets of 62 and 63 in band 0 at 400 MHz stalled at the
top the same way. The tests are now `code <= floor` and `code >= ceiling`. The case preset_band_edges
starts from codes 0, 1, 62 and 63, and every start now locks within 800 updates.
