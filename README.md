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
```

Each delay element is a pair of inverters with a 6-bit binary bank of cap_cmim capacitors and a 2-bit
band bank on the node between them, switched by nMOS devices. Every detector is clocked by its own
line's tap0, which is a tap buffer on the line input, so the taps and the clock share one buffer delay.
The logic runs at the reference divided by eight. It sweeps the bands upward from the shortest delay,
tracks by one code per update, sets lock after HYST_LIMIT dither verifications (D1 == D3), then
searches the replica code with the monitor around the dither centre and holds it.

## Results

RESULTS_TABLE

## Blocks

| Block | File | What it is |
|---|---|---|
| dly_elem | circuits/dly_elem.spice | inverter pair, 6-bit fine bank and 2-bit band bank of cap_cmim |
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

Design notes and failures met on the way are in doc/notes/, and the review table is in
doc/design_review.rst.

## Using it

The project needs these tools on the PATH: `signoff` (the sign-off command), ngspice 45 with its Icarus
bridge (ivlng), Icarus Verilog, Yosys with read_slang, Verilator, and the IHP SG13G2 kit under
PDK_ROOT. Only a last line of `SIGNOFF PASS` from `signoff run` is signed off; `SIGNOFF OPEN` means that
every failure is on the open list in signoff/pending.

Two commands do all the set-up (Python packages from requirements.txt) on a fresh machine:

```
make loop     # the whole loop on transistors at the typical corner: figures and doc/img/lock_transient.png
make test     # logic checks, the project's own tests, the logic bench, and signoff run on signoff/dabtap.toml
```

`make loop CORNER=ss_1v14_125C` runs another corner. The benches are listed in signoff/dabtap.toml;
`signoff sim signoff/dabtap.toml BENCH --corner NAME` runs one of them at one corner.
