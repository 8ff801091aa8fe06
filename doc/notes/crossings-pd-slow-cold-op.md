# pd settling deck has no operating point at ss_1v14_m40C_wcs

The pd bench's entry in signoff/dabtap.toml does not list dly_elem and bias_gen yet, which its decks now
instantiate, so `make crossings` stops the pd bench at once. We ran it at the four crossings from a
scratch configuration with every cell listed. At ff_1v14_125C_bcs, ss_1v14_125C_bcs and
ff_1v26_m40C_wcs it meets its rows (offset -4.75 to -2.70 ps, offset at the pins -1.91 to -1.12 ps,
settling margin 318 to 639 ps). At ss_1v14_m40C_wcs the settling deck's operating point failed. Gmin
and source stepping both failed and the transient stopped on node xbias.a, the reference node of
bias_gen. The refloss and retime decks met the same stop at ss_1v14_125C, -40 C, and now set
rshunt=1e12 (refloss-bench-operating-point.md), while the pd decks do not. The sign-off runs pd at
125 C only at the slow corner, so only the crossing sees this. It is not mended yet. The same option in
the settling deck is the first thing to try.
