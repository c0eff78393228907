# timing of the routed sequencer at one corner, with only that corner's Liberty loaded

foreach name {FLOW_ODB FLOW_LIB FLOW_SDC FLOW_RULES FLOW_RC_SCALE FLOW_SPEF} {
  if {![info exists ::env($name)] || $::env($name) eq ""} {
    error "$name is not set"
  }
}

read_db $::env(FLOW_ODB)
read_liberty $::env(FLOW_LIB)
read_sdc $::env(FLOW_SDC)
set_propagated_clock [all_clocks]

# parasitics
define_process_corner -ext_model_index 0 X
extract_parasitics -ext_model_file $::env(FLOW_RULES)
set scale $::env(FLOW_RC_SCALE)
adjust_rc -res_factor $scale -cc_factor $scale -gndc_factor $scale
write_spef $::env(FLOW_SPEF)
read_spef $::env(FLOW_SPEF)

# constraints as read
if {![check_setup -verbose]} {
  error "the constraints leave ports or endpoints untimed"
}
report_check_types -max_slew -max_capacitance -max_fanout -violators

# paths
report_checks -path_delay max -group_path_count 3 -format full_clock_expanded -fields {slew cap fanout}
report_checks -path_delay min -group_path_count 3 -format full_clock_expanded -fields {slew cap fanout}
report_checks -unconstrained -path_delay max

# figures
report_worst_slack -max -digits 4
report_worst_slack -min -digits 4
