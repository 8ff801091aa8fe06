# Replica code retiming

`rep_retime` holds the replica's 64 code bits (six fine bits and two band bits for each of the eight
elements) and passes the logic's new code to an element only while that element is idle. An element is
idle from the moment the rising edge has left it (its own tap k rises) until the falling edge enters it
(tap k-1 falls), about 3T/8 at lock, or 625 ps at 600 MHz. A code that moves inside that interval
changes no edge, so an update never cuts or narrows a replica pulse.

## How an element loads its code

Every element has one window circuit, clocked by its own tap k, and eight latches.

The window circuit carries `upd` into the tap's domain through a static master-slave flip-flop that
takes `upd` on the falling edge of tap k. Its output (`sync`) can therefore only move while tap k is
low, and it has half a period to settle before the tap rises again. The latch enable is tap k AND
`sync`, built as one AOI gate driven straight from the tap (`enb`) and an inverter (`en`). When `upd`
is high at a falling edge of tap k, the latches open at the next rising edge of tap k, and the code
moves one latch delay later. They close again when tap k falls.

Here is a cycle at 600 MHz and tt. Tap k rises at t = 0, and the latch moves q between 235 and 300 ps
later (a rising q is about 40 ps faster than a falling one). Tap k-1 falls at about 625 ps, so 325 ps
are left on that side. The latches are still open when tap k-1 falls, and they stay open until tap k
falls about 210 ps later. Nothing moves then, because the logic holds d for the whole time `upd` is
high and one logic cycle beyond. The same value is simply loaded again each cycle while `sync` is set.

The margin on the early side is the latch delay itself, and the margin on the late side is the window
less that delay. So the fast corner sets the first and the slow corner at 600 MHz the second. The latch
delay runs from 174 to 217 ps at ff_1v26_m40C and from 333 to 377 ps at ss_1v14_125C.

## Code bit

Each bit (`retime_bit`) is a clocked inverter into the latch node `x`, an inverter from `x` to q, and a
weak keeper from q back to `x`. q has the sense of d and a strong driver for the bank switch gate. The
code is static, so it is held for as long as the supply is up, with or without the reference.

| Device | Size (um) | Reason |
|---|---|---|
| xmp_in, xmp_en | 0.6 / 0.13 in series | pulls `x` up through the keeper, opened by `enb` |
| xmn_en, xmn_in | 0.4 / 0.13 in series | pulls `x` down through the keeper, opened by `en` |
| xmn_out, xmp_out | 0.6 and 1.2 / 0.13 | drives a switch gate of up to 2.8 um and its wire |
| xmn_keep, xmp_keep | 0.15 / 1 | weak, so the clocked inverter overrides it at every corner |

We use eight transistors a bit where six would be the usual latch. A six-transistor latch gives q
either inverted or only through its weak keeper. An off bank switch has its drain on a capacitor plate
that follows `mid` every half period, and that couples into its gate, so we want q driven hard.

## Reset

While `rst_n` is low, both halves of every flip-flop are cleared (`rst_n` into a NAND in the master,
`rstb` into a NOR in the slave), and `rstb` holds `enb` low, so all latches are open and q follows d. The logic holds code 0 band 0
during reset, so the replica leaves reset at that code. Reset is released asynchronously, but d and q
are equal by then, so closing the latches at any moment changes nothing.

## Loads and size

Every tap k sees the clock inverter and the AOI input of its element, about 4.3 fF at tt (the charge
drawn on a rising edge), on top of the converter's 13.1 fF. tap0 drives no element, so it carries a copy
of those inputs (`xmn_dummy1` to `xmp_dummy4`). The monitor compares tap8 with tap0, and both then see
the same load.

| Part | Transistors | Count | Total |
|---|---|---|---|
| code bit | 8 | 64 | 512 |
| window circuit (flip-flop 20, AOI 6, inverter 2) | 28 | 8 | 224 |
| `rstb` inverter | 2 | 1 | 2 |
| tap0 dummy load | 8 | 1 | 8 |
| rep_retime | | | 746 |

