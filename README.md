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
 [bias_gen] --vbn_m, vbp_m--> master elements, --vbn_r, vbp_r--> replica elements (one reference)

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
ff_1v26_m40C, and the line, bias and refloss benches also run each corner at -40, 27 and 125 C. The line
figures are taken with one pulse at a time through a line at rest (a 10 ns input period, and 5 ns for the
supply sensitivity and make line-sweep's DNL). With a 400 MHz reference the line passes no pulse at
ss_1v14_125C in band 3 or from band 2 code 48 upward, above the delays that the loop uses (one run of the
analog top's master line with the extracted element and every tap loaded as in dabtap_top; its deck is
not kept in the project). Unless a row says otherwise, a figure comes from
`signoff run signoff/dabtap.toml` in the clean-clone CI run of commit 3459179, on the bench named (the clean-clone run
of commit 5851c93 gave every figure the same to the last digit, and the plots come from it). The
datasheet (doc/datasheet.md) gives the same figures for a user of the IP.

| Figure | Limit | tt | ss | ff | Bench |
|---|---|---|---|---|---|
| Line delay, band 0 code 0, worst temperature (ns) | at most 1.67 (1.5 at ss, room for the layout) | 1.079 | 1.339 | 0.8447 | line |
| Line delay, band 3 code 63, worst temperature (ns) | at least 2.5 | 4.934 | 6.366 | 3.628 | line |
| Least band overlap (%) | at least 10 | 27.42 | 27.57 | 27.29 | line |
| Element LSB, band 1, worst temperature (ps) | 3.5 tt, 5 elsewhere | 3.086 | 4.094 | 2.257 | line |
| Supply sensitivity at the 400 MHz codes, worst temperature (%/%) | at most 1.2 | 0.358 | 0.844 | 0.086 | line |
| Element delay, band 0 code 0, worst temperature (ps) | at most 208 | 132.1 | 164.2 | 103.4 | element (dly_elem.toml) |
| bias_gen saturation margin, both lines' mirrors, least over temperature (mV) | at least 0 | 284.5 | 151.3 | 408.4 | bias |
| bias_gen start-up, all four outputs, 100 ns supply ramp, worst temperature (ns) | at most 500 | 235.1 | 293.6 | 192.5 | bias |
| Starving current's supply sensitivity, worst temperature (%/%) | at most 0.3 | 0.1217 | 0.1359 | 0.1145 | bias |
| Loop locks (two-run form) | locked | 1 | 1 | 1 | loop |
| Replica static phase error (ps), step run at the r that MON on transistors chose | at most 15 | 1.674 | 0.361 | 0.601 | loop |
| Narrowest replica pulse (% of T), step run | at least 40 (stretch) | 49.10 | 45.87 | 45.52 | loop |
| Loop power, locked, vdd and vddl (mW), step run | at most 5 with the logic | 3.769 | 3.200 | 4.816 | loop |
| Logic power, routed netlist, 500 MHz lock run, typical Liberty (mW) | at most 5 with the loop | 1.135 | | | flow |
| Loop and logic power (mW), goal power_total_mw | at most 5 | 4.904 | | | signoff |
| Settling from the first code move to rep_valid, transistors against the model (%) | at most 20 | 0 | 0 | 3.70 | loop |
| Lock with the replica chosen, 400 MHz, from reset (us) | at most 12 | 2.155 | 1.495 | 2.655 | model |
| Reference loss flagged (ns), worst temperature | at most 20 | 7.762 | 10.89 | 5.378 | refloss |
| False reference-loss flags at 400 MHz | 0 | 0 | 0 | 0 | refloss |
| Code change after the rising edge leaves an element, 600 MHz (ps) | at least 100 | 261.3 | 367.4 | 190.9 | retime |
| Code change before the falling edge enters an element, 600 MHz (ps) | at least 100 | 312.6 | 218.1 | 319.2 | retime |
| Wrongly loaded replica codes | 0 | 0 | 0 | 0 | retime |
| PD offset against the line (ps), tap0 driven from ref_buf's branch | within 5 | 5.338 | 8.049 | 3.332 | pd |
| PD offset at its pins (ps) | within 3 | -1.272 | -1.583 | -0.951 | pd |
| pd_q settled before the logic samples it on clk_div8's fall, 600 MHz (ps) | at least 0 | 594.0 | 429.3 | 696.5 | pd |
| HC's threshold below 4T/3, 400 / 600 MHz (ps of line) | printed | 150.2 / 159.2 | 219.0 / 232.1 | 100.4 / 102.6 | pd |
| Random jitter added at the replica's last tap, estimate (ps rms) | at most 2 | | 1.366 | | jitter |
| Tap spacing error, worst of 30 mismatch samples (%) | at most 8 | 4.966 | 4.344 | 4.979 | taps |
| Last tap, 10 mV pk-pk 10 MHz supply ripple (ps pk-pk) | at most 30 | 13.21 | 23.85 | 10.01 | ripple |
| Held replica's tap8 move between the master's two dither codes, 400 MHz (ps) | at most 0.1 (project) | 0.0080 | 0.0231 | 0.0264 | coupling |
| Held replica within 0.5 ps of its final delay, from the reference's start (ns) | at most 266 (project) | 106.9 | 114.4 | 84.4 | coupling |
| Bins 1 and 8 against the mean of bins 2 to 7, worse of the two, no mismatch (%) | within 0.5 (project) | 2.684 | 1.352 | 3.173 | taps |
| MON's offset at its pins, sigma of 30 mismatch samples (ps) | at most 3.2 (project) | | 2.273 | | monitor |
| MON's offset against the line, sigma of the same samples (ps) | printed | | 3.234 | | monitor |
| Replica error over mismatch: step-run error plus three sigma of MON's pin offset and quantisation (ps) | at most 15 | | 7.79 | | loop, monitor |
| Band 1 DNL (LSB), corner's own temperature | 0.25 (budget) | 0.074 | 0.076 | 0.066 | make line-sweep |
| Worst band's DNL (LSB), corner's own temperature | 0.25 (budget) | 0.335 (band 2) | 0.336 (band 0) | 0.292 (band 2) | make line-sweep |
| Model's line fit against the measured codes, worst (ps) | printed | -5.63 | -13.40 | -4.59 | model |
| Logic bench: cases, failures, listed misses, unknown outputs after reset | 10+, 0, -, 0 | 38, 0, 2, 0 | | | logic |
| Routed logic: setup slack slow, fast; hold slack slow, fast (ns) | at least 0 | 0, 0; 0.262, 0.093 | | | flow |
| Routed logic: derate (%), route and antenna violations, unknown outputs after reset | 5, 0, 0 | 5, 0, 0 | | | flow |

Two rows are missed and stand in signoff/pending. The end-bin row is the project's own: bin 1 is still
driven by ref_buf's branch, because an element 0 before it took the power over its goal. The PD's
offset against the line is missed at tt and ss since the pd deck drives tap0's buffer from ref_buf's
branch as the IP does (doc/notes/detector-tap0-drive.md). ref_buf's sharp edge passes tap_buf 0 4 to
10 ps sooner than element 8's edge passes tap_buf 8, which is the same early tap0 that makes bin 1
long, so the end-bin stage is the repair for both. The offset at the PD's pins, which the loop's
decision sees, meets its row. The monitor's row judges MON's offset at its pins. MON compares the buffered taps rt8 and
rt0, and the replica error is measured on the same taps, so the skew of those two tap buffers is common
to MON's decision and to the error, and it lands in bins 1 and 8, which the taps bench counts. The
offset against the line, which carries that skew, is printed beside it.

The replica error over mismatch is the step run's replica error at ss (0.361 ps, loop bench) plus three
times the root sum of squares of MON's pin-offset sigma (2.273 ps, monitor bench, both in the CI run of
commit 3459179) and the quantisation of one element LSB (3.39 ps at band 1, ss, 125 C, from make
line-sweep on commit e7b95e9, over the square root of 12): 7.79 ps. The step run's error still moves
with its time step (signoff/pending, loop-step-convergence). With the -2.07 ps of a step run at T/200 at
ss in its place it is 9.50 ps, and with the -2.79 ps of the same run at tt it would be 10.2 ps (the loop
bench's step decks with only tmax changed, on the tree over commit 2da66e8 with KLU, extracted element,
doc/notes/loop-step-convergence.md). MON's
sigma is measured at ss only.

