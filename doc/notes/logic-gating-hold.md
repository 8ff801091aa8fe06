# Logic: hold at the port gate's clock-gating check

After the replica change (merged at 954cc49) the flow bench missed logic_hold_fast by -0.0016 ns. The
one failing check was the clock-gating hold check at the AND gate of replica.port_gate, the gate in
front of the replica's code-word port. The flow now pads that check with a shorter delay cell when
the usual one does not fit, and keeps the pads of every clock gate from the tree onwards. On the
merged tree of 5894bc1 every flow row is met and the check has 0.245 ns of hold slack at the fast
corner.

## The check

Every clock gate of the logic is a latch (sg13g2_dllrq_1, open while clk is low) and an AND gate
(sg13g2_and2_1). When clk falls the latch opens and its output can move, so the AND gate must see its
clock input fall first. The SDC asks for 0.1 ns between the two (set_clock_gating_check). The latch
output takes only its own delay, 0.11 to 0.12 ns at the fast corner, to reach the AND gate, so with
no delay cell in between the check passes only if the AND gate's clock arrives no more than 10 to
20 ps after the latch's.

The tree builder clusters the latch and the AND gate like any other sinks, and in every run below they
sit on different leaf buffers. The AND gate's clock arrives 47 ps after the latch's at the fast corner
(21 ps after the common-path credit), so every gate needs a delay cell between latch and AND. The
hold repair after the tree sees gating checks as endpoints and pads them. The seven other gates carry
one dlygate4sd3_1 each and have 0.22 to 0.29 ns of hold slack.

## Cause

The hold repair uses one delay cell for the whole design, the one with the most delay per area, which
is dlygate4sd3_1 (about 0.24 ns at the fast corner and 0.6 ns at the slow one). It inserts the cell
only where the setup slack at that point exceeds the cell's delay. The port gate's enable comes from
the replica's next-state logic (loading compares r with target_r_n), and its longest path starts at
mon_sample, on clk's falling edge. It reaches the latch about 5.5 ns into its open
phase at the slow corner, the latch borrows that time, and only 0.42 ns of setup is left at the AND
gate after the tree. Before the replica change the cell still fitted (the clock-gating note, "Logic:
clock gating and a smaller clock tree", gives at least 0.72 ns of hold slack on every gate at the
slow corner in its Results). A hold repair with the resizer's debug output, on the tree's database of the
failing run (replica17, below), shows it:

```
replica.port_gate.enable_latched$_DLATCH_N_/Q hold_slack=0.034/0.000 setup_slack=0.814/0.422 fanouts=1
inserted 0
```

So the repair left the check at +0.0002 ns after the tree, and routing moved it to -0.0016 ns.

On the merged tree of 5894bc1 (run final) the repair after the tree did pad the port gate with
dlygate4sd3_1. The setup repair after global routing then removed that cell (UnbufferMove, "Removed 1
buffers" in the global-route log). In final2, where the cell stayed, the global-route estimate has
the AND gate's setup check at -0.168 ns, so the setup repair was at work on the borrowed path through
the latch. The hold repair that follows found the check at 0.108 ns with
those parasitics and did not pad it again. Routed, it had 0.0069 ns. We did not look further into why
the global-route estimate of this check differs from the routed one by 0.1 ns.

## Fix

Two steps in flow/post_cts.tcl, after the usual repair:

1. A second hold pass with dlygate4sd3_1 set dont_use. The resizer then takes dlygate4sd2_1 (0.13 ns
   at the fast corner, 0.35 ns at the slow one), which fits where the longer cell did not. The pass
   works only on endpoints still under the repair's 0.1 ns margin.
2. Every cell between a gate's latch and its AND gate is set dont_touch, so the later setup repair
   cannot remove or resize it.

The SDC, its 0.1 ns gating margin and the RTL are unchanged.

Two other fixes were weighed and not taken. The kit's integrated gate (sg13g2_lgcp_1) keeps its latch
and AND on one clock pin, but its Liberty gives only a setup and a hold of GATE against the rising
CLK, so nothing would check the 0.1 ns at the AND gate any more. It is also dont_use on the platform
and has no model for Icarus, Verilator or the plain Yosys check. Placing the latch and AND on one leaf
cannot be asked of the tree builder, and even with no skew at all the check would keep only the latch's
delay less 0.1 ns, about 10 to 20 ps.

## Results

All figures come from the flow bench on the routed netlist, with the flow's RC extraction. Slacks are
in ns. "Gate" is the port gate's check (hold at the fast corner, setup at the slow one), the other
columns are the bench's rows.

| Run | Tree | Pad at the port gate | Gate hold | Gate setup | hold_slack_fast_ns | hold_slack_slow_ns | logic_power_uw |
|---|---|---|---|---|---|---|---|
| replica17 | 954cc49 | none | -0.0016 | 0.755 | -0.0016 | 0.011 | 1067.9 |
| base | bbe50b1 | none | -0.0124 | 0.818 | -0.0124 | 0.0358 | 1127.4 |
| try1 | 0afb570 (bbe50b1 and step 1) | dlygate4sd2_1 | 0.109 | 0.500 | 0.0235 | 0.0381 | 1126.9 |
| final | 6123d9f (5894bc1 and step 1) | none, removed after global routing | 0.0069 | 0.783 | 0.0069 | 0.1587 | 1133.9 |
| final2 | 0d37372 (5894bc1 and both steps) | dlygate4sd3_1 | 0.245 | 0.174 | 0.0928 | 0.262 | 1134.6 |

Every run had setup_slack_slow_ns and setup_slack_fast_ns of 0 (the latches borrow), derate_pct 5,
route_violations 0 and unknown_outputs 0. The rise in power from replica17 to base comes with the
tree of bbe50b1, since base carries no change of this note.

In final2 the worst hold at the fast corner is an ordinary flip-flop (replica.held_b[4], 0.0928 ns),
and the port gate's check is the worst setup at the slow corner that does not borrow (0.174 ns). The
global-route estimate had that check at -0.168 ns, so the setup repair there spent its effort on it.
A dlygate4sd2_1 would leave more setup room, as in try1, but the repair after the tree takes the
longer cell wherever the estimate says it fits.

In base and try1 the thinnest hold apart from the port gate is at the write gate's latch input
(regs.write_gate, 0.0235 ns at the fast corner in try1). reg_we's latest arrival comes after the latch
opens, so the timer reports a setup slack of exactly 0 along it and the repair cannot pad it. On the
tree of 5894bc1 the repair after the tree padded it.

## Runs

Every run is `signoff sim signoff/dabtap.toml flow`. base to final2 ran through /work/runs/time_bench.sh
on three cores, beside other workers' runs. replica17 is the earlier run on the tree of 954cc49.

| Run | Folder | Wall (s) | CPU, user and system (s) |
|---|---|---|---|
| replica17 | /work/runs/replica17/flow | 394 | 1066 and 21 |
| base | /work/runs/flow/base | 850 | 1552 and 22 |
| try1 | /work/runs/flow/try1 | 829 | 1457 and 21 |
| final | /work/runs/flow/final | 905 | 1751 and 35 |
| final2 | /work/runs/flow/final2 | 823 | 1823 and 43 |

The resizer's debug sessions ran in OpenROAD on the tree's database (4_1_cts.odb) of replica17 with
placement parasitics and both Liberty corners. The plain hold repair inserted nothing at the port
gate. With dlygate4sd3_1 set dont_use it inserted one dlygate4sd2_1 there, which gave 0.124 ns of hold
at the fast corner and 0.077 ns of setup at the slow one.
