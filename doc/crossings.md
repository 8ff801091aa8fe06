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

- line bench at ss_1v14_125C_bcs: failed, the command of bench line exited with 1: line bench failed: point 0: expected 5 values, got '7.65969E-10 1.76295E-09 -0.00118853' (build/crossings/line-ss_1v14_125C_bcs/spec/line/ss_1v14_125C_bcs/line/line_power.log); see build/crossings/line-ss_1v14_125C_bcs/spec/line/ss_1v14_125C_bcs/command.log
- bias_headroom (bias bench) at ss_1v14_125C_bcs: -65.261 against at least 0 mV
- bias_supply_sensitivity (bias bench) at ss_1v14_125C_bcs: 0.3738 against at most 0.3 %/%
- pd bench at ss_1v14_m40C_wcs: failed, the command of bench pd exited with 1: pd bench failed: the netlist lacks the cells dly_elem, bias_gen; see build/crossings/pd-ss_1v14_m40C_wcs/spec/pd/ss_1v14_m40C_wcs/command.log
- pd bench at ff_1v14_125C_bcs: failed, the command of bench pd exited with 1: pd bench failed: the netlist lacks the cells dly_elem, bias_gen; see build/crossings/pd-ff_1v14_125C_bcs/spec/pd/ff_1v14_125C_bcs/command.log
- pd bench at ss_1v14_125C_bcs: failed, the command of bench pd exited with 1: pd bench failed: the netlist lacks the cells dly_elem, bias_gen; see build/crossings/pd-ss_1v14_125C_bcs/spec/pd/ss_1v14_125C_bcs/command.log
- pd bench at ff_1v26_m40C_wcs: failed, the command of bench pd exited with 1: pd bench failed: the netlist lacks the cells dly_elem, bias_gen; see build/crossings/pd-ff_1v26_m40C_wcs/spec/pd/ff_1v26_m40C_wcs/command.log
- retime bench at ss_1v14_m40C_wcs: failed, the command of bench retime exited with 1: retime bench failed: the netlist lacks the cells ref_buf, pd_msff, tspc_div8, refloss_det; see build/crossings/retime-ss_1v14_m40C_wcs/spec/retime/ss_1v14_m40C_wcs/command.log
- retime bench at ff_1v14_125C_bcs: failed, the command of bench retime exited with 1: retime bench failed: the netlist lacks the cells ref_buf, pd_msff, tspc_div8, refloss_det; see build/crossings/retime-ff_1v14_125C_bcs/spec/retime/ff_1v14_125C_bcs/command.log
- retime bench at ss_1v14_125C_bcs: failed, the command of bench retime exited with 1: retime bench failed: the netlist lacks the cells ref_buf, pd_msff, tspc_div8, refloss_det; see build/crossings/retime-ss_1v14_125C_bcs/spec/retime/ss_1v14_125C_bcs/command.log
- retime bench at ff_1v26_m40C_wcs: failed, the command of bench retime exited with 1: retime bench failed: the netlist lacks the cells ref_buf, pd_msff, tspc_div8, refloss_det; see build/crossings/retime-ff_1v26_m40C_wcs/spec/retime/ff_1v26_m40C_wcs/command.log

## dly_elem, tap_buf, bias_gen (line bench)

| Crossing | line_supply_sensitivity: supply_sensitivity, at most 1.2 %/% | line_lsb: lsb_ps, at most 5 ps | line_min_delay: delay_min_ns, at most 1.67 ns | line_max_delay: delay_max_ns, at least 2.5 ns | band_overlap: band_overlap_min_pct, at least 10 % | Netlist | CPU (s) | Run folder |
|---|---|---|---|---|---|---|---|---|
| ss_1v14_m40C_wcs | 0.64 met | 4.097 met | 1.3631 met | 7.7887 met | 25.19 met | schematic | 112 | `build/crossings/line-ss_1v14_m40C_wcs` |
| ff_1v14_125C_bcs | 0.4 met | 1.883 met | 0.8932 met | 3.7666 met | 27.09 met | schematic | 86 | `build/crossings/line-ff_1v14_125C_bcs` |
| ss_1v14_125C_bcs | failed | failed | failed | failed | failed | schematic | 94 | `build/crossings/line-ss_1v14_125C_bcs` |
| ff_1v26_m40C_wcs | 0.035 met | 4.416 met | 1.2813 met | 8.362 met | 25.07 met | schematic | 110 | `build/crossings/line-ff_1v26_m40C_wcs` |