The element delay comes from `signoff run signoff/dly_elem.toml` in the same CI run. The DNL rows come
from `make line-sweep` over every band on commit 5971d93 (doc/notes/model-line-carries.md), outside CI.
Band 1 meets the 0.25 LSB budget, but bands 0 and 2 step short or long at the carry into bit 5 and
miss it (line-dnl-bands in signoff/pending); at ff 125 C band 0 reads 0.529 LSB and band 1 0.129 (commit
bbe50b1). The coupling rows are the
project's own (the specification has no row for them), with the settling limit taken from the earliest
update at which the logic can raise rep_valid at 600 MHz. The logic bench's
listed misses are drift_in_code_retrim_off and small_step_down_tt (signoff/pending,
doc/notes/logic-rep-valid.md). The crossings of the specification's ranges
are in doc/crossings.md.

### The drawn element

The delay element is drawn by layout/dly_elem.py, a short klayout.db script on the kit's PCells that
takes every size from circuits/dly_elem.spice and tiles the element ten times into rep_line (the eight
line elements and an end tile on each side). The first
inverter sits at the left edge and the second at the right, with the bank between them: the fine caps
below a TopMetal1 bus that carries mid, the band caps above it, each switch on its own cap's ring, and
a vss shield on Metal5 between neighbouring fine plates. `in` and `out` meet on Metal2 at the tile's
edges, and vdd, vss, vbn and vbp run as rails across it, so the tiles abut. vdd and vss also run as
straps on Metal3 to Metal5 over the Metal1 rails, so the abutted tiles form one strap that is fed from
both ends of the line: 0.49 ohm of vdd and 0.82 ohm of vss a tile at typical sheet resistance, against
4.5 ohm for the Metal1 rail alone (doc/notes/line-rails.md). The vss strap narrows under the largest
fine plate, where a wide strap would load the plate and move the DNL at the carry into bit 5
(doc/notes/layout-rail-straps.md). The code bits of each tile leave at its bottom edge (c0 to c5) and
top edge (b0, b1).

