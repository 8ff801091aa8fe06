# pd_msff: offset from the unequal tap loads

Against the line's tap0-to-tap8 delay, PD and MON decide 50/50 with tap8 11.5 ps late at
tt_1v20_27C, 13.0 ps late at ss_1v14_125C at -40 C, 15.0 ps late at its own 125 C and 8.7 ps late
at ff_1v26_m40C (pd bench, offset_ps, schematic, 600 MHz). The limit we propose from the replica error budget is 5 ps (3 ps for the
detector and 2 ps for the tap loads).

The cause is the pin load. Tap0 of each line carries two clock pins (the detector and HC, or the
HC dummy on the replica), about 2 um of gate each, and tap8 carries one data pin of 0.84 um. The
tap0 edge then leaves its tap_buf 6 to 11 ps after the tap8 edge (tap_skew_ps), and it is slower
at the pin, which moves the decision by another 2.6 to 4.4 ps (offset_pin_ps). This is the same
load difference that the design review (R3-2) found in the replica's first bin.

This is not fixed yet. A scratch run with
the same pin set on both taps (one data pin added to tap0, two clock pins to tap8) gave 0.06 ps at
tt_1v20_27C, so the fix that R3-2 asks for in dabtap_top (the same pin set on every tap of both
lines) also removes this offset. Until then the monitor places the replica 9 to 15 ps long, and
the model, which now takes the measured offsets, does the same.
