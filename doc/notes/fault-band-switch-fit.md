# Band-switch fault stopped the model bench instead of moving its row

In the first clean-clone CI run of the two-run loop, the fault band_switch_open (the second band
switch's gate tied low in dly_elem) made the model bench stop at ff_1v26_m40C with "no band holds the
400 MHz lock", so the fault counted as not caught. The new line fit measured the codes around each lock
and gave up on a frequency that no band reached, which is exactly what the broken line does at the fast
corner.

The fit now names such a frequency in its description and measures no window for it, and the bench moves
the fit onto the loop's taps at the measured code nearest the period. With the patch applied to a copy,
`signoff sim signoff/dabtap.toml model --corner ff_1v26_m40C` printed lock_time_us = 40.46 (no lock in the
run) against 4.66 without it, and the second CI run caught the fault at every corner.
