# Crossings

Sign-off runs the specification's corners with the passives following the transistors. Before the corners count as closed, each block's shortest bench also runs once at the crossings that the specification's ranges allow, outside CI. `make crossings` runs them from benches/crossings.toml, whose benches are exact copies of those in signoff/dabtap.toml, two runs at a time, and scripts/crossings.py writes this page from the runs.

| Crossing | Transistors, supply, temperature, passives |
|---|---|
| ss_1v14_m40C_wcs | ss, 1.14 V, -40 C, wcs passives |
| ff_1v14_125C_bcs | ff, 1.14 V, 125 C, bcs passives |
| ss_1v14_125C_bcs | ss, 1.14 V, 125 C, bcs passives |
| ff_1v26_m40C_wcs | ff, 1.26 V, -40 C, wcs passives |

Each figure is judged by the rows of signoff/dabtap.toml and the locked limits it includes, at the crossing's own temperature. A row that names fewer corners than sign-off runs is not judged here. CPU is the user and system time of the whole `signoff sim` call and its simulators. The other figures of each run are in its log beside the run folder. `python3 scripts/crossings.py --bench NAME` reruns one bench, and `--report-only` rewrites this page from the runs already made.

## Misses and failures

- line_supply_sensitivity (line bench) at ss_1v14_125C_bcs: 1.421 against at most 1.2 %/%
- pd bench at ss_1v14_m40C_wcs: failed, the command of bench pd exited with 1: pd bench failed: expected 5 values in '@try pd 0 0 -1E-10 0 0'; ngspice reported 'meas tran q_pd_0 find v(q_pd) at=4.166667e-09 failed!' (log build/crossings/pd-ss_1v14_m40C_wcs/spec/pd/ss_1v14_m40C_wcs/settle/settle.log); see build/crossings/pd-ss_1v14_m40C_wcs/spec/pd/ss_1v14_m40C_wcs/command.log
- retime bench at ss_1v14_m40C_wcs: failed, the command of bench retime exited with 1: retime bench failed: ngspice reported 'Error: Transient op failed, timestep too small' (log build/crossings/retime-ss_1v14_m40C_wcs/spec/retime/ss_1v14_m40C_wcs/retime.log); see build/crossings/retime-ss_1v14_m40C_wcs/spec/retime/ss_1v14_m40C_wcs/command.log

## dly_elem, tap_buf, bias_gen (line bench)

| Crossing | line_supply_sensitivity: supply_sensitivity, at most 1.2 %/% | line_lsb: lsb_ps, at most 5 ps | line_min_delay: delay_min_ns, at most 1.67 ns | line_max_delay: delay_max_ns, at least 2.5 ns | band_overlap: band_overlap_min_pct, at least 10 % | Netlist | CPU (s) | Run folder |
|---|---|---|---|---|---|---|---|---|
| ss_1v14_m40C_wcs | 0.634 met | 4.098 met | 1.3583 met | 7.7838 met | 25.16 met | schematic | 96 | `build/crossings/line-ss_1v14_m40C_wcs` |
| ff_1v14_125C_bcs | 0.399 met | 1.868 met | 0.884 met | 3.7352 met | 27.08 met | schematic | 98 | `build/crossings/line-ff_1v14_125C_bcs` |
| ss_1v14_125C_bcs | 1.421 missed | 1.947 met | 1.0941 met | 4.0624 met | 26.53 met | schematic | 107 | `build/crossings/line-ss_1v14_125C_bcs` |
| ff_1v26_m40C_wcs | 0.026 met | 4.427 met | 1.2752 met | 8.3687 met | 25.03 met | schematic | 138 | `build/crossings/line-ff_1v26_m40C_wcs` |

Not judged here, because the row holds at fewer corners: line_lsb_typical (tt_1v20_27C), line_min_delay_drawn_room (ss_1v14_125C).

## bias_gen (bias bench)

