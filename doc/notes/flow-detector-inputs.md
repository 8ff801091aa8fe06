# Flow: setup fails on the detector inputs

The first routed run of dabtap_ctrl missed setup by 4.65 ns at the slow Liberty corner and 1.65 ns at
the fast one, with the 5% derate and the flow's RC extraction (run try1 below). Every failing path
starts at pd_q, hc_q or mon_q. Paths between the logic's own registers have about 7 ns of slack, and
every output and the register port meet their budgets. Hold is met at both corners (0.247 ns slow,
0.113 ns fast).

| Start | End | Logic on the path (slow Liberty, ideal clock, synthesised netlist) |
|---|---|---|
| mon_q | replica.r (search step and clamp) | about 5.3 ns |
| pd_q, hc_q | seq.acc.code (up/down and band moves) | about 1.7 ns |

## Cause

The RTL feeds the detector decisions straight into the next-state logic of the master code and the
replica code. The analog side does not give them that long. pd_msff decides at every tap0 rise, so in
lock, where the master dithers around the detector's decision point, pd_q can change at any reference
edge. The pd bench (row pd_settle_margin) shows the last decision settled only 318.5 ps before the
clk_div8 rise at ss_1v14_125C, after the flip-flop's setup of about 197 ps, so pd_q is stable about
515 ps ahead of the edge. The SDC takes exactly that (set_input_delay -max 12.818 ns on a 13.333 ns
clock). Whatever logic sits between the pin and a register must fit into that window plus the clock
tree's insertion delay. HC and MON are the same flip-flop on the same pin set, and the monitor is just
as close to its decision point once the replica search has found the crossing.

A path that misses does not fail cleanly. A decision that settles late reaches some code bits in time
and others not, so a code update could be a mixture of the two decisions.

## Fix

The constraints stay as they are. dabtap_ctrl now takes pd_q, hc_q and mon_q into three flip-flops on
the falling edge of clk_div8 and runs everything else on the rising edge, as before. The fall comes
four reference periods after the rise that moves the codes, which is long enough for the master line
to carry an edge on the new code to tap8 and for PD to decide on it (the SDC gives cm and bm one
reference period to settle, and the edge then has two periods, with one more kept). So the loop keeps
its latency of one update, and the dither patterns that the lock test (D1 == D3) reads are unchanged.
Registering the decisions on the rising edge instead would have added an update of latency, which
makes a bang-bang loop dither over three or four codes.

The fall lands at the same phase of the reference as the rise, because every stage of tspc_div8 moves
on the reference's falling edge. The pd bench now measures the margin against the fall, which comes
about 0.1 ns later than the rise would (doc/notes/pd-bench.md), and the SDC takes its figures.

The logic bench needed one change: its model now sets the detectors a quarter update after the rising
edge, where before it set them on the falling edge, so that the falling-edge samples see the decision
for the update that just began. Its 28 cases end as before, and their figures are the same but for
times that move by 4 to 5 ns.

## Runs

try1: `make -f $FLOW_HOME/Makefile DESIGN_CONFIG=flow/config.mk DABTAP_ROOT=$PWD
WORK_HOME=build/flow/try1 NUM_CORES=4 finish` on the working tree over commit 14cdc5d, then the timing
step of flow/run_flow.py on its 6_final.odb and 6_final.spef (routed, one Liberty corner at a time).
The path breakdown is OpenSTA on the synthesised netlist (1_2_yosys.v) with the slow Liberty.
