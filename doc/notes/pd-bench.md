# pd bench: detector offsets and settling of pd_q

The pd bench (benches/pd.py, with benches/pdchar.py) measures two things about pd_msff at the
corner that signoff sets. The first is the decision offset of PD and MON, which the model and loop
benches also take from `pdchar.detector_offsets`. The second is how long pd_q takes to settle
after a near-metastable decision, compared with the instant at which the logic samples it at
600 MHz.

## Offsets

An offset is the lead of the data edge over the clock edge at which the decision is 50/50. It is
positive when the data must arrive earlier than the clock to read 1, so the model decides on
`T - D_m - off_pd`. We take the lead at the tap buffers' inputs (the line nodes), not at the
detector's pins, because the model's `D_m` comes from the line bench, whose taps all carry the
same load. The offset then holds both the detector's own offset and the skew that the unequal pin
loads on tap0 and tap8 add. The bench prints the offset at the pins as well (offset_pin_ps) and
the difference (tap_skew_ps).

Each detector gets its own pair of taps. A tap is a source with 50 ps edges, 100 ohm, a kit buffer
(sg13g2_buf_4) that stands for the line element, the next element (a real dly_elem at band 0 code 0,
biased by one bias_gen) with 4 fF of wire, and tap_buf. Every tap carries the full pin set of
dabtap_top: two detector clock pins, one data pin and one retime window input, with pin_dummy where
the detector itself has no pin there, and the converter's 13.1 fF. q carries a logic pin (7.3 fF). PD
and MON sit in the same deck, so a mismatch sample draws them apart. Until the equal pin set came in,
tap0 carried two clock pins and tap8 one data pin, and the offsets against the line were -8.7 to
-15.0 ps (doc/notes/pd-msff-dummy-clock-pins.md has the runs after the change).

One run is four reference cycles: a 0, the test edge after it, a 1, the test edge after it. The 0
and the 1 come 20 ps either side of the test lead, so near the end they sit either side of the
decision point, as in a dithering loop. The bisection moves the data source of each detector and
history in one ngspice session (alter of the source's PWL, one `tran` per step). It starts from
+-60 ps of source lead and takes eleven steps, so it ends 0.06 ps wide, and q is read just before
the next clock edge. The bracket is that wide because in a mismatch sample the kit buffers alone
move a line node by up to 10 ps against its source. The offset is the mean of the two histories, and their difference is printed as
hysteresis_ps. A last run with the data 20 ps from each decision point gives clock-to-q for a
rising and a falling q, and clk_to_q_ps is the slower of the two. A decision point outside the
bracket leaves every try on one side, which the bench reports as an error.

The step is T/50 between edges, with a breakpoint every 4 ps from 60 ps before to 400 ps after each
test edge. Steps of 2 ps moved the offset by less than 0.01 ps at ss_1v14_125C, -40 C.

## Settling

The settling deck is driven by the real reference path. The reference (100 ohm, 50 ps edges)
feeds ref_buf, and m_in carries element 1's input pair and tap_buf 0 with PD and HC on tap0. r_in
carries the same load with MON and the HC dummy, div_ck drives tspc_div8 with a logic pin on
clk_div8, and rl_ck drives refloss_det. Tap8 comes from a data tap as above. The same bisection
first finds PD's decision points in this deck, after a 0 and after a 1. A final run then places
the data 1 ps past each point, so q leaves a clean 0 for a near-metastable 1 and a clean 1 for a
near-metastable 0, and runs 20 cycles so that clk_div8 falls twice, eight periods apart.

For each of the two decisions the margin is

    margin = (clk_div8 fall - tap0 rise before it) - setup - (q within 10% of its rail - tap0 rise)

and settle_margin_ps is the worse of the two. The logic samples the detectors on clk_div8's falling
edge (doc/notes/flow-detector-inputs.md), which comes about 0.1 ns after where the rise would at
every corner, because the divider's last stage falls more slowly than it rises. The divider runs at a fixed phase to the reference,
so we take the sampling delay from the last steady clk_div8 edge and the settling from the test
cycle. If q is not within 10% of its rail at the next tap0 rise, the margin uses that instant and
is a bound.

The setup time comes from the kit's Liberty, setup_rising of D against CLK. We take the worse of
sg13g2_dfrbp_1 and sg13g2_dfrbpq_1, the two flip-flops with asynchronous reset that synthesis can
pick for the logic (a falling-edge flip-flop is one of them behind an inverter). The table is read at
the measured 20-80% slews of pd_q and of clk_div8's fall. The slow
corner uses the slow Liberty (1.08 V, 125 C), the typical corner the typical one (1.20 V, 25 C)
and the fast corner the fast one (1.32 V, -40 C), also at the crossings, where the Liberty's
temperature is not the run's. The margin leaves out the logic's input buffer and its clock tree,
which the logic's own timing covers.

## Results

Schematic netlist, 600 MHz, no mismatch, `signoff sim build/work/pd/dabtap.toml pd` (scratch
configuration) on one core.

| Corner | Temperature | offset_ps | offset_pin_ps | tap_skew_ps | settle_margin_ps | clk_to_q_ps |
|---|---|---|---|---|---|---|
| tt_1v20_27C | 27 C | -11.49 | -3.42 | 8.07 | 495 | 253 |
| ss_1v14_125C | 125 C | -15.04 | -4.39 | 10.64 | 294 | 369 |
| ss_1v14_125C | -40 C | -13.01 | -4.19 | 8.83 | 215 | 357 |
| ff_1v26_m40C | -40 C | -8.74 | -2.64 | 6.10 | 619 | 178 |
| ff_1v26_m40C | 125 C | -10.37 | -2.66 | 7.71 | 584 | 193 |

The table above took the margin at clk_div8's rise. Against the fall, which the logic now samples on,
`signoff sim signoff/dabtap.toml pd` at each corner (extracted dly_elem, every other cell a schematic,
on the tree after commit 14cdc5d) gives settle_margin_ps of 593.1 at tt, 423.1 at ss and 690.7 at ff,
where the CI run of commit fdee5c7 gave 521.1, 318.5 and 641.5 at the rise.

These runs bisected from +-30 ps in ten steps. The wider bracket tries the same leads with one
step more, so it gives the same offsets (checked at ss_1v14_125C, 125 C).

The settling deck's own decision point at the pins agrees with the offset deck's within 0.03 ps
at every corner, so the kit buffers that stand for the line elements do not bias the offset.

Ten mismatch samples at ss_1v14_125C, 125 C (`--samples 10`) give:

| Figure | Mean | Sigma | Lowest | Highest |
|---|---|---|---|---|
| offset_mon_ps | -13.56 | 4.60 | -21.36 | -8.53 |
| offset_ps | -14.39 | 4.16 | -21.68 | -9.06 |
| offset_mon_pin_ps | -2.21 | 4.21 | -8.87 | 3.66 |
| offset_pin_ps | -4.94 | 3.29 | -9.88 | 0.45 |
| settle_margin_ps | | | 248 | 328 |

The offsets miss the proposed limits. The notes on the offset from the unequal tap loads and on
the offset spread from mismatch give the causes.
