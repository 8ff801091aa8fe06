# Loop run ends too early at ff

The loop bench sets its run length from the model: reset, the model's time to lock with the replica
chosen, and six more updates. In the CI run at ff_1v26_m40C the replica search on transistors took one
probe more than the model's (r went 256, 260, 258, 257, 256 before rep_valid rose), so rep_valid rose at
the last update and locked came out 0 although the master was locked and the replica sat 3.85 ps from
the reference. The row stays open. The fix is to stop the run on rep_valid plus four updates (ngspice
`stop when` and `resume`), or to give the run more margin and pay its CPU time.
