# Code change too late in the window

The first working cut took the latch enable through two clock inverters and an AOI gate, and loaded
each bit through a transmission gate and two inverters. The code then moved 280 to 400 ps after tap k
rose at tt with ideal taps, and a rising d waited for the pass gate's pMOS, one gate later than a
falling d. Scaled to the slow corner that is about 600 ps, which is the whole 625 ps window at 600 MHz.
We now drive the enable gate straight from the tap (the pMOS side of the bit opens one gate after the
tap rises) and load each bit with a clocked inverter whose output is the latch node, so q is one
inverter behind it. The ideal-tap unit runs moved to 212 to 267 ps at tt, 299 to 358 ps at ss_1v14_125C
and 160 to 200 ps at ff_1v26_m40C, which leaves more than 100 ps on each side.