![dly_elem, 40.9 um x 28.7 um](doc/img/dly_elem_layout.png)

![rep_line, ten tiles](doc/img/rep_line_layout.png)

| Cell | Size (um) | Area (um2) | DRC | LVS |
|---|---|---|---|---|
| dly_elem | 40.92 x 28.70 | 1174.4 | 0 errors | match |
| rep_line | 409.2 x 28.70 | 11744.0 | 0 errors | match |

`make extract` runs Magic through `signoff extract` and folds each device's fingers into one instance
with m (layout/fold_fingers.py), which gives the same delays as Magic's netlist to five digits in half
the simulation time (doc/notes/extracted-fingers.md). Both configurations simulate that netlist for
dly_elem in the master and replica lines. The extraction puts 14.7 fF of wiring on mid, against the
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
an element and a tap buffer. That delay is at most 164.2 ps against 208 ps (rising edge, ss_1v14_125C
at -40 C), 1.9 ps more than before the straps. The row stays on the open list because the bench takes bias_gen and tap_buf from their
schematics, and signoff counts a row as met on the layout only when every block in its bench is drawn.

### The starved element

The element's first inverter is starved on both edges of its middle node by xns and xps, whose gates
take vbn and vbp from bias_gen. bias_gen's current is set by a threshold voltage across rhigh, which
keeps it within about 7% over temperature at each corner. Each line gets its own pair of mirror
outputs from that one reference, each with its own diode and MIM filter (4.7 pF on vbn, 1.7 pF on vbp
to vdd), so the master's dither does not reach the held replica through a shared bias node. The
coupling bench checks this with both lines running. Without a filter resistor, vbn returns to its DC
value within about 50 ns after the lines start switching. The starved part of each edge grows with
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
change in doc/design_review.rst. With a pair for each line, bias_gen draws 0.34 to 0.76 mW (294 uA at
ss, -40 C to 601 uA at ff, 125 C), about 1.9 times what one shared pair drew, and each vbn carries 98 to
187 uV rms of noise from 1 kHz to 1 GHz (bias bench in the CI run of commit 376d83e, three corners at
three temperatures, schematic). The jitter estimate below carries the replica pair's noise as a common
term.

