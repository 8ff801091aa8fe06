# dabtap

dabtap is an all-digital delay-locked loop for the time-to-digital converter of a pulsed-ranging
receiver, on IHP SG13G2 (1.2 V). A bang-bang loop locks an eight-element master delay line to a 400 to
600 MHz reference. A matched replica line, whose nine taps set the converter's bins, is steered by the
logic to the code that lies between the master's dither values, so the bins do not dither with the
master (digitally controlled dither cancellation). The replica resolves one eighth of a master code,
because its elements may take two adjacent codes (r = 8c + k).

```
 ref_in --[ref_buf]--+--m_in--> master dly_line --tap0--> CK [pd_msff] PD   <--tap8--  pd_q ---------+
 (100 ohm, 50 ps)    |                           --tap0--> CK [pd_msff] HC   <--tap3--  hc_q ---------+
                     +--r_in--> replica dly_line --tap1..8--> converter                              |
                     |            ^ codes via rep_retime --tap0--> CK [pd_msff] MON <--tap8-- mon_q --+
                     +--> [tspc_div8] (falling edge) --clk_div8--> dabtap_ctrl (SystemVerilog) <------+
                     +--> [refloss_det] --refloss-----------------> (asynchronous set)   | master code, band
                                                                                         | replica code word, upd
                                                                                         | lock, lol, rep_valid, cal_fail
 [bias_gen] --vbn, vbp--> every element of both lines

 dly_elem, the element of both lines, is drawn (layout/dly_elem.py) and simulated from its extraction;
 every other block is a schematic.
```

Each delay element is a pair of inverters with a 6-bit binary bank of cap_cmim capacitors and a 2-bit
band bank on the node between them, switched by nMOS devices. The first inverter is starved on both
sides from bias_gen, whose currents do not follow the supply, so the starved part of the delay grows
with supply while the rest shrinks, and the line moves less than 1.2% for 1% of supply. Every tap of
both lines carries the same pin set, so the bins and the detectors see equal loads. Every detector is clocked by its own
line's tap0, which is a tap buffer on the line input, so the taps and the clock share one buffer delay.
The logic runs at the reference divided by eight and samples the detectors on that clock's falling edge,
half an update after it moves the codes. It sweeps the bands upward from the shortest delay,
tracks by one code per update, sets lock after HYST_LIMIT dither verifications (D1 == D3), then
searches the replica code with the monitor around the dither centre and holds it.

## Results

Every figure below comes from runs in which both lines use the drawn delay element's extraction
(`make extract`) and every other block is a schematic; signoff's own table calls these rows "met on the
schematic", because not every block in a bench is drawn. The corners are tt_1v20_27C, ss_1v14_125C and
ff_1v26_m40C, and the line, bias and refloss benches also run each corner at -40, 27 and 125 C. Unless
a row says otherwise, a figure comes from `signoff run signoff/dabtap.toml` in the clean-clone CI run
of commit fdee5c7, on the bench named.