`logic_io` stands for the routed logic's output drivers, one kit buffer a net. The master code and band
(`cm`, `bm`) drive the same switch in all eight master elements, so they get sg13g2_buf_4. `upd` and
`rst_n` run to all eight window circuits and get sg13g2_buf_2. The 64 replica code nets each drive one
latch input and get sg13g2_buf_1. That makes 74 buffers and 296 transistors.

## Results

The retime bench (`benches/retime.py`) runs the replica dly_line with the converter's load on every
tap, rep_retime, and logic_io driven by ideal logic outputs with 10 ps edges. The reference comes
through 100 ohm and a kit buffer. The bench first finds the band and code where the line delay D is
closest to the period, using the line's own characterisation at the corner. It then runs the logic's
protocol (d at a clk_div8 edge, `upd` high for one logic cycle, next d a logic cycle after `upd` falls)
through four updates:

1. a warm start from the reset code to 8c (all elements at c),
2. 8c + 3 (elements 1, 5 and 3 step to c + 1),
3. back to 8c,
4. the neighbouring band at the code nearest the period.

Every later update must start with D within 8% of the period, or the bench fails. It prints:

| Figure | Meaning |
|---|---|
| retime_margin_before_ps | least time from tap k rising to a code change of element k |
| retime_margin_after_ps | least time from a code change of element k to the next tap k-1 falling |
| loaded_code_errors | elements whose q/qb differ from the d/bd that was set, summed over updates |
| early_loads | elements whose code moved before `upd` rose, summed over updates |
| code_changes | q/qb crossings counted after reset |
| line_offset_pct | largest distance of D from the period at the start of updates 2 to 4 |
| power_mw | rep_retime's supply power over the run (at the run's frequency) |
| line_band, line_code | the operating point |

A change outside its window gets a negative after margin. The bar for both margins is 100 ps.

Figures from the retime bench on the schematic (replica dly_line with dly_elem and tap_buf, rep_retime,
logic_io), at each corner's own supply and temperature:

| Corner | f (MHz) | Band, code | Line offset (%) | Before (ps) | After (ps) | Loaded-code errors | Early loads | Power (mW) |
|---|---|---|---|---|---|---|---|---|
| tt_1v20_27C | 600 | 0, 35 | 2.9 | 235 | 325 | 0 | 0 | 0.093 |
| ss_1v14_125C | 600 | 0, 7 | 2.4 | 333 | 258 | 0 | 0 | 0.082 |
| ff_1v26_m40C | 600 | 1, 39 | 2.4 | 174 | 408 | 0 | 0 | 0.110 |
| tt_1v20_27C | 500 | 0, 47 | 2.1 | 237 | 467 | 0 | 0 | 0.080 |
| tt_1v20_27C | 400 | 1, 31 | 0.8 | 238 | 651 | 0 | 0 | 0.066 |
| ss_1v14_125C | 400 | 0, 31 | 3.5 | 336 | 506 | 0 | 0 | 0.057 |
| ff_1v26_m40C | 400 | 3, 31 | 0.4 | 175 | 736 | 0 | 0 | 0.074 |

A scratch deck, not kept as a bench, loaded one element, stopped its tap high or low, flipped d, and
held for 2 ms at ss_1v14_125C and at the ff process at 125 C. Every code held, and a reset then loaded
code 0.

## What is not covered

- The phase of `upd` against each tap is set by the line, so it differs between elements, but it is
  not swept. The flip-flop has half a period to resolve, and no metastable start has been simulated.
- Which bits move depends on the operating point. At ss_1v14_125C and 600 MHz, the corner that sets the
  after margin, fine bits 4 and 5 and the upper band bit did not move. At ff_1v26_m40C the heaviest
  switches (fine bit 5, upper band bit) moved up to 15 ps later than bit 0, so we expect the slow corner
  to lose up to about 30 ps of its 258 ps there.
- No mismatch run and no extracted run.
- The ss and ff processes were run only at their own temperature in the bench. Scratch runs of one
  element with ideal taps at the crossings (ss at -40 C, ff at 125 C) kept more than 170 ps each side
  at 600 MHz.