### The loop in two runs

The whole loop on transistors takes 45 to 55 minutes a corner here, so CI runs the specification's
two-run form at every corner (bench `loop`). The settling run is an event-driven Icarus run of the
logic's RTL with a behavioural line, divider, detectors and replica latches, all fitted at the corner:
the line from the line bench's delays moved onto the loop's own taps, the detector offsets at their
pins from the pd deck, and the buffer and divider delays from a deck of the analog top. It starts eight
codes below the 500 MHz lock and runs until the replica code has been chosen and held four updates.
The step run then builds the analog top on transistors with the logic as a Verilator d_cosim instance
and starts two codes below the settling run's lock code, with the replica following the master and the
register port idle. The logic climbs, locks and runs its own replica search with MON on transistors.
The run lasts as many updates as the model needs to raise rep_valid from the same start, plus four held
updates and a margin of two, with its time step bounded at T/100. It must show eight line edges in
every update, a climb of one code an update from below, lock held from its rise, rep_valid and one r
over the last four updates with r within one of the settling run's, and a master that dithers over two
adjacent codes whose edges bracket the PD's decision point to within an element LSB and stay within
T/4 of T, with the edge followed tap by tap so that a lock at 2T cannot pass
(doc/notes/loop-lock-decision-point.md, doc/notes/loop-monitor-on-transistors.md). The settling
figure compares the updates from the first code move to rep_valid, model against transistors. The loop
is locked only if both runs are.

| Corner | Settling run: dither, r | Step run: r chosen on transistors, rep_valid at update (model) | Replica error at r: step run, model (ps) | Settling, transistors (model) | Step run CPU (s) | Bench wall (s) |
|---|---|---|---|---|---|---|
| tt_1v20_27C | 40/41, 321 | 321, 29 (29) | -1.67, -0.99 | 27 updates (27) | 1727 | 2153 |
| ss_1v14_125C | 28/29, 227 | 227, 29 (29) | -0.36, -0.39 | 27 (27) | 1699 | 2133 |
| ff_1v26_m40C | 16/17 (band 1), 135 | 136, 30 (29) | -0.60, +1.18 | 28 (27) | 1871 | 2344 |

The table is the clean-clone CI run of commit 3459179. On transistors rep_valid rose at the model's update with
the model's r at tt and ss, and at ff the master locked one update later and dithered one code higher
(17/18, model-ff-master in signoff/pending). The step runs' CPU is ngspice's own on this machine (AMD
EPYC, eight cores shared by every bench of the run). The released step run is 35 updates against the
16 of the old form, which placed the replica through OVERRIDE, and it is now the longest job of CI.
Up to commit 2da66e8 the step run's time step was bounded at T/50, and its replica error then carried
up to 5 ps of step error (doc/notes/loop-step-convergence.md). The error has not converged at T/100
either, so the bench's bound is listed with its figures (signoff/pending, loop-step-convergence).

