# ngspice: timestep too small at a charge kick

The jitter bench's kick transient carries 50 triangular current pulses, 6 ps wide, whose corners are
breakpoints. Two runs at ss_1v14_125C stopped with "Timestep too small ... timestep = 1.25e-23": one
at the peak corner of a 0.7 fC kick on tap8, and one at the peak of mid's linearity kick in the retry
described below, after its first attempt had stopped too (that log was overwritten; the retry now
writes kicks_retry.log). Earlier runs with the same kick sizes and codes, and kicks placed a few
picoseconds differently, had passed, and the nodes named (vmc4#branch, vmb1#branch) are code sources
far from the kicks. As with the stimulus delay in the note on breakpoint timesteps, the stop follows
where a corner falls against ngspice's own time points and not the circuit.

The corners had been written with seven digits, which puts them on a 0.1 ps grid, and both stops fell
at a corner so written (143.7081 and 149.4481 ns). The bench now writes the corners in full. The run
after that change and a scratch run with 50 other kicks passed, which shows no more than that the stop
is rarer. The bench also runs the kick transient once more, with every kick moved by 0.37 ps, when
ngspice stops with this message, and records the shift in the run folder's state.json. Each kick's tau is
taken from where the deck put it, so the shift moves no figure. The retry costs the kick transient's CPU
time a second time (about five minutes at ss).
