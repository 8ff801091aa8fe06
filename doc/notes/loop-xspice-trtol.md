# Loop run time with the logic in d_cosim

The first whole-loop deck ran at about 6.4 s of CPU per simulated ns at tt, which put a 600 ns run near an
hour. ngspice lowers trtol to 1 as soon as a deck holds XSPICE devices, so the truncation-error control
was seven times stricter than in every block bench. We set `xtrtol=7` in the deck, which restores the
usual trtol, and bound the step by tmax instead: T/50 (40 ps) through acquisition and T/200 (10 ps) over
the last five updates, where the phase errors are measured. The T/200 window is made by a silent pulse
train whose corners are breakpoints. A 10 ns stretch went from 48 s to 27 s of CPU.
