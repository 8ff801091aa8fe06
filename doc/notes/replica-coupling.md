# Held replica against the master's dither

With one bias pair shared by both lines, the held replica moved by 1.12 ps between master codes 47 and
48 at ss_1v14_125C, 400 MHz, and drifted by 5.4 ps between 60 and 160 ns (design review R5-3). Each line
now has its own mirror branches, diodes and filter capacitors in bias_gen, and only the threshold
reference (node c) and ref_buf's input stage are shared. The coupling bench (benches/coupling.py) checks
that the master's dither no longer reaches the held replica.

## Method

The deck holds ref_buf, bias_gen, both lines with the detectors, pin sets and converter loads of
dabtap_top, and the divider and loss detector on their ref_buf branches. rep_retime is left out because
the held code does not change. Its latches are stood in for by constant sources on q0..q47 and
qb0..qb15, and their window pins by pin_dummy, as in the taps bench. The master's code bits come from
sg13g2_buf_4 drivers, the cell that logic_io uses for them, on the logic's own supply vddl. Their inputs
step with 50 ps edges 0.3 ns after a falling reference edge, once every eight reference periods.

The replica is held at the word where its tap0-to-tap8 delay is nearest 2.5 ns, and the master steps
between the code just below and the code just above the period, starting from the lower one. Both were
found once per corner with `python3 benches/coupling.py search` (the taps bench's search on the same
deck, about 70 to 170 s of CPU) and are kept in the bench as a table:

| Corner | Replica band, r | Master codes | Replica tap0 to tap8 at r (ps) |
|---|---|---|---|
| tt_1v20_27C | 1, 142 | 17, 18 | 2500.02 |
| ss_1v14_125C | 0, 380 | 47, 48 | 2500.44 |
| ff_1v26_m40C | 1, 359 | 44, 45 | 2499.99 |

The delay in the last column is the search's, read on the first edges after each code change. The run
checks that the master's tap0-to-tap8 delays at the two codes bracket T and that the settled replica lies
between them, so a table left behind by a design change fails the bench.

The first version checked instead that the settled replica lay within 1.5 words of T, and its first
run at ss stopped there. The cause is the bias creep after the operating point (the taps bench's note
has it): the search reads each word a few cycles after a code change, and the settled line at r 380
runs 2510.56 ps, about 2.6 words above T. The check now asks for the bracket above, which is what the
move needs, and the stored waveforms of that run pass it.

The figure is the replica's tap8 against the reference source's edge, for rising and falling edges
apart. We take it against the source, not tap0, because the converter's bins are read against the
reference, and because a kick through ref_buf's shared input stage moves tap0 and tap8 together and
would cancel in tap0 to tap8. The bench prints the tap0-to-tap8 move too, which tells the two paths
apart. The run has fourteen windows of one update each (20 ns at 400 MHz), starting with the lower code,
and stops 5 ns after the last one so that its last edges reach tap8. The move is a window's mean
against the mean of its two neighbours at the other code, which removes a drift that is linear over
three windows, taken with its sign so that it reads as code above less code below. replica_move_ps is
the mean of those over the last six windows (four inner ones, from 160.5 ns), on the edge that moves
most. We take the mean because the coupling is a repeatable response to the code, and the
window-to-window spread (printed as replica_move_sigma_ps, with the worst window) is the simulator's
floor at a T/200 step. Edges whose source edge comes after the last window are not used.

settle_ns is the source time of the first edge from which every later edge's tap8 delay stays within
0.5 ps of the mean over the last four windows. The replica must have settled before the move's windows
begin and must be seen to stay there for at least 100 ns, or the bench fails. A run that stops before
its last windows fails too. Note that the bench therefore cannot report a settling later than 160.5 ns,
although the limit is 266 ns. The run had twelve windows until the line got its end elements, whose
bias low-pass took the settling at ss_1v14_125C to 131.9 ns, past the twelve-window run's 120.5 ns, and
stopped the bench (a lead run on the tree with the ends); two more windows cost about a sixth more CPU.

We first ran 20 windows with the move over the last eight, which took 20 minutes of CPU at ss. The
waveforms of that run, cut where a twelve-window run stops and read with the present functions, gave
a move of -0.0299 ps against -0.0296 ps on the falling edges and -0.0091 ps against -0.0060 ps on the
rising ones. The settling read 99.4 ns against 96.9 ns, because the final value is then taken from
160 to 241 ns instead of 320 to 401 ns and is 0.04 ps lower. The twelve-window deck is the same as the
first 241 ns of the 20-window deck. In the ss run below, its replica's window means equal that run's
to 0.001 ps in the first eleven windows and to 0.003 ps in the last, where the longer run's next code
change reaches edges that are still in the line.

## Limit on the settling

