# dabtap datasheet

dabtap is an all-digital delay-locked loop that gives the time-to-digital converter of a pulsed-ranging
receiver nine taps spaced one eighth of a reference period apart, for a reference from 400 to 600 MHz,
on IHP SG13G2 at 1.2 V. A bang-bang loop locks an eight-element master delay line to the reference. A
replica line, built from the same element and loaded alike, carries the converter's taps. The logic
reads the lock point from the master code's dither and holds the replica at the code between the two
dither values, so the converter's bins stay still while the master dithers (digitally controlled dither
cancellation). The replica resolves an eighth of a master code, because its elements may take two
adjacent codes (r = 8c + k, with k elements at c + 1).

```
 ref_in --[ref_buf]--+--> master line (8 elements) --tap0, tap3, tap8--> PD, HC --> pd_q, hc_q ---+
                     +--> replica line (8 elements) --rt0..rt8--> converter                         |
                     |      ^ codes through rep_retime   --tap0, tap8--> MON --> mon_q ------------+
                     +--> tspc_div8 --clk_div8--> dabtap_ctrl (logic) <-----------------------------+
                     +--> refloss_det --refloss--> dabtap_ctrl      | codes, flags, register port
 bias_gen --vbn_m, vbp_m--> master elements; --vbn_r, vbp_r--> replica elements
```

Each element is a pair of inverters with a 6-bit binary bank and a 2-bit band bank of MIM capacitors on
the node between them, switched by nMOS devices. The first inverter is starved on both edges from
bias_gen, whose currents do not follow the supply, so the line moves by less than 1.2% for 1% of supply.
The logic runs at the reference divided by eight (clk_div8).

## Pins

| Pin | Direction | Level | Description |
|---|---|---|---|
| ref_in | input | 0 to vdd, CMOS | Reference clock, 400 to 600 MHz, duty cycle 50%. Every bench drives it through 100 ohm with 50 ps edges. |
| rt0 ... rt8 | output | 0 to vdd | Replica taps. Bin k lies between the rising edges of rt(k-1) and rtk. Each tap was benched with 13.1 fF (two kit flip-flop inputs and 10 fF of wire). |
| clk_div8 | output | 0 to vdd | The reference divided by eight, from its falling edge. The logic and the register port run on it. |
| rst_n | input | 0 to vddl | Reset, active low, asserted asynchronously and released on the second clk_div8 edge after it rises. |
| reg_we, reg_addr[3:0], reg_wdata[15:0] | input | 0 to vddl | Register port, synchronous to clk_div8. |
| reg_rdata[15:0] | output | 0 to vddl | Read data, one clk_div8 cycle after the address. |
| lock | output | 0 to vddl | Master locked (see Flags). |
| rep_valid | output | 0 to vddl | Replica held at its chosen code while locked: the converter's bins are valid. |
| lol | output | 0 to vddl | Loss of lock seen since the last STATUS read. |
| cal_fail | output | 0 to vddl | The reference lies outside the line's range at this die and corner. Sticky until reset. |
| vdd, vss | supply | 1.2 V | Lines, bias, detectors, divider, retiming and loss detector. |
| vddl | supply | 1.2 V | The logic and its output drivers, kept apart from vdd so that the logic's switching stays off the lines. |

## Operating conditions

| Parameter | Min | Typ | Max | Unit |
|---|---|---|---|---|
| Supply vdd, vddl | 1.14 | 1.20 | 1.26 | V |
| Junction temperature | -40 | 27 | 125 | C |
| Reference frequency | 400 | | 600 | MHz |
| Reference source impedance (as benched) | | 100 | | ohm |
| Reference edge, 10 to 90% (as benched) | | 50 | | ps |
| Load on each replica tap (as benched) | | 13.1 | | fF |

The corners judged are tt_1v20_27C, ss_1v14_125C (slow transistors, worst-case passives) and
ff_1v26_m40C (fast transistors, best-case passives). The line, bias and loss-detector benches also run
each corner at -40, 27 and 125 C.

## Start-up and lock

