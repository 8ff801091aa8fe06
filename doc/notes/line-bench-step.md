# Time step noise in the DNL

With a 25 ps maximum time step, the bit weights at ff_1v26_m40C moved by up to 0.09 LSB against an 8 ps
run of the same circuit, which is a third of the DNL budget. A tighter reltol (1e-4) or trtol (1) at
25 ps still left 0.01 to 0.05 LSB between them and the 8 ps run, and took as long. The line bench now
uses an 8 ps maximum step, and its 64-code sweeps come out as smooth curves.
