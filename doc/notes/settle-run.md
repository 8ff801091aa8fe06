# Settling run

The whole loop on transistors takes 35 to 70 minutes a corner, so CI replaces it with two runs, as the
specification allows. This note covers the first of them, the settling
run. It runs the real logic (`rtl/*.sv`, `dabtap_ctrl` built with `WARM_START = 1` and the preset band
and code) in Icarus, inside a testbench (`benches/settle_tb.sv`) whose lines, detectors, divider and
replica retiming are behavioural and fitted at the corner. It chooses the master's lock code and the
replica code r that the short transistor run then starts from. It costs about a tenth of a second of
CPU, so the corner's cost is in the line and edge decks that feed it.

## Blocks

Every time in the bench is in fs, and every edge is the 50% crossing of the node it stands for.

| Block | Behaviour in the bench | Fitted from |
|---|---|---|
| reference | square wave of period T (`ref_in`, behind the 100 ohm source) | the period |
| ref_buf | one delay into both lines and the divider | `ref_buf_s`, `ref_in` rising to `m_in` rising |
| line element | transport delay of one eighth of the line delay at the element's own band and code | 4 x 64 table of the master line |
| tap buffer | one delay from a line node to its tap, tap0 included | `tap_buf_s`, `m_in` rising to `mt0` rising |
| PD, HC, MON | q takes the data's level at (clock rise - offset), `clk_to_q_s` after the rise | `off_pd_s` (PD and HC), `off_mon_s` |
| tspc_div8 | `clk_div8` rises on every eighth falling edge of the buffered reference and falls four later | `divider_s` |
| rep_retime | per element: `upd` taken on the tap's falling edge, code and band loaded `latch_s` after the next rising edge | the retime bench's latch delay |

PD is clocked by master tap0 with master tap8 as data, HC by master tap0 with tap3, and MON by replica
tap0 with replica tap8. A positive offset samples the data before the clock edge, so the detector
reads "too short" while D <= T - off, as in the loop model.

The table is written by `benches/settle.py` from `model.loop.master_delay` for every band and code,
so it carries the measured codes of the fit as well as the bit model. Element e of the replica takes
its own entry from rd and rbd. We treat the eight elements of a line as equal, as the model does.

`edgechar.edge_delays` measures the three edge delays in one deck of `ref_buf`, both `dly_line`s at
band 0 code 0, the four detectors and `tspc_div8`, with the converter's load on every tap and a logic
pin on every output, as in the loop deck. `rep_retime` is left out and its window inputs (4.3 fF a
tap) are put on the replica taps. It sits behind the replica taps, which are not measured, and with it
in the deck the three delays came out the same to 0.01 ps at tt and the run took 140 s instead of 40 s.
The divider delay is taken from `ref_in` falling to `clk_div8` rising, less `ref_buf_s`, because the
bench clocks its divider from the buffered reference.

## rep_retime in the bench

The code changes at update n, `upd` is high at n+1 and low at n+2, and the next code comes no sooner
than n+3. While `rst_n` is low the latches are open and every element follows rd and rbd at once. The
default latch delay is 300 ps, inside the 174 to 377 ps that the retime bench measured over the
corners. Any value inside the element's idle window gives the same decisions. The bench counts a code
that changes while an edge is inside its element (`retime_violations`), and `latch_s` must be below
T/2 because the latches close when the tap falls. For example, a latch delay of 0.75 ns at 500 MHz
lands the code while the falling edge crosses the element, and the count rises from 0 to 43.

## Run and figures

Reset is held for four updates and released on a falling edge of `clk_div8`. The bench writes one
trace line just after every `clk_div8` rising edge and ends once the replica has been held at one r
for four updates with `lock` and `rep_valid` high, or after `max_updates` updates after reset (600 by
default), which is a fail.

| Figure | Meaning |
|---|---|
| locked | replica held four updates, lock kept from its first rise, no `cal_fail` |
| dither_values, dither_centre | master codes over the last eight updates |
| r, replica_band | replica code at the end |
| lock_update, rep_valid_update | first update after reset with `lock`, and with `rep_valid` |
| settle_updates | master code from its first move to the final dither range, counted as in `loopmeasure` |
| replica_error_ps | replica line delay at r minus T, from the table |
| retime_violations | code loads inside a busy element |

A missing tool, table entry, plusarg or trace line stops the run with an error that names the log.

## Results

We ran the settling run at 500 MHz at each corner, each with the line table measured at that corner
(schematic, bit points at a 10 ns period and the codes around the lock at 2 ns) and the edge delays
from `edgechar` at the same corner. The detector offsets were set to zero and `clk_to_q_s` to 335 ps (the slow falling q of
pd_msff at ss_1v14_125C) because their own measurement was not ready. At tt, 100 ps gave the same
codes and update counts.

| Corner | Warm start (band, code) | Dither | r (band) | lock at update | rep_valid at update | Settling (updates) | Replica error (ps) | ref_buf, tap_buf, divider (ps) |
|---|---|---|---|---|---|---|---|---|
| tt_1v20_27C | 0, 42 | 49, 50 | 393 (0) | 14 | 28 | 7 | -1.9 | 101.0, 110.5, 292.5 |
| ss_1v14_125C | 0, 9 | 16, 17 | 131 (0) | 14 | 28 | 7 | -1.0 | 136.9, 156.2, 408.9 |
| ff_1v26_m40C | 2, 24 | 31, 32 | 252 (2) | 14 | 30 | 7 | -0.2 | 78.4, 79.3, 206.5 |

Every run locked with no retime violation and took 0.09 to 0.14 s of CPU in Icarus. The edge deck took
22 to 29 s of CPU, and the line decks (32 bit points and 16 codes around the lock) about 300 s. At tt
we also tried a preset 16 codes below the lock (lock at update 22, `rep_valid` at 37, settling in 15
updates, the same r) and latch delays of 174 and 377 ps, which gave the same codes and counts.

## What is not covered

- No noise and no metastability. A decision is exact to 1 fs, so a dither never picks up a third code.
- One clock-to-q for both edges of q, and HC takes the PD offset.
- The master code changes at the `clk_div8` edge itself, without the logic's clock-to-out and the
  `logic_io` buffers.
- Rising-edge delays only. The falling edges of the lines matter only for pulse width, which the
  transistor runs check.
