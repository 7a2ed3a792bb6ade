# LIBRARY, LAYOUT AND CONSTRAINTS
read_liberty $::env(FLOW_LIBERTY)
read_db $::env(FLOW_ODB)
read_sdc $::env(FLOW_SDC)
set_propagated_clock [all_clocks]

# The SDC sets these too. They are set again so that a changed SDC can't lift them from the figures.
set_timing_derate -early 0.95
set_timing_derate -late 1.05

# PARASITICS
define_process_corner -ext_model_index 0 X
extract_parasitics -ext_model_file $::env(FLOW_RCX_RULES)
write_spef $::env(FLOW_SPEF)
read_spef $::env(FLOW_SPEF)

# REPORTS
report_checks -path_delay max -group_path_count 5 -digits 4 > $::env(FLOW_REPORT).setup.rpt
report_checks -path_delay min -group_path_count 5 -digits 4 > $::env(FLOW_REPORT).hold.rpt

# FIGURES
puts "time unit in ns: [expr {1e-9 / [sta::time_ui_sta 1.0]}]"
puts "routed: [design_is_routed]"
puts "antenna nets: [check_antennas]"
report_worst_slack -max -digits 4
report_worst_slack -min -digits 4
