# pd_msff: setup time of a latch-based master

The first pd_msff was a transmission-gate master-slave flip-flop (22 transistors, local clock
inverter). Its decision offset is its setup time: d had to lead ck by 55 ps at tt, 82 ps at
ss_1v14_125C and 41 ps at ff_1v26_m40C (scratch offset deck, schematic, rising d). The offset is
the time d needs to flip the master node through the input inverter and the gate before the gate
closes, and it does not track any clock delay we could add, so a 3 ps limit at every corner is
out of reach with a trimmed delay.

We replaced the master by a symmetric arbiter, two cross-coupled stacks that are mirror images
with d and ck swapped. Whichever input rises first pulls its own node low, so the offset is zero
by construction and what is left comes from layout and load asymmetry (below 0.4 ps on the
schematic at the three corners).