A second mode of the bench, `make loop-step`, adds a period step of 1.5 line LSBs once the replica is
held, so that the replica's re-check on transistors is timed against the model's. At tt on commit
14ca9e1 the re-check took 44 updates from the step to rep_valid on transistors and in the model alike,
and r moved from 321 to 334 in both, update for update. The run is 83 updates and cost 4396 s of CPU,
so it is not in CI (loop-period-step in signoff/pending). A patch that swaps MON's pins fails the step
run at tt (r walked to 356, replica error 103.7 ps, one run on a copy of commit 14ca9e1), and it is
kept out of CI for the same reason (mon-pins-fault).

![Lock transient at tt_1v20_27C, loop bench in the clean-clone CI run of commit 5851c93](doc/img/lock_transient.png)

### The whole loop on transistors

`make loop-full` runs the whole loop on transistors at one corner from the warm start until the replica
code has been chosen by the monitor on transistors and held four updates. It was run once a corner on
commit bbe50b1 (the replica logic that confirms its search and watches the held r, the HC restarts, and
the line fit with the carries), on the drawn element (extracted, every other block a schematic). The
landed tree differs from it in the replica search's window (ten master codes in place of five, which
changes no probe when the crossing lies inside the old window, as it does without mismatch), the flow's
hold repair and the loop bench's step run, none of which these runs use. The
three ran side by side with other jobs on this 8-core machine, one ngspice thread each:

| Corner | Locked | r held (updates) | Replica error (ps): transistors, model | Narrowest pulse (%) | Power (mW) | Settling against the model (%) | ngspice CPU (s) | Bench CPU (s) | Wall (min) |
|---|---|---|---|---|---|---|---|---|---|
| tt_1v20_27C | 1 | 321 (19) | -1.78, -0.99 | 48.96 | 3.770 | 0 (7 updates, 7) | 2206 | 2410 | 51.1 |
| ss_1v14_125C | 1 | 227 (19) | -0.56, -0.39 | 45.94 | 3.201 | 0 (7, 7) | 2032 | 2238 | 48.3 |
| ff_1v26_m40C | 1 | 136 (18) | -0.68, +1.18 | 45.53 | 4.815 | 14.29 (8, 7) | 2415 | 2656 | 55.3 |

The monitor on transistors holds r 321, 227 and 136. The loop bench's settling run (the model) on the
same tree chose 321, 227 and 135 (loop bench runs on branch loopmon at commit 14ca9e1), so the two agree
at tt and ss and lie one element LSB apart at ff.
The replica error is signed here (line delay minus T). The settling counts the updates of the warm
start's climb; at ff the transistors took one more than the model.

![Lock transient at tt_1v20_27C, make loop-full on commit bbe50b1](doc/img/lock_transient_full.png)

### The logic on the kit's flow

`flow/run_flow.py` takes dabtap_ctrl through the kit's stock OpenROAD flow (platform ihp-sg13g2,
corners slow and fast, a 5% derate early and late) and then times the routed database with the flow's
RC extraction at the slow and at the fast Liberty corner, one at a time. The clock is clk_div8 at the
fastest reference (13.333 ns), and the input and output delays in flow/dabtap_ctrl.sdc come from the
pd and retime benches at their worst corner, each with its figure named beside it. The bench then runs
the logic bench's cold start at 500 MHz on the routed netlist in Icarus (cocotb, the kit's cell
models), reads its activity into OpenROAD for the power at the typical Liberty corner, and runs the
reset test on the same netlist.

The first routed run missed setup by 4.69 ns at the slow corner, because pd_q, hc_q and mon_q fed the
next-state logic directly while the detectors settle only about half a reference period before
clk_div8 rises. The logic now samples them on clk_div8's falling edge, four reference periods after
the codes move, so the loop keeps its latency of one update (doc/notes/flow-detector-inputs.md). The
pd bench measures its margin against that edge. The same run drew 2.54 mW, almost all of it
clocking, so the register block and the replica's search, window, result and code-word registers now
sit behind clock gates of our own (a latch and an AND gate), and the tree is built from buf_4 without
dummy loads (doc/notes/logic-clock-gating.md).

