# retime bench: no operating point at the slow corner, cold

Since the retime bench drives the replica line through ref_buf, with the master line's input, the
divider and the loss detector on ref_buf's other branches and one bias_gen for the elements, its
operating point fails at ss_1v14_125C, -40 C. Newton, gmin stepping, source stepping and the
transient operating point all give up ("Timestep too small ... trouble with node refin"). The same
deck without ref_buf converged, and so did ref_buf alone. tt_1v20_27C, ss_1v14_125C at 125 C and
ff_1v26_m40C converge with the default options.

No option we tried works at all four points. Operating-point checks on the decks of the runs in
build/work/pinsets/retime-CORNER gave:

| Options | tt 27 C | ss 125 C | ss -40 C | ff -40 C |
|---|---|---|---|---|
| default | converges | converges | fails | converges |
| rshunt=1e12 | fails | converges | converges | converges |
| optran 0 0 0 1n 2u 0 | converges | converges | converges | fails |
| optran 1 1 1 1n 2u 0 | converges | | fails | converges |
| rshunt=1e12 and optran 0 0 0 1n 2u 0 | converges | converges | fails | converges |

Where two of them converge they agree on vbn and vbp within 1.2 uV. The deck keeps the default
options, so the bench does not run at ss, -40 C. This is not fixed.

ngspice exits with 0 after an aborted transient, and the bench then stopped only on the missing
waveform. It now reads its log for errors as the pd bench does.
