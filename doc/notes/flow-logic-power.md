# Flow: the logic's power is four times its budget

The routed logic draws 2.54 mW at the typical Liberty corner with the activity of a 500 MHz lock run
(case cold_start_500 on the routed netlist), against the 0.6 mW that the power budget gives it:
1.17 mW in the registers, 1.15 mW in the clock tree and 0.22 mW in the rest. With the loop run's
3.227 mW the total is about 5.8 mW, over the 5 mW limit (goal power_total_mw).

Almost all of it is clocking. A kit flip-flop takes about 4 uW at 62.5 MHz on its clock pin alone,
whether its data moves or not, and the tree that feeds 269 of them takes as much again. The split
below comes from run try1, whose total was 2.49 mW:

| Group | Cells | Power (uW) |
|---|---|---|
| Clock tree (clkbuf, clkload) | 102 | 1088 |
| replica registers | 143 | 612 |
| dither registers | 49 | 235 |
| register block | 58 | 233 |
| sequencer and accumulator | 13 | 66 |
| synchronisers and flags | 8 | 28 |
| combinational logic | | 224 |

Most of these registers hold still for long stretches. The register block changes only on a write,
and the replica's search, window and target registers change only while a search or a re-trim runs.
Gating their clocks on the same enables that the RTL already uses for them would remove most of their
share and of the tree's leaves, roughly 1.2 to 1.5 mW. The platform lists the kit's clock gate
(sg13g2_lgcp_1) as dont_use, so the flow would have to allow it for the logic's own gates, or the RTL
could gate with a latch and an AND gate of its own.

The idle groups are now clock gated and the clock tree is built from smaller buffers without dummy
loads, which brought the logic to 1.05 mW (doc/notes/logic-clock-gating.md).

## Traps met on the way

- cocotb's Icarus runner starts vvp with `-none` unless it writes its own FST, which silently
  suppresses every `$dumpfile`. The flow bench replaces the flag with `-vcd`.
- A VCD dumped at the top level alone annotates only the ports (120 of 12,369 pins), because OpenSTA
  matches VCD signals to pins, not to nets. Two levels (the cell instances' pins) annotate all of them.
- `report_power -highest_power_instances` stops with "invalid command name" in this OpenROAD, so the
  split above was made with `report_power -instances` on name patterns.

## Runs

The total and the three groups come from `signoff sim signoff/dabtap.toml flow --out
build/flow-sim/run` on the working tree over commit 14cdc5d (routed netlist, typical Liberty). try1 (doc/notes/flow-detector-inputs.md has its command): flow/run_flow.py's gate-level and power
steps on its 6_final.v, 6_final.odb and 6_final.spef, typical Liberty (sg13g2_stdcell_typ_1p20V_25C),
read_vcd on all 12,369 pins. The split by group is `report_power -instances` summed over the patterns
regs.*, replica.*, dither.*, seq.*, the synchronisers, clkbuf_* and clkload* in the same session.