| Figure (routed netlist) | Limit | Value |
|---|---|---|
| Setup slack, slow / fast Liberty, 5% derate (ns) | at least 0 | 0 / 0 |
| Hold slack, slow / fast Liberty, 5% derate (ns) | at least 0 | 0.262 / 0.093 |
| Derate read back from the timer (%) | at least 5 | 5 |
| Routing and antenna violations | 0 | 0 |
| Power at 500 MHz, typical Liberty: registers, logic, clock tree (uW) | | 619, 237, 278 |
| Logic power (uW) | at most 5000, and the total below | 1135 |
| Unknown outputs after reset, routed netlist | 0 | 0 |

The table is the flow bench in the clean-clone CI run of commit 3459179. The replica logic's watch,
confirming check and wider window added about 80 uW. Each clock gate's latch and AND gate sit on
different leaves of the clock tree, so the AND's clock arrives later, and the gating hold check at the
fast corner needs a delay cell between them; a second hold pass with the shorter delay cell and a
dont_touch on those cells keep it (doc/notes/logic-gating-hold.md). A setup slack of exactly 0 is a
clock-gate latch borrowing time, which OpenSTA reports as 0 at its D pin. The gating checks behind the latches have 0.554 ns of setup slack at the slow corner, and the
worst flip-flop path 0.186 ns (doc/notes/logic-clock-gating.md, run try3, same netlist and figures).

### Power

The specification's power is the loop run's plus the logic's from its routed netlist, at 500 MHz at
the typical corner. The loop bench now sums every supply of the IP: vdd (lines, bias, detectors,
divider, retiming, loss detector) and vddl (logic_io, which stands for the routed logic's output
drivers). The reference source's own power is outside the IP.

| Part | Power (mW) | Run |
|---|---|---|
| Loop run, vdd | 3.768 | loop bench, step run, tt_1v20_27C |
| Loop run, vddl | 0.002 | loop bench, step run, tt_1v20_27C |
| Logic, routed netlist | 1.135 | flow bench |
| Total (goal power_total_mw) | 4.904 | signoff's goal, limit 5 |

The figures are from the clean-clone CI run of commit 3459179, whose step run is bounded at T/100
(3.783 mW at T/50 in the CI run of commit badb74a). The margin to the 5 mW goal is 0.096 mW (1.9%). Element 9 on each line and the monitor's wider
inputs on every tap's pin set added 0.34 mW to the loop at tt (3.448 mW in the CI run of commit
376d83e). An element 0 before element 1 as well took the loop to 4.077 mW and the total to about
5.13 mW in a loop bench run at tt, so it was taken out (doc/notes/line-ends.md). At ff the loop draws
4.816 mW; the specification sets power at tt only.

### Random jitter

The jitter bench (benches/jitter.py) estimates the random jitter that the IP adds at the replica's
tap8 at ss_1v14_125C, with the replica held at the 500 MHz code. It is an estimate from device noise
and simulated sensitivities, because ngspice has no periodic noise analysis. Charge kicks in one
transient map tap8's sensitivity to each node that carries noise (ref_buf's branch, an element's mid,
its largest bank plate and its output, the tap buffer), `.noise` at the edges' bias points gives the
noise current at those nodes, and a common term takes tap8's sensitivity to the replica's vbn_r and
vbp_r times their noise from bias_gen, with each line's eight elements on its own pair. The shared
reference reaches both pairs, and its part is kept apart from the replica branch's own. The band runs from 1 kHz to 500 MHz, because
slow noise still moves a held replica from one measurement to the next (doc/notes/jitter-estimate.md
gives the reason and the figures for other bands).

