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
```

Each delay element is a pair of inverters with a 6-bit binary bank of cap_cmim capacitors and a 2-bit
band bank on the node between them, switched by nMOS devices. The first inverter is starved on both
sides from bias_gen, whose currents do not follow the supply, so the starved part of the delay grows
with supply while the rest shrinks, and the line moves less than 1.2% for 1% of supply. Every tap of
both lines carries the same pin set, so the bins and the detectors see equal loads. Every detector is clocked by its own
line's tap0, which is a tap buffer on the line input, so the taps and the clock share one buffer delay.
The logic runs at the reference divided by eight. It sweeps the bands upward from the shortest delay,
tracks by one code per update, sets lock after HYST_LIMIT dither verifications (D1 == D3), then
searches the replica code with the monitor around the dither centre and holds it.

## Results

Every figure below is from the schematic (no layout is drawn yet). The corners are tt_1v20_27C,
ss_1v14_125C and ff_1v26_m40C, and the line and refloss benches also run each corner at -40, 27 and
125 C. Unless a row says otherwise, a figure comes from `signoff run signoff/dabtap.toml` in the
clean-clone CI run of this issue, on the bench named.

| Figure | Limit | tt | ss | ff | Bench |
|---|---|---|---|---|---|
| Line delay, band 0 code 0, worst temperature (ns) | at most 1.67 | 1.057 | 1.317 | 0.865 | line |
| Line delay, band 3 code 63, worst temperature (ns) | at least 2.5 | 3.98 | 5.80 | 2.87 | line |
| Least band overlap (%) | at least 10 | 28.3 | 27.9 | 28.5 | line |
| Element LSB, band 1 (ps), own temperature | 3.5 tt, 5 ss (budget) | 2.53 | 4.41 | 1.55 | make line-sweep |
| DNL, band 1 (LSB), own temperature | 0.25 (budget) | 0.12 | 0.11 | 0.15 | make line-sweep |
| Supply sensitivity (%/%), own temperature | 1.2 (budget) | 1.67 | 1.77 | 1.51 | make line-sweep (missed) |
| Loop locks (two-run form) | locked | 1 | 1 | 1 | loop |
| Replica static phase error (ps), step run at the settling run's r | at most 15 | 8.82 | 7.93 | 7.16 | loop |
| Narrowest replica pulse (% of T), step run | at least 40 (stretch) | 40.4 | 47.7 | 34.0 | loop |
| Loop supply power, locked (mW), step run | at most 5 with the logic | 2.74 | 1.75 | 4.50 | loop |
| Settling of the 6-code step, transistors against the model (%) | at most 20 | 0 | 0 | 20.0 | loop |
| Lock with the replica chosen, 400 MHz, from reset (us) | at most 12 | 2.26 | 1.00 | 4.66 | model |
| Reference loss flagged (ns), worst temperature | at most 20 | 7.79 | 10.93 | 5.40 | refloss |
| False reference-loss flags at 400 MHz | 0 | 0 | 0 | 0 | refloss |
| Code change after the rising edge leaves an element, 600 MHz (ps) | at least 100 | 236 | 334 | 174 | retime |
| Code change before the falling edge enters an element, 600 MHz (ps) | at least 100 | 325 | 257 | 407 | retime |
| Wrongly loaded replica codes | 0 | 0 | 0 | 0 | retime |
| PD offset against the line (ps) | within 5 (budget) | -11.49 | -15.04 | -8.74 | pd (missed) |
| PD offset at its pins (ps) | within 3 (budget) | -3.42 | -4.39 | -2.64 | pd (missed at tt, ss) |
| pd_q settled before the logic samples it, 600 MHz (ps) | at least 0 | 498 | 291 | 619 | pd |
| Logic bench: cases, failures, unknown outputs after reset | 10+, 0, 0 | 28, 0, 0 | | | logic |

The line bench's band ends come from the CI run; the LSB, DNL and supply sensitivity from `make
line-sweep` (doc/results/sweeps.md). The refloss and retime figures are the CI run's.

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
every update, a climb of one code an update from below, the settling of the step, and the master within
one line LSB and T/4 of T over the last four updates, with the edge followed tap by tap so that a lock at
2T cannot pass. The loop is locked only if both runs are.

| Corner | Settling run: dither, r | Step run: dither, settling (model) | Replica error at r: step run, model (ps) | Step run CPU (s) |
|---|---|---|---|---|
| tt_1v20_27C | 49/50, 398 | 49/50, 5 updates (5) | 8.82, 2.31 | 762 |
| ss_1v14_125C | 16/17, 133 | 16/17, 5 updates (5) | 7.93, 3.39 | 596 |
| ff_1v26_m40C | 32/33, 259 | 31/32, 4 updates (5) | 7.16, 1.48 | 966 |

### The whole loop on transistors

`make loop-full` runs the whole loop on transistors at one corner from the warm start, eight codes below
the lock, until the replica code has been chosen by the monitor on transistors and held four updates
(51 updates, about 410 reference cycles). Each corner was run once in this issue, three at a time on
an 8-core machine, with the logic and benches of this issue. The ff run's figures were measured again
from its saved waveforms after the master's measuring window was corrected (doc/notes/model-codes-
attempt-1.md); its run printed locked = 0 from the cut edge.

| Corner | Locked | r held (updates) | Replica error (ps) | Narrowest pulse (%) | Power (mW) | Settling against the model (%) | ngspice CPU (s) | Wall (min) |
|---|---|---|---|---|---|---|---|---|
| tt_1v20_27C | 1 | 396 (19) | 3.31 | 40.4 | 2.74 | 0 | 2054 | 40.3 |
| ss_1v14_125C | 1 | 132 (20) | 2.18 | 47.3 | 1.75 | 0 | 1620 | 34.7 |
| ff_1v26_m40C | 1 | 256 (17) | 3.00 | 33.9 | 4.49 | 14.3 | 2678 | 49.7 |

The monitor on transistors holds r one to three element codes below the settling run's choice, so the
two-run replica error is the more pessimistic of the two. The model's lock and replica codes are not
yet the transistors' (model-codes in signoff/pending, with its two attempts in doc/notes).

The power row is the IP's own supply; the logic's power from its routed netlist is not built yet, so
the 5 mW total is open. Random jitter, supply ripple, tap spacing with mismatch and the logic's flow
are not built yet, and signoff/pending lists them with every other open item.

![Lock transient at tt_1v20_27C, full run](doc/img/lock_transient.png)

### CI time

`.ci/run` on a clean clone of this issue's last bench change (commit 2fa176b), beside the project's
shared folder, with an empty HOME, on this 8-core machine (AMD EPYC, 2.45 GHz) with nothing else
running: 27 min 36 s of wall time and 111 min 10 s of user time, exit 0, ending in SIGNOFF OPEN (every
failure on the open list). The run before it, of the same benches less one fix in the step run's
choice of band, took 120 min 31 s of user time, so the same work varies by about 8%. The longest runs
were the loop bench (1022 to 1262 s a corner, one core each), the model bench (285 to 418 s) and the
line bench (82 to 143 s, nine runs); scripts/signoff_all.sh prints every run's time.
The earlier CI machine (8 cores at 2.0 GHz) ran the old retime bench about 1.25 to 1.4 times slower
per core than this one, an estimate from that run's bench times. At that speed the user time would be
140 to 170 minutes, at or over the 150-minute budget, and on 2 cores the wall time 75 to 85 minutes.

## Blocks

| Block | File | What it is |
|---|---|---|
| dly_elem | circuits/dly_elem.spice | inverter pair starved on both edges of its middle node, 6-bit fine bank and 2-bit band bank of cap_cmim |
| bias_gen | circuits/bias_gen.spice | threshold-referenced starving biases vbn and vbp for both lines |
| pin_dummy | circuits/pin_dummy.spice | gate loads that complete each tap's pin set (two detector clocks, a data input, a retime window) |
| tap_buf | circuits/tap_buf.spice | non-inverting tap buffer |
| dly_line | circuits/dly_line.spice | eight elements and nine tap buffers (level above) |
| rep_retime | circuits/rep_retime.spice | replica code latches, loaded in each element's idle window |
| ref_buf | circuits/ref_buf.spice | reference input buffer and its branches |
| pd_msff | circuits/pd_msff.spice | master-slave flip-flop, used as PD, HC and MON |
| tspc_div8 | circuits/tspc_div8.spice | TSPC divide-by-eight on the reference's falling edge |
| refloss_det | circuits/refloss_det.spice | reference-loss detector (cap_cmim charged through rhigh) |
| logic_io | circuits/logic_io.spice | kit buffers standing for the routed logic's output drivers |
| dabtap_top | circuits/dabtap_top.spice | the analog top (level above) |
| dabtap_ctrl | rtl/*.sv | the logic; its register map is in rtl/README.md |
| model | model/ | the sampled loop model, which drives the logic under cocotb |
| settling run | benches/settle_tb.sv, benches/settle.py | behavioural line, divider, detectors and replica latches around the logic's RTL in Icarus |

Design notes and failures met on the way are in doc/notes/, and the review table is in
doc/design_review.rst.

## Using it

The project needs these tools on the PATH: `signoff` (the sign-off command), ngspice 45 with its Icarus
bridge (ivlng), Icarus Verilog, Yosys with read_slang, Verilator, and the IHP SG13G2 kit under
PDK_ROOT. Only a last line of `SIGNOFF PASS` from `signoff run` is signed off; `SIGNOFF OPEN` means that
every failure is on the open list in signoff/pending.

`make test` is what CI runs: the set-up (Python packages from requirements.txt), the logic checks, the
project's own tests, the logic bench, and `signoff run` on every configuration in signoff/, with each
bench's wall time and the open list printed at the end. The longer runs are make targets whose results
are recorded in doc/results/sweeps.md and in the tables above:

```
make loop CORNER=tt_1v20_27C       # the loop bench alone (two-run form) at one corner
make loop-full CORNER=tt_1v20_27C  # the whole loop on transistors, and doc/img/lock_transient.png
make line-sweep                    # band 1 over all 64 codes at each corner: LSB and DNL
make retime-long                   # the retime bench from reset, warm start included
make pd-mismatch                   # the pd bench over ten mismatch samples at the slow corner
```

The benches are listed in signoff/dabtap.toml; `signoff sim signoff/dabtap.toml BENCH --corner NAME`
runs one of them at one corner. `python3 benches/linefit.py RUN_FOLDER --corner NAME --params
RUN_FOLDER/params.json` prints the model's lock and replica codes at 400, 500 and 600 MHz for the fit
that a model or loop bench made in that run folder.
