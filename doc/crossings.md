# Crossings

Sign-off runs the specification's corners with the passives following the transistors. Before the corners count as closed, each block's shortest bench also runs once at the crossings that the specification's ranges allow, outside CI. `make crossings` runs them from benches/crossings.toml, whose benches are exact copies of those in signoff/dabtap.toml, CROSSINGS_JOBS runs at a time (2 unless the make command sets it), and scripts/crossings.py writes this page from the runs.

| Crossing | Transistors, supply, temperature, passives |
|---|---|
| ss_1v14_m40C_wcs | ss, 1.14 V, -40 C, wcs passives |
| ff_1v14_125C_bcs | ff, 1.14 V, 125 C, bcs passives |
| ss_1v14_125C_bcs | ss, 1.14 V, 125 C, bcs passives |
| ff_1v26_m40C_wcs | ff, 1.26 V, -40 C, wcs passives |

Each figure is judged by the rows of signoff/dabtap.toml and the locked limits it includes, at the crossing's own temperature. A row that names fewer corners than sign-off runs is not judged here. CPU is the user and system time of the whole `signoff sim` call and its simulators. The other figures of each run are in its log beside the run folder. `python3 scripts/crossings.py --bench NAME` reruns one bench, and `--report-only` rewrites this page from the runs already made.

The runs were made on more than one tree: commit e7b95e9 with changes to Makefile, benches/crossings.toml, benches/oppoint.py, benches/pd.py, benches/retime.py, scripts/crossings.py, tests/test_crossings.py and tests/test_oppoint.py (16 runs); commit e7b95e9 with changes to Makefile, benches/crossings.toml, benches/oppoint.py, benches/pd.py, benches/retime.py, doc/crossings.md, doc/notes/crossings-pd-slow-cold-op.md, doc/notes/retime-operating-point.md, scripts/crossings.py, tests/test_crossings.py, tests/test_oppoint.py and tests/test_retime.py (8 runs). The last full run made 24 runs, 2 at a time, in 34 min of wall time and 67 CPU-minutes. The runs are independent, so more jobs shorten it down to the longest run, 6 min here.

## Misses and failures

- line_supply_sensitivity (line bench) at ss_1v14_125C_bcs: 1.418 against at most 1.2 %/%
- taps bench at ss_1v14_m40C_wcs: failed, the command of bench taps exited with 1: taps bench failed: only 5 edges passed the line in 17.5 ns of settling; see build/crossings/taps-ss_1v14_m40C_wcs/spec/taps/ss_1v14_m40C_wcs/command.log
- taps bench at ff_1v26_m40C_wcs: failed, the command of bench taps exited with 1: taps bench failed: only 5 edges passed the line in 17.5 ns of settling; see build/crossings/taps-ff_1v26_m40C_wcs/spec/taps/ff_1v26_m40C_wcs/command.log
- retime bench at ss_1v14_m40C_wcs: failed, the command of bench retime exited with 1: retime bench failed: the line lost a pulse: the rising edge that entered at 3.563e-08 s did not leave element 6 before the next one; see build/crossings/retime-ss_1v14_m40C_wcs/spec/retime/ss_1v14_m40C_wcs/command.log

## dly_elem, tap_buf, bias_gen (line bench)

| Crossing | line_supply_sensitivity: supply_sensitivity, at most 1.2 %/% | line_lsb: lsb_ps, at most 5 ps | line_min_delay: delay_min_ns, at most 1.67 ns | line_max_delay: delay_max_ns, at least 2.5 ns | band_overlap: band_overlap_min_pct, at least 10 % | Netlist | CPU (s) | Run folder |
|---|---|---|---|---|---|---|---|---|
| ss_1v14_m40C_wcs | 0.627 met | 4.104 met | 1.3256 met | 7.6695 met | 27.16 met | dly_elem extracted, others schematic | 145 | `build/crossings/line-ss_1v14_m40C_wcs` |
| ff_1v14_125C_bcs | 0.353 met | 1.87 met | 0.8327 met | 3.6444 met | 28.82 met | dly_elem extracted, others schematic | 120 | `build/crossings/line-ff_1v14_125C_bcs` |
| ss_1v14_125C_bcs | 1.418 missed | 1.938 met | 1.0475 met | 3.958 met | 28.22 met | dly_elem extracted, others schematic | 123 | `build/crossings/line-ss_1v14_125C_bcs` |
| ff_1v26_m40C_wcs | 0.009 met | 4.467 met | 1.2195 met | 8.2644 met | 27.19 met | dly_elem extracted, others schematic | 148 | `build/crossings/line-ff_1v26_m40C_wcs` |

Not judged here, because the row holds at fewer corners: line_lsb_typical (tt_1v20_27C), line_min_delay_drawn_room (ss_1v14_125C).

## bias_gen (bias bench)