| Figure | Limit | tt | ss | ff | Bench |
|---|---|---|---|---|---|
| Line delay, band 0 code 0, worst temperature (ns) | at most 1.67 (1.5 at ss, room for the layout) | 1.069 | 1.326 | 0.8382 | line |
| Line delay, band 3 code 63, worst temperature (ns) | at least 2.5 | 4.942 | 6.374 | 3.635 | line |
| Least band overlap (%) | at least 10 | 27.21 | 27.16 | 27.40 | line |
| Element LSB, band 1, worst temperature (ps) | 3.5 tt, 5 elsewhere | 3.096 | 4.105 | 2.264 | line |
| Supply sensitivity at the 400 MHz codes, worst temperature (%/%) | at most 1.2 | 0.363 | 0.843 | 0.081 | line |
| Element delay, band 0 code 0, worst temperature (ps) | at most 208 | 130.6 | 162.3 | 102.1 | element (dly_elem.toml) |
| bias_gen saturation margin, least over temperature (mV) | at least 0 | 284.5 | 151.3 | 408.5 | bias |
| Starving current's supply sensitivity, worst temperature (%/%) | at most 0.3 | 0.1217 | 0.1359 | 0.1145 | bias |
| Loop locks (two-run form) | locked | 1 | 1 | 1 | loop |
| Replica static phase error (ps), step run at the settling run's r | at most 15 | 0.968 | 5.52 | 1.88 | loop |
| Narrowest replica pulse (% of T), step run | at least 40 (stretch) | 48.45 | 46.25 | 45.52 | loop |
| Loop supply power, locked (mW), step run | at most 5 with the logic | 3.227 | - | - | loop |
| Settling of the 6-code step, transistors against the model (%) | at most 20 | 0 | 0 | 0 | loop |
| Lock with the replica chosen, 400 MHz, from reset (us) | at most 12 | 2.0 | 1.4 | 2.54 | model |
| Reference loss flagged (ns), worst temperature | at most 20 | 7.764 | 10.89 | 5.375 | refloss |
| False reference-loss flags at 400 MHz | 0 | 0 | 0 | 0 | refloss |
| Code change after the rising edge leaves an element, 600 MHz (ps) | at least 100 | 247.6 | 348.1 | 181.7 | retime |
| Code change before the falling edge enters an element, 600 MHz (ps) | at least 100 | 318.2 | 241.2 | 314.5 | retime |
| Wrongly loaded replica codes | 0 | 0 | 0 | 0 | retime |
| PD offset against the line (ps) | within 5 | -3.576 | -4.72 | -2.693 | pd |
| PD offset at its pins (ps) | within 3 | -1.482 | -1.892 | -1.109 | pd |
| pd_q settled before the logic samples it, 600 MHz (ps) | at least 0 | 521.1 | 318.5 | 641.5 | pd |
| Tap spacing error, worst of 30 mismatch samples (%) | at most 8 | 4.44 | 4.56 | 4.60 | make taps |
| Last tap, 10 mV pk-pk 10 MHz supply ripple (ps pk-pk) | at most 30 | 11.92 | 23.00 | 8.18 | make ripple |
| Band 1 DNL (LSB), corner's own temperature | 0.25 (budget) | 0.050 | 0.081 | 0.054 | make line-sweep |
| Logic bench: cases, failures, listed misses, unknown outputs after reset | 10+, 0, -, 0 | 28, 0, 1, 0 | | | logic |

The element delay comes from `signoff run signoff/dly_elem.toml` in the same CI run. The tap-spacing,
ripple and DNL rows come from `make taps`, `make ripple` and `make line-sweep` on commit d561d7e
(doc/results/sweeps.md), which take more than two hours of CPU together and so run outside CI;
signoff/pending says so. The logic bench's
listed miss is band_top_fast_replica (signoff/pending). The crossings of the specification's ranges
are in doc/crossings.md.

### The drawn element

The delay element is drawn by layout/dly_elem.py, a short klayout.db script on the kit's PCells that
takes every size from circuits/dly_elem.spice and tiles the element eight times into rep_line. The first
inverter sits at the left edge and the second at the right, with the bank between them: the fine caps
below a TopMetal1 bus that carries mid, the band caps above it, each switch on its own cap's ring, and
a vss shield on Metal5 between neighbouring fine plates. `in` and `out` meet on Metal2 at the tile's
edges, and vdd, vss, vbn and vbp run as rails across it, so the tiles abut. The code bits of each tile
leave at its bottom edge (c0 to c5) and top edge (b0, b1).

![dly_elem, 40.9 um x 28.7 um](doc/img/dly_elem_layout.png)

![rep_line, eight tiles](doc/img/rep_line_layout.png)

| Cell | Size (um) | Area (um2) | DRC | LVS |
|---|---|---|---|---|
| dly_elem | 40.92 x 28.70 | 1174.4 | 0 errors | match |
| rep_line | 327.4 x 28.70 | 9395.2 | 0 errors | match |

