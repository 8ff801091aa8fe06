# pd settling deck: no operating point at ss_1v14_m40C_wcs

At ss, -40 C with wcs passives the pd bench stopped in its settling deck, with every node NaN and
"timestep too small" on xbias.a. The deck is a bisection: one ngspice session alters the data source and
reruns the transient thirteen times. The first run's operating point converged, although only by source
stepping after both kinds of gmin stepping had failed. Every later run starts its Newton iterations from
the last run's end, where the flip-flops, the divider and the lines sit in other states. From there
Newton, gmin stepping, source stepping and the transient operating point all failed, the measures came
back empty, and the bench stopped on the first of them. The circuit does have an operating point there
(vbn 0.603 V, vbp 0.475 V).

We tried these on the first two runs of the deck (scratch decks under build/, drawn element, commit
e7b95e9):

| Change | Second run |
|---|---|
| none | fails |
| `.option rshunt=1e12` for the whole deck | converges, pin offset 0.016 ps off |
| `reset` before each transient | converges |
| nodesets on bias_gen's nodes only | fails |
| nodesets on every node, from the first operating point | converges, same figures as `reset` |

The rshunt changes the circuit that is measured, and `reset` would have to go into the bisection that
the detector characterisation shares. The bench now finds the operating point once, in a run of its own
(benches/oppoint.py), and gives every node to the settling deck as a nodeset. ngspice drops nodesets
once Newton has converged, so each run still ends at the circuit's own operating point, and every run
of the bisection now starts from the same one. If the plain search ever fails, the search is repeated
with `rshunt=1e12`, and the deck then starts from that point through `.ic` without the shunt.

At ss_1v14_125C the mended bench gives the figures of the clean-clone CI run of commit 376d83e
(offset -4.721 ps, offset at the pins -1.893 ps, settling margin 423.13 ps), from `signoff sim
signoff/dabtap.toml pd --corner ss_1v14_125C` on commit e7b95e9 with the mend (drawn element, 318 s
of CPU). At ss_1v14_m40C_wcs it runs and meets its rows: offset -4.075 ps, offset at the pins
-1.837 ps, settling margin 341.56 ps (346 s of CPU).
