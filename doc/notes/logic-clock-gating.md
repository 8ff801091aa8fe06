# Logic: clock gating and a smaller clock tree

The routed logic drew 2.54 mW at the typical Liberty corner, and almost all of it was clocking
(doc/notes/flow-logic-power.md). With the loop's 3.227 mW that was over the 5 mW limit on the sum
(goal power_total_mw), so the logic had to come down to about 1.3 mW. Most of its registers hold
still for long stretches, so we gate their clocks, and we stop the tree builder from spending as much
power again on oversized buffers and dummy loads.

## The gate

Every gated group sits behind one instance of dabtap_clock_gate: a latch that is transparent while
clk is low, ANDed with clk. The enable can change only while clk is low, so the gated clock never
glitches, and a gated register misses only edges on which it would have kept its value.
Yosys maps the latch to sg13g2_dllrq_1 and the AND to sg13g2_and2_1. The kit's integrated gate
(sg13g2_lgcp_1) is dont_use on the platform and would need a stub for Icarus, Verilator and the
plain Yosys check, so we use our own. OpenSTA infers clock-gating checks on the AND gate (path group
"gated clock", with the latch's time borrowing), and the SDC asks for 0.1 ns of setup and hold there
on top of the inferred zero. The tree builder follows the gates. In try3 it reports nine clock
nets: the ungated tree with 107 sinks (91 flip-flops, the eight latches and the eight AND gates) and
one tree behind each gate.

## Gated groups

| Module | Group | Registers | Enable |
|---|---|---|---|
| dabtap_regs | settings (enable to retrim_interval) | 42 | reg_we |
| dabtap_replica | target_r, target_band | 11 | target_load |
| dabtap_replica | window_lo, window_hi, centre | 19 | window_load |
| dabtap_replica | known_high, known_low, have_high, have_low | 20 | bracket_load |
| dabtap_replica | have_result, held_r, held_band, held_centre, search_failed, sign | 21 | result_load |
| dabtap_replica | state, check_phase, retry_block, timer, follow_up, follow_count | 29 | sequence_load |
| dabtap_replica | block sums (block_count, block_sum, reference_sum, have_reference) | 25 | state == R_HELD |
| dabtap_replica | code-word port (phase, upd, r, rb) | 14 | loading, or phase not 0 |

The register counts are the sinks that the tree builder found behind each gate. The replica's
*_load enables are raised by every branch of its next-state logic that assigns the group, so a
group's clock stops only where its next value equals its present one. Two groups rely on a property
of the RTL instead. The block sums are cleared on every edge outside R_HELD, so they are already zero
whenever their clock stops. upd is low whenever phase is 0, so the port has nothing to do between
loads.

The dither history, the sequencer and its accumulator, the read-data register, the monitor votes,
the synchronisers and the three detector samples stay on the ungated clock. The history and the code
move on nearly every update, and reg_rdata follows the address on every edge.

## Clock tree

The kit has no clock buffers of its own, so the tree builder took its largest buffer (buf_16) for
every cluster and added dummy loads: 102 cells that drew 1.09 mW. With the gates in, it also took
their AND cells for macros, built a separate tree for them, and balanced the ungated tree against
the gated ones with a delay buffer at its root (CTS-0033 and CTS-0036 in the log of try1 and try2).
That put the ungated registers' clock 1.06 to 1.09 ns behind the port at the slow corner, which left
cm, bm and the detector samples late for their budgets. The flow now passes, through CTS_ARGS,

```
-buf_list {sg13g2_buf_4} -root_buf sg13g2_buf_8 -dont_use_dummy_load -no_insertion_delay -delay_buffer_derate 0
```

-no_insertion_delay is what removed the balancing: in try3 the AND cells sit in one tree with the
ungated registers (107 sinks) and no delay buffer goes in. -delay_buffer_derate 0 alone (try2)
changed nothing visible and is kept only because try3 ran with it. The hold repair takes care of the
skew between the ungated tree and the trees behind the gates (0.69 to 1.31 ns of latency at the slow
corner in try3). The repair after the tree sizes most buf_4 up to buf_8, and the routed tree of try3
has 65 buffers (53 buf_8, 12 buf_4).

## Results

Power is at the typical Liberty corner with the activity of the cold_start_500 run on the routed
netlist, from the flow bench. The split by group is `report_power -instances` on the same database,
SPEF and VCD, summed by instance name.

| Group | Before (uW) | try1 (uW) | try2 (uW) | try3 (uW) |
|---|---|---|---|---|
| Clock tree (buffers and dummy loads) | 1088 (102 cells) | 290 (69 cells) | 294 (69 cells) | 262 (65 cells) |
| replica registers | 612 | 158 | 158 | 158 |
| register block | 233 | 66 | 66 | 66 |
| dither registers | 235 | 233 | 233 | 233 |
| sequencer and accumulator | 66 | 65 | 69 | 70 |
| clock-gate latches | - | 24 | 24 | 24 |
| synchronisers, flags and detector samples | 27 | 43 | 43 | 43 |
| combinational logic, AND gates and hold cells | 224 | 243 | 217 | 196 |
| Total | 2485 | 1122 | 1103 | 1051 |

The "before" column is run try1 of doc/notes/flow-logic-power.md (2.49 mW, detector inputs still
sampled on the rising edge). The flow bench gave 2.54 mW on the same RTL. With try3's 1.05 mW and the
loop run's 3.227 mW, the sum is about 4.28 mW against the 5 mW limit.

| Run | Setup slow / fast (ns) | Hold slow / fast (ns) | Route violations | Unknown outputs | Power (uW): sequential, combinational, clock |
|---|---|---|---|---|---|
| try1 | -0.111 / 0 | 0.267 / 0.112 | 0 | 0 | 1121.5: 588, 230, 304 |
| try2 | -0.083 / 0 | 0.274 / 0.116 | 0 | 0 | 1102.5: 592, 203, 307 |
| try3 | 0 / 0 | 0.081 / 0.032 | 0 | 0 | 1050.9: 593, 191, 268 |

try1 missed setup at the slow corner on cm and bm (up to -0.111 ns) and on the half-period paths
from mon_sample into replica.r (up to -0.035 ns), where the port's gated tree reached r 0.15 ns ahead
of the ungated tree that launches mon_sample. try2, the first run on the revised SDC throughout, still
had the delay buffer and missed on mon_q into mon_sample (-0.083 ns, two hold delay cells that the
repair put on the input) and on cm (-0.022 ns). try3 met every check.

A worst setup slack of exactly 0 is the timer's way of reporting a latch that borrows time: the
enable of the port gate arrives during the latch's transparent phase, and the margin moves to the
gating check after it. In try3 the gating checks have 0.554 ns of setup slack at the slow corner
and 4.06 ns at the fast one, and at least 0.72 ns of hold slack at the slow corner. The worst
flip-flop path has 0.186 ns at the slow corner (cm[2]) and 0.502 ns at the fast one (mon_q into
mon_sample). In the routed database of try3 the timer finds 280 registers (272 flip-flops and the 8
latches), all clocked by clk, and check_setup reports nothing.

The power is that of a cold start, which is mostly sweep and search. Once the replica is held, its
gated groups stop except the timer and the block sums, so the locked logic should draw less, but that
was not run.

## Checks

On the gated RTL, `bash tests/logic/check_rtl.sh` was clean, `python3 tests/logic/run_logic.py` gave
28 cases, 0 failures and the one listed miss (band_top_fast_replica), with every figure equal to an
earlier run on the ungated RTL, and `python3 tests/logic/run_reset.py` gave 0 unknown outputs on the RTL and the Yosys
netlist. A Verilator build of the loop bench's wrapper (`ngspice vlnggen`) printed no warning.

Two further checks were run once and are not part of the project. A Yosys SAT proof showed, for every
state and input, that each replica group's next value equals its present one whenever its enable is
low (a mutant with one enable removed failed it). A scratch testbench drove the gated and the ungated
RTL with a crude line model and random host writes (six seeds at two noise levels, 60,000 clocks
each), and every output matched on every clock in Icarus. The gated RTL built with Verilator gave the
same outputs as Icarus for three of the seeds at both noise levels.

## Runs

Every run is `signoff sim signoff/dabtap.toml flow --out build/gating/<run>` on the working tree over
commit 14cdc5d with the gated RTL, so every figure comes from the routed netlist (the flow's RC
extraction for timing, the typical Liberty for power).

| Run | CTS_ARGS beyond the clustering settings | Wall / user time (s) |
|---|---|---|
| try1 | -buf_list {sg13g2_buf_4} -root_buf sg13g2_buf_8 -dont_use_dummy_load | 1058 / 2624 |
| try2 | as try1, plus -delay_buffer_derate 0 | 995 / 2367 |
| try3 | as try2, plus -no_insertion_delay | 924 / 2242 |

The SDC's detector, cm/bm and replica-word delays were revised while try1 ran. Its flow steps used
the earlier SDC (1_synth.sdc), and only its final timing used the revised one. try2 and try3 used the
revised SDC throughout.