| Figure, ss_1v14_125C (estimate) | Value |
|---|---|
| Random jitter at tap8, worse edge (falling), ps rms | 1.3659 (limit 2) |
| Rising edge, ps rms | 1.091 |
| Thermal / flicker part of the falling edge, ps rms | 1.147 / 0.742 |
| From 1 MHz / with a decade more below 1 kHz, ps rms | 1.196 / 1.410 |
| Share of the variance: bias_gen, elements, tap buffer, bank switches, ref_buf (%) | 64.7, 29.0, 5.6, 0.6, 0.1 |
| bias_gen's share split: shared reference, replica branches, master branches, load (%) | 34.7, 65.1, 0.2, 0.03 |
| tap8 against vbn_r (rising edge), against vbp_r (falling edge), ps/mV | -4.31, 6.01 |
| vbn_r and vbp_r noise from 1 kHz, uV rms | 161.2, 180.3 |

The figures are from the jitter bench in the clean-clone CI run of commit 3459179 (replica held at
r = 230, 271 s of CPU), the same to the last digit as in the run of commit fe144a8. Its transient and node-noise decks hold a stub of the master line's input end
(elements 1 and 2, tap buffers 0 to 2 and tap0's pin set) after the replica in place of the whole
master line, which moved the estimate by 0.0002 ps (doc/notes/ci-cost-replica-benches.md). The bias-noise deck still loads each pair with eight elements and leaves out element
9, which sits behind its own low-pass. With one shared pair the estimate was 1.481 ps (CI run of commit 979bf06); the
replica pair now carries eight elements' kicks and a larger vbp capacitor.
The falling edge follows vbp_r. The monitor flip-flop on tap8 is stood
in by its pin loads in this bench, because its kickback near its decision point moves tap8's falling
edge by up to 0.7 ps from cycle to cycle, which is deterministic and would swamp the kicks
(signoff/pending, mon-kickback).

![Random jitter by source](doc/img/jitter_sources.png)

### CI time

`.ci/run` on a clean clone of commit 3459179, beside the project's shared folder, with an empty HOME,
on this 8-core machine (AMD EPYC) with nothing else running: 43 min 53 s of wall time and 331 min 4 s
of CPU (329 min 15 s user, 1 min 48 s system), exit 0. signoff/dabtap.toml's main pass ended OPEN on
its two listed misses (end_bins and pd_offset), with 40 of 42 rows met and the goal power_total_mw met
at 4.904 mW. The three faults were caught (207 s after the main pass), and signoff/dly_elem.toml ended
in SIGNOFF OPEN on its one listed row. The wall time is inside the 45-minute budget by 1.1 minutes; the
CPU is more than twice the 150 CPU-minute budget (signoff/pending, ci-time).

The main pass took 2408 s. Its longest job is the loop bench at ff (2344 s of wall time), whose step
run lets MON on transistors choose r and so runs 35 updates in place of 16 (1871 s of ngspice CPU at
ff). In wall time summed over their runs the benches took: loop 6630 s, taps 3554 s, ripple 2140 s,
coupling 1710 s, model 1075 s, monitor 737 s (30 samples), flow 725 s, pd 581 s, line 578 s, refloss
381 s, retime 362 s, bias 348 s and jitter 276 s. The project's tests (815) ran beside sign-off in
226 s. The machine's 8 cores were busy for the whole main pass, so the CPU sets the wall time.

An earlier clean-clone run of commit 5851c93 (the same tree but for text, the fault patches' first lines
and one shared helper in the loop measures) gave every figure the same and took 48 min 19 s of wall time
and 357 min 32 s of CPU, 3.3 minutes over the budget, with every bench 5 to 30% slower, which is this
machine's spread from run to run. The run of commit fe144a8, before the released step run, took
31.4 minutes and 226.3 CPU-minutes. The clean-clone run of commit badb74a took 107 min 29 s of wall
time and 658 min 31 s of user time on an 8-core Intel Xeon at 2.0 GHz.

## Blocks

| Block | File | View | What it is |
|---|---|---|---|
| dly_elem | circuits/dly_elem.spice, layout/dly_elem.py | drawn, extracted | inverter pair starved on both edges of its middle node, 6-bit fine bank and 2-bit band bank of cap_cmim |
| rep_line | circuits/rep_line.spice, layout/dly_elem.py | drawn | the replica's eight elements and an end tile on each side as abutted tiles, checked for DRC and LVS |
| bias_gen | circuits/bias_gen.spice | schematic | starving biases from one threshold reference, a vbn and vbp pair for each line |
| pin_dummy | circuits/pin_dummy.spice | schematic | gate loads that complete each tap's pin set (two detector clocks, a data input, a retime window) |
| tap_buf | circuits/tap_buf.spice | schematic | non-inverting tap buffer |
| dly_line | circuits/dly_line.spice | schematic | eight elements between end elements 0 and 9, a tap buffer on each, the end elements' bias low-pass, 2 fF estimated from each element to its tap buffer and the rails' resistance per tile |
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
| replica benches | benches/replica.py, taps.py, ripple.py, coupling.py | | both lines on their own bias pairs through ref_buf (the taps and ripple benches with a stub of the master's input end after the replica, the coupling bench with the whole master line): tap spacing, supply ripple, and the held replica against the master's dither |

Design notes and failures met on the way are in doc/notes/, and the review table is in
doc/design_review.rst.

## Using it

The project needs these tools on the PATH: `signoff` (the sign-off command), ngspice 45 with its Icarus
bridge (ivlng), Icarus Verilog, Yosys with read_slang, Verilator, KLayout with its Python module,
OpenROAD, the IHP SG13G2 kit under PDK_ROOT and the OpenROAD flow scripts under FLOW_HOME. The
datasheet is doc/datasheet.md. Only a last line of `SIGNOFF PASS` from `signoff run` is signed off; `SIGNOFF OPEN` means that
every failure is on the open list in signoff/pending.

`make test` is what CI runs: the set-up (Python packages from requirements.txt), the logic checks, the
project's own tests, the element's layout and extraction, and `signoff run` on every configuration in
signoff/ (dabtap.toml, whose logic bench runs the logic's cases and reset test, and dly_elem.toml), with each
bench's wall time and the open list printed at the end. The longer runs are make targets whose results
are recorded in doc/results/sweeps.md and in the tables above:

```
make layout                        # the drawn element and rep_line in build/layout (GDS, never committed)
make extract                       # Magic's extraction of the element, its fingers folded, for the benches
make layout-png                    # doc/img/dly_elem_layout.png and rep_line_layout.png from the GDS
make loop CORNER=tt_1v20_27C       # the loop bench alone (two-run form) at one corner
make loop-step CORNER=tt_1v20_27C  # the step run with a period step while locked (about 75 minutes at tt)
make loop-full CORNER=tt_1v20_27C  # the whole loop on transistors, and its lock-transient plot in build/loop-full
make line-sweep                    # every band over all 64 codes at each corner: LSB and each band's DNL
make power-up                      # the analog top from a supply ramp at ss, -40 C, worst-case passives
make spread                        # the replica's delay less the master's over 30 mismatch samples, each corner
make retime-long                   # the retime bench from reset, warm start included
make pd-mismatch                   # the pd bench over 30 mismatch samples at the slow corner
make taps                          # the taps bench as CI runs it, and once without mismatch, at each corner
make ripple                        # the ripple bench at each corner, as CI runs it
make crossings                     # each block's shortest bench at the crossings, and doc/crossings.md
make flow                          # the logic through the OpenROAD flow, with its timing, power and reset test
make plots                         # the datasheet's plots from a signoff run (SIGNOFF_RUN, RUN_LABEL)
```

The benches are listed in signoff/dabtap.toml; `signoff sim signoff/dabtap.toml BENCH --corner NAME`
runs one of them at one corner. `python3 benches/linefit.py RUN_FOLDER --corner NAME --params
RUN_FOLDER/params.json` prints the model's lock and replica codes at 400, 500 and 600 MHz for the fit
that a model or loop bench made in that run folder.
