# A false "too short" near T/2 could end in cal_fail

At 400 MHz the synthetic line's band 0 code 0 sits only two codes below T/2. A noisy "too short" at code 1
put the sequencer in TRACK at code 2, where two true "too long" decisions walked it down to band 0 code 0,
and a "too long" there is cal_fail. In a TRACK entered from SWEEP that has not locked yet, a "too long" at
the floor of a band first returned to SWEEP at the present code, just as three "too long" decisions in a
row did. Both paths now restart the sweep from band 0 code 0 instead (see logic-fresh-track-restart.md),
and the case noisy_sweep_400 covers them.