`make extract` runs Magic through `signoff extract` and folds each device's fingers into one instance
with m (layout/fold_fingers.py), which gives the same delays as Magic's netlist to five digits in half
the simulation time (doc/notes/extracted-fingers.md). Both configurations simulate that netlist for
dly_elem in the master and replica lines. The extraction puts 14.6 fF of wiring on mid, against the
10 fF that the schematic carried as an estimate; those estimates are gone from the schematic, and the
only wire estimate left in the lines is 2 fF from each element to its tap buffer.

The first drawing gave a DNL of 0.47 LSB at ff_1v26_m40C, because the facing edges of neighbouring
bottom plates coupled by 0.2 to 0.5 fF, which loads an off bit only while its neighbour is on. No
choice of sizes cancels that, so the plates are shielded, and bits 0 to 4 are drawn above binary
(1.20, 2.32, 4.51, 8.60 and 16.56 units) for the load that each plate then has to vss
(doc/notes/line-dnl-extracted.md).

`signoff run signoff/dly_elem.toml` judges the element alone: zero DRC errors and an LVS match for
dly_elem and rep_line, the extraction, the layout fault (a missing TopVia1 under mid) caught by LVS,
and the element's delay at band 0 code 0 on the extracted element, driven by an element and loaded by
an element and a tap buffer. That delay is at most 162.3 ps against 208 ps (rising edge, ss_1v14_125C
at -40 C). The row stays on the open list because the bench takes bias_gen and tap_buf from their
schematics, and signoff counts a row as met on the layout only when every block in its bench is drawn.

### The starved element

The element's first inverter is starved on both edges of its middle node by xns and xps, whose gates
take vbn and vbp from bias_gen. bias_gen's current is set by a threshold voltage across rhigh, which
keeps it within about 7% over temperature at each corner, and it reaches the elements through mirrors
with MIM filters (4.7 pF on vbn, 0.86 pF on vbp to vdd). Without a filter resistor, vbn returns to its
DC value within about 50 ns after the lines start switching. The starved part of each edge grows with
supply, the second inverter and the tap buffer shrink with it, and the sum stays small:

| Corner | Temperature (C) | Before, band 1 code 32 (%/%) | Now, 400 MHz codes (%/%) |
|---|---|---|---|
| tt_1v20_27C | -40 | -1.73 | -0.37 |
| tt_1v20_27C | 27 | -1.67 | -0.31 |
| tt_1v20_27C | 125 | -1.50 | -0.30 |
| ss_1v14_125C | -40 | -2.02 | -0.63 |
| ss_1v14_125C | 27 | -1.95 | -0.70 |
| ss_1v14_125C | 125 | -1.77 | -0.87 |
| ff_1v26_m40C | -40 | -1.51 | -0.05 |
| ff_1v26_m40C | 27 | -1.43 | +0.04 |
| ff_1v26_m40C | 125 | -1.28 | -0.00 |

"Before" is the line bench in the CI run of commit 2fa176b, "now" the line bench in the CI run of
commit 97baad9; both are schematic, the sign of "now" is that of the delay change. The choice of the
mechanism, and the attempts before it, are in doc/notes/element-starving.md, and the review of the
change in doc/design_review.rst. bias_gen draws about 0.2 to 0.4 mW, and its vbn noise is 102 to 205 uV
rms from 1 kHz to 1 GHz (`signoff sim signoff/dabtap.toml bias` at the three corners and their three
temperatures, schematic); no jitter estimate has weighed it yet.

### The loop in two runs

The whole loop on transistors takes 35 to 50 minutes a corner here, so CI runs the specification's
two-run form at every corner (bench `loop`). The settling run is an event-driven Icarus run of the
logic's RTL with a behavioural line, divider, detectors and replica latches, all fitted at the corner:
the line from the line bench's delays moved onto the loop's own taps, the detector offsets from the pd
deck, and the buffer and divider delays from a deck of the analog top. It starts eight codes below the
500 MHz lock and runs until the replica code has been chosen and held four updates. The step run then
builds the analog top on transistors with the logic as a Verilator d_cosim instance, starts six codes
below the settling run's lock code with the replica placed at the settling run's r (through the
OVERRIDE register), and runs 16 updates (about 140 reference cycles). It must show eight line edges in
every update, a climb of one code an update from below, the settling of the step, and a master that
dithers over two adjacent codes whose edges bracket the PD's decision point to within an element LSB
and stay within T/4 of T, with the edge followed tap by tap so that a lock at 2T cannot pass
(doc/notes/loop-lock-decision-point.md). The loop is locked only if both runs are.