| Crossing | bias_headroom: headroom_mv, at least 0 mV | bias_supply_sensitivity: supply_sens_n_pct, at most 0.3 %/% | bias_startup: startup_ns, at most 500 ns | Netlist | CPU (s) | Run folder |
|---|---|---|---|---|---|---|
| ss_1v14_m40C_wcs | 151.27 met | 0.13589 met | 169.25 met | dly_elem extracted, others schematic | 145 | `build/crossings/bias-ss_1v14_m40C_wcs` |
| ff_1v14_125C_bcs | 291.83 met | 0.12126 met | 201.75 met | dly_elem extracted, others schematic | 86 | `build/crossings/bias-ff_1v14_125C_bcs` |
| ss_1v14_125C_bcs | 41.031 met | 0.23782 met | 184.59 met | dly_elem extracted, others schematic | 96 | `build/crossings/bias-ss_1v14_125C_bcs` |
| ff_1v26_m40C_wcs | 477.56 met | 0.10032 met | 207.75 met | dly_elem extracted, others schematic | 94 | `build/crossings/bias-ff_1v26_m40C_wcs` |

## the replica line (taps bench)

| Crossing | tap_spacing: spacing_error_pct, at most 8 % (row over 30 samples, here one run without mismatch) | Netlist | CPU (s) | Run folder |
|---|---|---|---|---|
| ss_1v14_m40C_wcs | failed | dly_elem extracted, others schematic | 62 | `build/crossings/taps-ss_1v14_m40C_wcs` |
| ff_1v14_125C_bcs | 3.594 met | dly_elem extracted, others schematic | 103 | `build/crossings/taps-ff_1v14_125C_bcs` |
| ss_1v14_125C_bcs | 2.9346 met | dly_elem extracted, others schematic | 91 | `build/crossings/taps-ss_1v14_125C_bcs` |
| ff_1v26_m40C_wcs | failed | dly_elem extracted, others schematic | 44 | `build/crossings/taps-ff_1v26_m40C_wcs` |

## ref_buf, refloss_det (refloss bench)

| Crossing | refloss_detect: detect_ns, at most 20 ns | refloss_false: false_flags, at most 0 | Netlist | CPU (s) | Run folder |
|---|---|---|---|---|---|
| ss_1v14_m40C_wcs | 10.889 met | 0 met | dly_elem extracted, others schematic | 94 | `build/crossings/refloss-ss_1v14_m40C_wcs` |
| ff_1v14_125C_bcs | 4.0585 met | 0 met | dly_elem extracted, others schematic | 83 | `build/crossings/refloss-ff_1v14_125C_bcs` |
| ss_1v14_125C_bcs | 4.5491 met | 0 met | dly_elem extracted, others schematic | 85 | `build/crossings/refloss-ss_1v14_125C_bcs` |
| ff_1v26_m40C_wcs | 9.5898 met | 0 met | dly_elem extracted, others schematic | 92 | `build/crossings/refloss-ff_1v26_m40C_wcs` |

## pd_msff, tspc_div8 (pd bench)

| Crossing | pd_offset: offset_ps, -5 to 5 ps | pd_offset_pins: offset_pin_ps, -3 to 3 ps | pd_settle_margin: settle_margin_ps, at least 0 ps | Netlist | CPU (s) | Run folder |
|---|---|---|---|---|---|---|
| ss_1v14_m40C_wcs | -4.075 met | -1.837 met | 341.56 met | dly_elem extracted, others schematic | 339 | `build/crossings/pd-ss_1v14_m40C_wcs` |
| ff_1v14_125C_bcs | -3.806 met | -1.347 met | 635.8 met | dly_elem extracted, others schematic | 346 | `build/crossings/pd-ff_1v14_125C_bcs` |
| ss_1v14_125C_bcs | -4.72 met | -1.887 met | 425.25 met | dly_elem extracted, others schematic | 256 | `build/crossings/pd-ss_1v14_125C_bcs` |
| ff_1v26_m40C_wcs | -2.692 met | -1.114 met | 693.71 met | dly_elem extracted, others schematic | 280 | `build/crossings/pd-ff_1v26_m40C_wcs` |

## rep_retime, logic_io (retime bench)

| Crossing | retime_margin_before: retime_margin_before_ps, at least 100 ps | retime_margin_after: retime_margin_after_ps, at least 100 ps | retime_loaded_codes: loaded_code_errors, at most 0 | Netlist | CPU (s) | Run folder |
|---|---|---|---|---|---|---|
| ss_1v14_m40C_wcs | failed | failed | failed | dly_elem extracted, others schematic | 329 | `build/crossings/retime-ss_1v14_m40C_wcs` |
| ff_1v14_125C_bcs | 231.3 met | 201.3 met | 0 met | dly_elem extracted, others schematic | 257 | `build/crossings/retime-ff_1v14_125C_bcs` |
| ss_1v14_125C_bcs | 346.3 met | 228.2 met | 0 met | dly_elem extracted, others schematic | 227 | `build/crossings/retime-ss_1v14_125C_bcs` |
| ff_1v26_m40C_wcs | 180.8 met | 348.3 met | 0 met | dly_elem extracted, others schematic | 452 | `build/crossings/retime-ff_1v26_m40C_wcs` |
