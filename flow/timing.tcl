read_liberty $::env(TIMING_LIBERTY)
read_verilog $::env(TIMING_RESULTS)/6_final.v
link_design flotac_cal
read_spef $::env(TIMING_RESULTS)/6_final.spef
read_sdc $::env(TIMING_SDC)
set_propagated_clock [all_clocks]

# one command each, as the combined form is refused
set_timing_derate -early 0.95
set_timing_derate -late 1.05

check_setup -verbose
report_checks -path_delay max -group_path_count 3 -format full_clock_expanded -digits 3
report_checks -path_delay min -group_path_count 3 -format full_clock_expanded -digits 3

# worst over every path group, the reset's recovery and removal checks included
puts "setup_slack_ns = [format %.4f [expr {[sta::worst_slack_cmd max] * 1e9}]]"
puts "hold_slack_ns = [format %.4f [expr {[sta::worst_slack_cmd min] * 1e9}]]"