| Corner | Settling run: dither, r | Step run: dither, settling (model) | Replica error at r: step run, model (ps) | Step run CPU (s) |
|---|---|---|---|---|
| tt_1v20_27C | 40/41, 324 | 40/41, 5 updates (5) | -0.97, -1.92 | 742 |
| ss_1v14_125C | 28/29, 230 | 28/29, 5 updates (5) | 5.52, -1.14 | 619 |
| ff_1v26_m40C | 17/18 (band 1), 140 | 17/18 and one 19, 5 updates (5) | -1.88, -0.48 | 906 |

### The whole loop on transistors

`make loop-full` runs the whole loop on transistors at one corner from the warm start until the replica
code has been chosen by the monitor on transistors and held four updates. It was run once a corner on
the drawn element (extracted, every other block a schematic), on the tree of commit f8abdfc with one
difference: its detector-offset deck still put 4 fF where it now puts 2 fF on each element output.
Each ran alone on one core beside other jobs:

| Corner | Locked | r held (updates) | Replica error (ps) | Narrowest pulse (%) | Power (mW) | Settling against the model (%) | ngspice CPU (s) | Wall (min) |
|---|---|---|---|---|---|---|---|---|
| tt_1v20_27C | 1 | 324 (18) | -1.28 | 48.7 | 3.23 | 0 | 2856 | 56.3 |
| ss_1v14_125C | 1 | 228 (20) | -2.11 | 46.2 | 2.70 | 0 | 2365 | 48.8 |
| ff_1v26_m40C | 1 | 140 (19) | -2.16 | 45.0 | 4.18 | 0 | 3278 | 62.8 |

![Lock transient at tt_1v20_27C, full run on transistors with the extracted element](doc/img/lock_transient.png)

### CI time

`.ci/run` on a clean clone of commit fdee5c7, beside the project's shared folder, with an empty HOME,
on this 8-core machine (AMD EPYC, 2.45 GHz) with nothing else running: 41 min 31 s of wall time and
167 min 34 s of user time, exit 0, ending in SIGNOFF OPEN for both configurations (every failure on the
open list, and the four faults caught). An earlier clean-clone run of commit d561d7e, with the same
circuits and benches, gave the same figures while other jobs shared the machine. The wall time is within the 45-minute budget, but the user time is over the 150 minutes
of CPU; the previous issue's run, on the schematic, took 192 min 33 s. The loop bench took 3640 s of
wall time over its three corners, the model bench 1263 s, the line bench 722 s over nine runs, pd 610 s,
retime 594 s, refloss 557 s and bias 502 s; the faults took 840 s, and signoff/dly_elem.toml 18 s. The
extracted element costs about 1.5 times the schematic's simulation time even with its fingers folded
(doc/notes/extracted-fingers.md), and the cuts in the fit (doc/notes/fit-cpu.md) only partly made up
for it. `make taps` and `make ripple` are kept out of CI for the same reason.

## Blocks