rst_n must be held low for at least 1 us after vdd and vddl reach 1.14 V, with the reference running.
bias_gen starts within a few hundred nanoseconds of the supply (the bias bench after a 100 ns ramp, see
Results), and until it has started the lines pass no edge and the detectors read nothing useful. A run of
the analog top from a supply ramp at ss, -40 C with worst-case passives (`make power-up`, commit bbe50b1,
extracted element, every other block a schematic) settles the biases within 260.5 ns of vdd after a
10 ns ramp, the line at band 0 code 0 within 279.0 ns, and HC last reads high at 86.9 ns; a 100 ns ramp
settles sooner (doc/notes/power-up.md). A release that comes early is still recovered: an
HC reading in the sweep restarts it from band 0 code 0, up to seven times after reset, before cal_fail
is set.

After reset the logic sweeps from band 0 code 0, the shortest delay, upward one code per update. It
ignores "too long" readings, which a line shorter than half a period also gives, until the first "too
short". At code 63 it moves up a band and sweeps on. From the first "too short" it tracks by one code
per update. Lock is set after HYST_LIMIT dither verifications in a row, where a verification is D1 == D3
over the last three (band, code) pairs. The two-value pattern (A, B, A, B) verifies at every update and
the three-value pattern (A, X, B, X) at every other update, while a ramp never does.

With lock set, the logic searches the replica code with the monitor around the dither centre, over
8(min(A, B) - 10) to 8(max(A, B) + 10). The window covers about 4.6 sigma of the replica-to-master
spread at ff, where the element LSB is smallest. The search walks four element LSBs a probe from the
centre and bisects once it has the crossing bracketed, waiting two updates after each probe. If r runs
into the top or floor of its band, the search moves the replica one band up or down and bisects there. A
stepping check then confirms the result, r is held where the monitor's sign turns, and rep_valid rises.

rep_valid stays high only while the master keeps inside the dither pair seen at the hold and the monitor
at r keeps the held side of the crossing. It falls on the update where the master leaves the pair, or
after eight monitor reads in a row on the other side, and a stepping check brings r back before it rises
again (see Registers).

A start from a known code (warm start) writes CONTROL with enable low, then PRESET, then CONTROL with
enable and warm start.

The HC detector reads the master's tap3 against tap0 and is high only when the line is longer than
about 4T/3 (the pd bench prints its threshold, 100 to 232 ps of line below 4T/3 at 400 and 600 MHz). A
reading in the sweep means the line has passed the period without a "too short", so the sweep restarts
from band 0 code 0. The eighth such reading since reset raises cal_fail.

Reference loss is flagged asynchronously by refloss_det, because clk_div8 stops with the reference. The
flag gates lock and rep_valid at once, the codes are frozen, and on the reference's return the logic
discards two updates, re-verifies the dither, and re-searches r if the centre has moved by more than two
codes.

## Registers

The register port is synchronous to clk_div8. A write takes effect on the edge that samples reg_we, and
read data follows the address by one clock. The port works while the reference runs.

| Address | Register | Access | Fields | Reset |
|---|---|---|---|---|
| 0x0 | CONTROL | read/write | [0] enable, [1] hyst_en, [2] warm start | parameters ENABLE, HYST_EN, WARM_START (1, 1, 0) |
| 0x1 | HYST_LIMIT | read/write | [2:0] verifications in a row for lock (0 counts as 1, and so does hyst_en = 0). lol follows HYST_LIMIT + 1 updates in a row without the pattern. | parameter HYST_LIMIT (3) |
| 0x2 | PRESET | read/write | [5:0] code, [9:8] band, taken by a warm start when enable rises | parameters PRESET_CODE, PRESET_BAND (0, 0) |
| 0x3 | OVERRIDE | read/write | [8:0] r, [13:12] band, [15] enable (holds rep_valid low) | 0 |
| 0x4 | RETRIM | read/write | [15:0] updates between periodic replica re-trims; 0 means 65536, the longest interval | parameter RETRIM (256) |
| 0x8 | STATUS | read, clears | [0] lock, [1] rep_valid, [2] lol, [3] refloss seen, [4] cal_fail, [5] search failed, [7:6] master band, [13:8] master code, [15:14] sequencer state (0 idle, 1 sweep, 2 track, 3 fail). Every clock edge with this address and reg_we low is a read and clears lol and refloss seen. | 0 |
| 0x9 | REPLICA | read | [8:0] r, [10:9] replica band, [13:11] replica state (0 follow, 1 wait, 2 search, 3 check, 4 held), [14] monitor sign at r | 0 (warm start: 8 x PRESET_CODE in PRESET_BAND) |
| 0xA | DITHER | read | [5:0] A (lowest code of the pattern), [11:6] B (highest), [13:12] band | 0 |
| others | | read | 0 | |

