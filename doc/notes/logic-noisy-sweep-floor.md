# A false "too short" near T/2 could end in cal_fail

At 400 MHz the synthetic line's band 0 code 0 sits only two codes below T/2. A noisy "too short" at code 1
put the sequencer in TRACK at code 2, where two true "too long" decisions walked it down to band 0 code 0,
and a "too long" there is cal_fail. In a TRACK entered from SWEEP that has not locked yet, a "too long" at
the floor of a band now returns to SWEEP at the present code, just as three "too long" decisions in a row
do. The case noisy_sweep_400 covers both paths.