| Block | File | View | What it is |
|---|---|---|---|
| dly_elem | circuits/dly_elem.spice, layout/dly_elem.py | drawn, extracted | inverter pair starved on both edges of its middle node, 6-bit fine bank and 2-bit band bank of cap_cmim |
| rep_line | circuits/rep_line.spice, layout/dly_elem.py | drawn | the replica's eight elements as abutted tiles, checked for DRC and LVS |
| bias_gen | circuits/bias_gen.spice | schematic | threshold-referenced starving biases vbn and vbp for both lines |
| pin_dummy | circuits/pin_dummy.spice | schematic | gate loads that complete each tap's pin set (two detector clocks, a data input, a retime window) |
| tap_buf | circuits/tap_buf.spice | schematic | non-inverting tap buffer |
| dly_line | circuits/dly_line.spice | schematic | eight elements and nine tap buffers (level above), with 2 fF estimated from each element to its tap buffer |
| rep_retime | circuits/rep_retime.spice | schematic | replica code latches, loaded in each element's idle window |
| ref_buf | circuits/ref_buf.spice | schematic | reference input buffer and its branches |
| pd_msff | circuits/pd_msff.spice | schematic | master-slave flip-flop, used as PD, HC and MON |
| tspc_div8 | circuits/tspc_div8.spice | schematic | TSPC divide-by-eight on the reference's falling edge |
| refloss_det | circuits/refloss_det.spice | schematic | reference-loss detector (cap_cmim charged through rhigh) |
| logic_io | circuits/logic_io.spice | schematic | kit buffers standing for the routed logic's output drivers |
| dabtap_top | circuits/dabtap_top.spice | schematic | the analog top (level above) |
| dabtap_ctrl | rtl/*.sv | RTL | the logic; its register map is in doc/datasheet.md |
| model | model/ | | the sampled loop model, which drives the logic under cocotb |
| settling run | benches/settle_tb.sv, benches/settle.py | | behavioural line, divider, detectors and replica latches around the logic's RTL in Icarus |
| flow | flow/ | routed | the kit's stock OpenROAD flow on dabtap_ctrl, its timing at the slow and fast Liberty corners, its power and the reset test on the routed netlist (flow/run_flow.py) |
| jitter estimate | benches/jitter.py | | impulse sensitivity from charge kicks and bias steps, device noise from .noise, combined at the replica's last tap |

Design notes and failures met on the way are in doc/notes/, and the review table is in
doc/design_review.rst.

## Using it

The project needs these tools on the PATH: `signoff` (the sign-off command), ngspice 45 with its Icarus
bridge (ivlng), Icarus Verilog, Yosys with read_slang, Verilator, KLayout with its Python module,
OpenROAD, the IHP SG13G2 kit under PDK_ROOT and the OpenROAD flow scripts under FLOW_HOME. The
datasheet is doc/datasheet.md. Only a last line of `SIGNOFF PASS` from `signoff run` is signed off; `SIGNOFF OPEN` means that
every failure is on the open list in signoff/pending.

`make test` is what CI runs: the set-up (Python packages from requirements.txt), the logic checks, the
project's own tests, the logic bench, the element's layout and extraction, and `signoff run` on every
configuration in signoff/ (dabtap.toml and dly_elem.toml), with each
bench's wall time and the open list printed at the end. The longer runs are make targets whose results
are recorded in doc/results/sweeps.md and in the tables above:

```
make layout                        # the drawn element and rep_line in build/layout (GDS, never committed)
make extract                       # Magic's extraction of the element, its fingers folded, for the benches
make layout-png                    # doc/img/dly_elem_layout.png and rep_line_layout.png from the GDS
make loop CORNER=tt_1v20_27C       # the loop bench alone (two-run form) at one corner
make loop-full CORNER=tt_1v20_27C  # the whole loop on transistors, and doc/img/lock_transient.png
make line-sweep                    # band 1 over all 64 codes at each corner: LSB and DNL
make retime-long                   # the retime bench from reset, warm start included
make pd-mismatch                   # the pd bench over ten mismatch samples at the slow corner
make taps                          # tap spacing of the replica line, 30 mismatch samples at each corner
make ripple                        # the replica's last tap under 10 mV of 10 MHz supply ripple, each corner
make crossings                     # each block's shortest bench at the crossings, and doc/crossings.md
make flow                          # the logic through the OpenROAD flow, with its timing, power and reset test
make plots                         # the datasheet's plots from a signoff run (SIGNOFF_RUN, RUN_LABEL)
```

The benches are listed in signoff/dabtap.toml; `signoff sim signoff/dabtap.toml BENCH --corner NAME`
runs one of them at one corner. `python3 benches/linefit.py RUN_FOLDER --corner NAME --params
RUN_FOLDER/params.json` prints the model's lock and replica codes at 400, 500 and 600 MHz for the fit
that a model or loop bench made in that run folder.