| Crossing | bias_headroom: headroom_mv, at least 0 mV | bias_supply_sensitivity: supply_sens_n_pct, at most 0.3 %/% | bias_startup: startup_ns, at most 500 ns | Netlist | CPU (s) | Run folder |
|---|---|---|---|---|---|---|
| ss_1v14_m40C_wcs | 151.27 met | 0.13589 met | 145.85 met | schematic | 77 | `build/crossings/bias-ss_1v14_m40C_wcs` |
| ff_1v14_125C_bcs | 291.86 met | 0.1212 met | 124.75 met | schematic | 69 | `build/crossings/bias-ff_1v14_125C_bcs` |
| ss_1v14_125C_bcs | 41.029 met | 0.23783 met | 125.83 met | schematic | 58 | `build/crossings/bias-ss_1v14_125C_bcs` |
| ff_1v26_m40C_wcs | 477.56 met | 0.10027 met | 140.25 met | schematic | 38 | `build/crossings/bias-ff_1v26_m40C_wcs` |

## ref_buf, refloss_det (refloss bench)

| Crossing | refloss_detect: detect_ns, at most 20 ns | refloss_false: false_flags, at most 0 | Netlist | CPU (s) | Run folder |
|---|---|---|---|---|---|
| ss_1v14_m40C_wcs | 10.889 met | 0 met | schematic | 44 | `build/crossings/refloss-ss_1v14_m40C_wcs` |
| ff_1v14_125C_bcs | 4.0582 met | 0 met | schematic | 71 | `build/crossings/refloss-ff_1v14_125C_bcs` |
| ss_1v14_125C_bcs | 4.549 met | 0 met | schematic | 71 | `build/crossings/refloss-ss_1v14_125C_bcs` |
| ff_1v26_m40C_wcs | 9.5889 met | 0 met | schematic | 61 | `build/crossings/refloss-ff_1v26_m40C_wcs` |

## pd_msff, tspc_div8 (pd bench)

| Crossing | pd_offset: offset_ps, -5 to 5 ps | pd_offset_pins: offset_pin_ps, -3 to 3 ps | pd_settle_margin: settle_margin_ps, at least 0 ps | Netlist | CPU (s) | Run folder |
|---|---|---|---|---|---|---|
| ss_1v14_m40C_wcs | failed | failed | failed | schematic | 181 | `build/crossings/pd-ss_1v14_m40C_wcs` |
| ff_1v14_125C_bcs | -3.808 met | -1.346 met | 569.66 met | schematic | 227 | `build/crossings/pd-ff_1v14_125C_bcs` |
| ss_1v14_125C_bcs | -4.751 met | -1.912 met | 316.52 met | schematic | 204 | `build/crossings/pd-ss_1v14_125C_bcs` |
| ff_1v26_m40C_wcs | -2.695 met | -1.116 met | 640.19 met | schematic | 229 | `build/crossings/pd-ff_1v26_m40C_wcs` |

## rep_retime, logic_io (retime bench)

| Crossing | retime_margin_before: retime_margin_before_ps, at least 100 ps | retime_margin_after: retime_margin_after_ps, at least 100 ps | retime_loaded_codes: loaded_code_errors, at most 0 | Netlist | CPU (s) | Run folder |
|---|---|---|---|---|---|---|
| ss_1v14_m40C_wcs | failed | failed | failed | schematic | 138 | `build/crossings/retime-ss_1v14_m40C_wcs` |
| ff_1v14_125C_bcs | 228.9 met | 200.1 met | 0 met | schematic | 227 | `build/crossings/retime-ff_1v14_125C_bcs` |
| ss_1v14_125C_bcs | 341.4 met | 222.5 met | 0 met | schematic | 266 | `build/crossings/retime-ss_1v14_125C_bcs` |
| ff_1v26_m40C_wcs | 178.3 met | 353.1 met | 0 met | schematic | 241 | `build/crossings/retime-ff_1v26_m40C_wcs` |

## Not run yet

- the replica line (taps bench): the bench is not in signoff/dabtap.toml yet.