### Flags

| Flag | Set | Cleared |
|---|---|---|
| lock | HYST_LIMIT verifications in a row (D1 == D3) in TRACK | at once by refloss, on the update that restarts the sweep, moves the master's band or enters cal_fail, and by lol |
| rep_valid | replica held at its crossing, its search result confirmed, while lock is high | with lock, on a master band move, on the update the master code leaves the dither pair held with r, after eight monitor reads in a row across the crossing, and while a search or re-trim probes |
| lol | lock lost after HYST_LIMIT + 1 updates in a row without the pattern | a STATUS read or enable = 0 |
| cal_fail | the eighth HC in SWEEP since reset (the first seven restart the sweep), the sweep or a "too short" at band 3 code 63, or "too long" at band 0 code 0 in a TRACK that has locked or came from a warm start | reset only. enable = 0 does not clear it, and the codes stay frozen until rst_n. |

We count lol from HYST_LIMIT + 1 because a three-value dither (A, X, B, X) verifies only at every other
update. With HYST_LIMIT = 1 a count of HYST_LIMIT would lose lock on a healthy three-value pattern.

### Replica re-trims

A held r is moved only by a stepping check, which reads the monitor at r and walks one element LSB at a
time until the sign changes. A check starts after every search, when the master code leaves the held
pair, after eight monitor reads in a row across the crossing, when the master's code averaged over 16
updates has moved by one code since the hold, 64 updates after any check that moved r, and every RETRIM
updates (65536 with RETRIM = 0). The periodic check is the only one that sees a drift that stays inside
one master code and leaves the monitor's reading at r unchanged, so RETRIM bounds how long such a drift
can leave the bins off (about 22 ps for a drift of most of a code at tt in the logic bench). rep_valid
is low while a check runs.

A warm start writes CONTROL with enable low, then PRESET, then CONTROL with enable and warm start. Any
preset code is allowed. The band-edge tests are inequalities, so a preset below code 2 or above 61 climbs
back into range or leaves the band at its first decision that points outward.


## Results

Every figure below comes from `signoff run signoff/dabtap.toml` in the clean-clone CI run of commit
3459179, on the bench named (the run of commit 5851c93 gave the same figures). Both lines use the drawn
element's extraction and every other block is a schematic. The logic's figures come from its routed
netlist. Random jitter is an estimate from device noise and simulated sensitivities. The line, bias and
loss-detector figures are the worst over -40, 27 and 125 C at each corner. The line figures are taken
with one pulse at a time through a line at rest (a 10 ns input period, and 5 ns for the supply
sensitivity). With a 400 MHz reference the line passes no pulse at ss_1v14_125C in band 3 or from band 2
code 48 upward, above the delays that the loop uses (one run of the analog top's master line with the
extracted element and every tap loaded as in dabtap_top; its deck is not kept in the project).

