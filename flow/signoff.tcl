# Timing at one Liberty corner, or power at the typical one, on the routed database
set out $::env(DABTAP_OUT)
set results $::env(DABTAP_RESULTS)

read_liberty $::env(DABTAP_LIBERTY)
read_db $results/6_final.odb
set ::clock_tree_built 1
read_sdc $::env(DABTAP_SDC)
read_spef $results/6_final.spef

if {$::env(DABTAP_STEP) eq "timing"} {
  report_worst_slack -max -digits 4
  report_worst_slack -min -digits 4
  report_checks -path_delay max -group_path_count 10 -digits 4 -fields {fanout cap slew} > $out/setup.rpt
  report_checks -path_delay min -group_path_count 10 -digits 4 -fields {fanout cap slew} > $out/hold.rpt
  report_check_types -max_slew -max_capacitance -max_fanout -violators > $out/design_rules.rpt
  write_sdc $out/readback.sdc
  check_antennas -report_file $out/antennas.rpt
} elseif {$::env(DABTAP_STEP) eq "power"} {
  read_vcd -scope dabtap_ctrl $::env(DABTAP_VCD)
  report_activity_annotation > $out/annotation.rpt
  report_power -digits 6 > $out/power.rpt
} else {
  error "unknown step $::env(DABTAP_STEP)"
}
