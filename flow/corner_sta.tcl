# SHRAM controller: timing of the routed layout at one Liberty corner (run by flow/ctrl_flow.sh).
# Loads the flow's final database and its extracted parasitics with one library only, reads the SDC
# with the tree built (port budgets from the registers' mean clock arrival), sets the 5 % derate and
# prints the worst setup and hold slack in ns as "slack setup|hold VALUE".  Paths: CTRL_ODB,
# CTRL_SPEF, CTRL_LIB, CTRL_SDC; full reports go to CTRL_REPORT.*.
read_db      $::env(CTRL_ODB)
read_liberty $::env(CTRL_LIB)
read_spef    $::env(CTRL_SPEF)
set ::clock_tree_built 1
read_sdc     $::env(CTRL_SDC)
# the SDC's set_load comes after the first annotation: read the parasitics again
read_spef    $::env(CTRL_SPEF)
set_propagated_clock [all_clocks]
set_timing_derate -early 0.95
set_timing_derate -late 1.05

report_clock_properties > $::env(CTRL_REPORT).clocks
report_checks -path_delay max -group_path_count 5 -format full_clock_expanded -fields {slew cap} > $::env(CTRL_REPORT).setup
report_checks -path_delay min -group_path_count 5 -format full_clock_expanded -fields {slew cap} > $::env(CTRL_REPORT).hold
check_setup -verbose > $::env(CTRL_REPORT).check
puts "slack setup [format %.4f [worst_slack -max]]"
puts "slack hold [format %.4f [worst_slack -min]]"