| Figure | Limit | tt | ss | ff | Bench |
|---|---|---|---|---|---|
| Line delay, band 0 code 0 (ns) | at most 1.67 | 1.079 | 1.339 | 0.845 | line |
| Line delay, band 3 code 63 (ns) | at least 2.5 | 4.934 | 6.366 | 3.628 | line |
| Least overlap of adjacent bands (% of a band) | at least 10 | 27.42 | 27.57 | 27.29 | line |
| Element LSB, band 1 (ps) | 3.5 at tt, 5 elsewhere | 3.086 | 4.094 | 2.257 | line |
| Line delay change for 1% of supply, 400 MHz codes (%/%) | at most 1.2 | 0.358 | 0.844 | 0.086 | line |
| bias_gen start-up after a 100 ns supply ramp, all four outputs (ns) | at most 500 | 235.1 | 293.6 | 192.5 | bias |
| Loop locks on transistors at 500 MHz (two-run form) | locked | 1 | 1 | 1 | loop |
| Replica static phase error at 500 MHz, r chosen by the monitor on transistors (ps) | at most 15 (10 stretch) | 1.674 | 0.361 | 0.601 | loop |
| Narrowest replica pulse during code updates (% of T) | at least 40 (stretch) | 49.10 | 45.87 | 45.52 | loop |
| Settling from the first code move to rep_valid, transistors against the model (%) | at most 20 | 0 | 0 | 3.70 | loop |
| Lock with the replica chosen, 400 MHz, from reset (us, model) | at most 12 | 2.155 | 1.495 | 2.655 | model |
| Reference loss flagged after the last edge (ns) | at most 20 | 7.762 | 10.89 | 5.378 | refloss |
| False reference-loss flags at 400 MHz | 0 | 0 | 0 | 0 | refloss |
| Replica code change after the rising edge leaves an element, 600 MHz (ps) | at least 100 | 261.3 | 367.4 | 190.9 | retime |
| Replica code change before the falling edge enters an element, 600 MHz (ps) | at least 100 | 312.6 | 218.1 | 319.2 | retime |
| PD decision offset against the line, at its pins (ps) | within 5, within 3 | 5.34, -1.27 | 8.05, -1.58 | 3.33, -0.95 | pd |
| pd_q settled before clk_div8's fall samples it, 600 MHz (ps) | at least 0 | 594.0 | 429.3 | 696.5 | pd |
| HC's threshold below 4T/3, 400 and 600 MHz (ps of line) | | 150, 159 | 219, 232 | 100, 103 | pd |
| Random jitter added at the replica's last tap (ps rms, estimate) | at most 2 | | 1.366 | | jitter |
| Tap-spacing error, worst of 30 mismatch samples (%) | at most 8 | 4.97 | 4.34 | 4.98 | taps |
| Last tap under 10 mV pk-pk of 10 MHz supply ripple (ps pk-pk) | at most 30 | 13.21 | 23.85 | 10.01 | ripple |
| Held replica's last-tap move between the master's dither codes, 400 MHz (ps) | at most 0.1 | 0.008 | 0.023 | 0.026 | coupling |
| Held replica within 0.5 ps of its final delay after the reference starts (ns) | at most 266 | 106.9 | 114.4 | 84.4 | coupling |
| Bins 1 and 8 against the mean of bins 2 to 7, no mismatch (%) | within 0.5 | 2.684 | 1.352 | 3.173 | taps |
| Monitor's offset at its pins, sigma over 30 mismatch samples (ps) | at most 3.2 | | 2.273 | | monitor |
| Monitor's offset against the line, sigma over the same samples (ps) | | | 3.234 | | monitor |
| Replica static phase error over mismatch, nominal plus three sigma (ps) | at most 15 | | 7.79 | | loop, monitor |
| Routed logic, setup slack slow and fast Liberty, 5% derate (ns) | at least 0 | 0, 0 | | | flow |
| Routed logic, hold slack slow and fast Liberty, 5% derate (ns) | at least 0 | 0.262, 0.093 | | | flow |
| Routed logic, routing and antenna violations | 0 | 0 | | | flow |

The coupling, end-bin and monitor rows are the project's own. The held replica's settling limit is the
earliest update at which the logic can raise rep_valid at 600 MHz. The monitor compares the buffered
taps 8 and 0, on which the replica error is also measured, so its row takes its offset at its pins. The
skew of those two tap buffers shifts the replica's bins 1 and 8 instead, so an end bin carries both the
spacing error (the taps rows) and a share of the placement error. The replica error over mismatch is
the step run's error at ss (0.361 ps) plus three times the root sum of squares of the monitor's
pin-offset sigma (2.273 ps) and the quantisation of an element LSB (3.39 ps over the square root of 12,
make line-sweep on commit e7b95e9). The step run's error still moves with its time step, by about
2 ps at ss from T/100 to T/200, and with the -2.07 ps of a step run at T/200 (the loop bench's step
deck with only its step bound changed, on the tree over commit 2da66e8) the figure is 9.50 ps. The monitor's
sigma is measured at ss only. The end-bin row and the PD's offset against the line are missed and
listed in signoff/pending, with the rows still open. Both come from tap0's buffer, which ref_buf's
sharp edge drives, so tap0 leads by 4 to 10 ps; the PD's offset at its pins, which the loop's decision
sees, is within its limit. The replica's search window covers 4.6 sigma of the replica-to-master spread
at ff (36.3 ps sigma over 30 samples, make spread on commit 0c29424).

### Power