The earliest that the logic can raise rep_valid is the 20th clk_div8 edge after rst_n rises. That is a
warm start at the lock code with HYST_LIMIT 0 or hysteresis off, where the dither verifies at the third
update, and a replica search of four probes. With the default HYST_LIMIT of 3 it is the 23rd. We found
these with the logic's RTL in Icarus and ideal detectors (pd_q and mon_q computed from the code words at
once), which is the earliest any line can allow. At 600 MHz, 20 updates are 266.7 ns, so the held
replica must have settled within 266 ns of the reference starting. The bench runs at 400 MHz and holds
the replica at its word from the start, so it measures the start-up of the bias under switching lines and
not the recovery from the search's last code change.

## Results

One run at each corner, `signoff sim signoff/dabtap.toml coupling --corner C --out
build/coupling/C-final`, with the drawn element's extraction in both lines and every other block a
schematic. The tree was commit bef1bd5 with the uncommitted bias-per-line change of this issue and the
twelve-window bench. Two ran at once on a machine shared with other workers.

| Figure | tt_1v20_27C | ss_1v14_125C | ff_1v26_m40C |
|---|---|---|---|
| replica_move_ps, worse edge (limit 0.1) | 0.0054 (fall) | 0.0297 (fall) | 0.0304 (fall) |
| Replica tap8 move, code above less code below, rising / falling (ps) | +0.0024 / +0.0054 | -0.0064 / -0.0297 | +0.0175 / +0.0304 |
| Same move, tap0 to tap8, rising / falling (ps) | +0.0025 / +0.0055 | -0.0062 / -0.0294 | +0.0176 / +0.0305 |
| Worst window (ps) | 0.0149 | 0.0318 | 0.0321 |
| Master's own step, source to tap8, rising / falling (ps) | 21.82 / 18.93 | 30.59 / 25.31 | 15.90 / 13.67 |
| settle_ns, rising / falling (limit 266) | 89.4 / 23.1 | 96.9 / 13.2 | 69.4 / 13.2 |
| Replica tap0 to tap8, settled, rising (ps) | 2503.33 | 2510.53 | 2501.49 |
| Master tap0 to tap8 at the lower and upper code, rising (ps) | 2485.15, 2507.29 | 2486.70, 2519.00 | 2485.87, 2501.90 |
| ngspice CPU (s) | 735 | 712 | 778 |
| Wall time of the whole command (min) | 16.4 | 15.6 | 15.3 |

Both rows are met at every corner. The largest move is 0.030 ps (ff, falling edges), about 0.2% of the
master's own step and less than a third of the limit. At every corner the tap0-to-tap8 move equals the
tap8-to-source move to 0.0003 ps, so what is left reaches the replica through its line (the bias and
the elements' rails) and none of it through ref_buf's shared input stage. The supply is an ideal
source here, so this bench cannot see coupling through the supply rails. Node c moved by 0.01 mV
between 50 and 240 ns at every corner, and vbn_r by 0.1 to 0.4 mV as it settles.

At ff the settled replica runs only 0.4 ps short of the master's upper code, because r 359 has seven
elements at the upper code. The code check still passes, but a small change to the line or the search
can move the replica outside the pair, and the bench will then fail until the table is searched again.

The replica's rising tap0-to-tap8 delay grows by about 16 ps after the reference starts at ss
(2493.9 ps at 4.4 ns, 2508.7 ps at 59.4 ns, 2510.5 ps at 159.4 ns and 2510.6 ps at 379.4 ns in
the 20-window run). From 60 to 160 ns it
moves by 1.7 ps, where the shared bias moved it by 5.4 ps. The falling edges, timed by vbp, settle
within 13 to 23 ns.

The same creep makes the taps bench's search read the line short. At r 380 it read 2500.44 ps a few
cycles after a code change, and the settled line at that word is 2510.53 ps, about 2.6 words of
3.94 ps above T. The bench's word therefore sits above the monitor's crossing, inside the master's pair.

## Model against transistors

The model's replica at the held r is 5 to 7 ps short of the transistors' at ss (open item
model-codes). The model's line fit comes from the edge deck, which reads both lines after 48 reference
periods with their codes held, and the step run reads the replica some 140 periods in. With one shared
bias the review saw the held replica drift by 5.4 ps between 60 and 160 ns, in the direction of the gap,
so the shared bias looked like a likely cause. It is not the cause. With a pair for each line the replica
at ss moves by only 0.7 ps after 90 ns, yet the loop bench on the same tree
(`signoff sim signoff/dabtap.toml loop --corner ss_1v14_125C`, extracted element, other blocks
schematic) still put the replica at r = 230 5.92 ps long on transistors against -0.06 ps in the
settling run and the model, the same gap as the 5.52 ps of the CI run of commit 979bf06 with the
shared bias. The gap stays on the open list.
