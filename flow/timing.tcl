# one corner per session, so that no other corner enters its clock latencies
set corner $::env(FLOW_CORNER)
set reports $::env(FLOW_REPORTS)
file mkdir $reports

foreach liberty $::env(FLOW_LIBERTY) {
  read_liberty $liberty
}
read_db $::env(FLOW_ODB)
read_sdc $::env(FLOW_SDC)

# parasitics by the flow's own rules, moved 11 % towards the corner
# The rules hold one nominal corner. Sign-off timing puts its minimum and maximum
# parasitics of this kit about 11 % from nominal, so the extraction is scaled by as much.
define_process_corner -ext_model_index 0 X
extract_parasitics -ext_model_file $::env(FLOW_RCX_RULES)
if { $corner == "slow" } {
  adjust_rc -res_factor 1.11 -cc_factor 1.11 -gndc_factor 1.11
} else {
  adjust_rc -res_factor 0.89 -cc_factor 0.89 -gndc_factor 0.89
}
write_spef $reports/test_sar.spef
read_spef $reports/test_sar.spef

set_propagated_clock [all_clocks]
set_timing_derate -early 0.95
set_timing_derate -late 1.05
set sta_recovery_removal_checks_enabled 1

# paths for the record
set fields {slew cap input_pins}
report_checks -path_delay max -group_path_count 5 -fields $fields -digits 4 > $reports/setup.rpt
report_checks -path_delay min -group_path_count 5 -fields $fields -digits 4 > $reports/hold.rpt
set retimer [get_ports {trial[*] convert}]
report_checks -path_delay min -to $retimer -group_path_count 9 -endpoint_path_count 1 -fields $fields -digits 4 \
  > $reports/retimer_hold.rpt
report_checks -path_delay max -to $retimer -group_path_count 9 -endpoint_path_count 1 -fields $fields -digits 4 \
  > $reports/retimer_setup.rpt
report_check_types -max_slew -max_capacitance -max_fanout -violators > $reports/electrical.rpt

# figures
check_setup -verbose > $reports/check_setup.rpt
report_worst_slack -max -digits 4 > $reports/setup_slack.rpt
report_worst_slack -min -digits 4 > $reports/hold_slack.rpt
