# ngspice: a pulse train with no pulse width sets no breakpoints

The loop deck bounds its step over the measured updates with a silent pulse train whose corners were
meant to be breakpoints, `pulse(0 1u START STEP STEP 0 2*STEP)`. In ngspice-45 such a source sets no
breakpoints at all. The loop_full run at ff_1v26_m40C still takes steps of up to 40 ps (tmax, T/50)
after its fine window opens at 740 ns, with a median of 28 ps, against the 10 ps it was meant to hold.
A small RC deck shows the same: 50 ps steps before and after the train starts. With a pulse width of
1 fs the corners do become breakpoints, but ngspice then restarts the step at a tenth of the distance
between two breakpoints, which gives steps of a few femtoseconds.

The ripple bench therefore bounds its step by tmax (T/200) over the whole run. The loop deck's fine
window is not fixed yet.

The loop deck now drops its fine window and bounds the step at T/100 over the whole run, since tmax
cannot change inside one run (doc/notes/loop-step-convergence.md).