Not judged here, because the row holds at fewer corners: line_lsb_typical (tt_1v20_27C), line_min_delay_drawn_room (ss_1v14_125C).

## bias_gen (bias bench)

| Crossing | bias_headroom: headroom_mv, at least 0 mV | bias_supply_sensitivity: supply_sens_n_pct, at most 0.3 %/% | bias_startup: startup_ns, at most 500 ns | Netlist | CPU (s) | Run folder |
|---|---|---|---|---|---|---|
| ss_1v14_m40C_wcs | 103.88 met | 0.13444 met | 134.25 met | schematic | 67 | `build/crossings/bias-ss_1v14_m40C_wcs` |
| ff_1v14_125C_bcs | 118.95 met | 0.12683 met | 111.75 met | schematic | 40 | `build/crossings/bias-ff_1v14_125C_bcs` |
| ss_1v14_125C_bcs | -65.261 missed | 0.3738 missed | 111.99 met | schematic | 43 | `build/crossings/bias-ss_1v14_125C_bcs` |
| ff_1v26_m40C_wcs | 437.92 met | 0.099529 met | 125.25 met | schematic | 43 | `build/crossings/bias-ff_1v26_m40C_wcs` |

## ref_buf, refloss_det (refloss bench)

| Crossing | refloss_detect: detect_ns, at most 20 ns | refloss_false: false_flags, at most 0 | Netlist | CPU (s) | Run folder |
|---|---|---|---|---|---|
| ss_1v14_m40C_wcs | 10.889 met | 0 met | schematic | 44 | `build/crossings/refloss-ss_1v14_m40C_wcs` |
| ff_1v14_125C_bcs | 4.0583 met | 0 met | schematic | 44 | `build/crossings/refloss-ff_1v14_125C_bcs` |
| ss_1v14_125C_bcs | 4.549 met | 0 met | schematic | 39 | `build/crossings/refloss-ss_1v14_125C_bcs` |
| ff_1v26_m40C_wcs | 9.5892 met | 0 met | schematic | 39 | `build/crossings/refloss-ff_1v26_m40C_wcs` |

## pd_msff, tspc_div8 (pd bench)

| Crossing | pd_offset: offset_ps, -5 to 5 ps | pd_offset_pins: offset_pin_ps, -3 to 3 ps | pd_settle_margin: settle_margin_ps, at least 0 ps | Netlist | CPU (s) | Run folder |
|---|---|---|---|---|---|---|
| ss_1v14_m40C_wcs | failed | failed | failed | schematic | 1 | `build/crossings/pd-ss_1v14_m40C_wcs` |
| ff_1v14_125C_bcs | failed | failed | failed | schematic | 1 | `build/crossings/pd-ff_1v14_125C_bcs` |
| ss_1v14_125C_bcs | failed | failed | failed | schematic | 1 | `build/crossings/pd-ss_1v14_125C_bcs` |
| ff_1v26_m40C_wcs | failed | failed | failed | schematic | 1 | `build/crossings/pd-ff_1v26_m40C_wcs` |

## rep_retime, logic_io (retime bench)

| Crossing | retime_margin_before: retime_margin_before_ps, at least 100 ps | retime_margin_after: retime_margin_after_ps, at least 100 ps | retime_loaded_codes: loaded_code_errors, at most 0 | Netlist | CPU (s) | Run folder |
|---|---|---|---|---|---|---|
| ss_1v14_m40C_wcs | failed | failed | failed | schematic | 1 | `build/crossings/retime-ss_1v14_m40C_wcs` |
| ff_1v14_125C_bcs | failed | failed | failed | schematic | 1 | `build/crossings/retime-ff_1v14_125C_bcs` |
| ss_1v14_125C_bcs | failed | failed | failed | schematic | 1 | `build/crossings/retime-ss_1v14_125C_bcs` |
| ff_1v26_m40C_wcs | failed | failed | failed | schematic | 1 | `build/crossings/retime-ff_1v26_m40C_wcs` |

## Not run yet

- the replica line (taps bench): the bench is not in signoff/dabtap.toml yet.