| Part | Power at 500 MHz, tt (mW) | Run |
|---|---|---|
| Analog top on vdd: lines, bias, detectors, divider, retiming, loss detector | 3.768 | loop bench, step run |
| logic_io on vddl (the logic's output drivers) | 0.002 | loop bench, step run |
| Logic, routed netlist, typical Liberty: registers 0.619, logic 0.237, clock tree 0.278 | 1.135 | flow bench, cold start at 500 MHz on the routed netlist |
| Total | 4.904 (limit 5, 0.096 mW of margin) | signoff's goal power_total_mw |

The figures are from the clean-clone CI run of commit 3459179. The loop draws 3.200 mW at
ss_1v14_125C and 4.816 mW at ff_1v26_m40C (loop bench, both supplies, same run), so a user who budgets
the fast corner should allow about 5.95 mW with the logic's typical figure.
bias_gen, with a mirror pair for each line, draws 0.47 mW of it at tt, 27 C (390 uA, bias bench).

Almost all of the logic's power is clocking. Every kit flip-flop draws about 4 uW at 62.5 MHz on its
clock pin whether its data moves or not, so the register block and the replica's search, window,
result and code-word registers sit behind clock gates, which took the logic from 2.54 to 1.05 mW; the
replica's watch of the held r, its confirming check and the wider search window added about 0.08 mW. What
is left is mostly the ungated registers (the dither history, the sequencer and the read-data register,
which move on nearly every update) and the tree that feeds them. The read-data register's 16 bits
could still be gated to the cycles after an address change, about 70 uW.
The figure is that of a cold start at 500 MHz, which is mostly sweep and search, so the locked logic
draws less.

### Random jitter

The jitter bench estimates the random jitter that the IP adds at the replica's tap8 at
ss_1v14_125C, with the replica held at the 500 MHz code, from device noise (`.noise` at the edges'
bias points) and simulated sensitivities (charge kicks and static bias steps in transients). It
excludes the reference's own jitter. The band runs from 1 kHz to 500 MHz: slow noise still moves the
held replica's bins from one measurement to the next, because the master's loop corrects only the
master and a re-trim moves the replica in whole element LSBs, and bias noise faster than the line's
own rate averages out over an edge's passage.

| Figure (estimate, ss_1v14_125C) | Rising edge | Falling edge |
|---|---|---|
| Random jitter at tap8 (ps rms) | 1.090 | 1.366 (limit 2) |
| Share of bias_gen, common to the replica's eight elements (%) | | 64.8 |
| Share of the eight elements (%) | | 28.9 |
| Share of the tap buffer, bank switches, ref_buf (%) | | 5.6, 0.6, 0.1 |
| Thermal / flicker part (ps rms) | | 1.147 / 0.742 |

The table is the jitter bench in the clean-clone CI run of commit 3459179 (extracted element, every
other block a schematic).

Of bias_gen's share, the reference that both lines' pairs mirror gives 35% and the replica's own
branches 65%. With 1 MHz as the lower edge the estimate is 1.196 ps, and a decade more below 1 kHz
takes it to 1.410 ps.

![Random jitter by source](img/jitter_sources.png)

## Plots

![Master line tuning curves at the three corners](img/tuning_curves.png)

The tuning curves are the model's fit to the master line at each corner, moved onto the loop's own
taps, with the measured codes as dots, from the model bench. Adjacent bands overlap, and every corner reaches 400 and 600 MHz.

![Lock transient at 500 MHz, tt_1v20_27C](img/lock_transient.png)

The lock transient is the loop bench at tt_1v20_27C: the settling run with behavioural blocks fitted
at the corner, from eight codes below lock until the replica is held, and the step run on transistors
from six codes below lock with the replica placed at the settling run's code through the OVERRIDE
register, which holds rep_valid low.

## Layout

The delay element is drawn (layout/dly_elem.py) and tiled ten times into the replica line, its eight
elements with an end tile on each side.

![dly_elem, 40.9 um x 28.7 um](img/dly_elem_layout.png)

| Cell | Size (um) | Area (um2) | DRC | LVS |
|---|---|---|---|---|
| dly_elem | 40.92 x 28.70 | 1174.4 | 0 errors | match |
| rep_line | 409.2 x 28.70 | 11744.0 | 0 errors | match |

The other blocks are schematics, and the logic is routed by the flow but its layout is not merged
with the analog blocks.
