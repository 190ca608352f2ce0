# Worst slacks of the routed controller at one Liberty corner
read_db $::env(FINAL_ODB)
read_liberty $::env(CORNER_LIB)
read_spef $::env(FINAL_SPEF)

set ::clock_tree_built 1
source $::env(CONTROLLER_SDC)

report_checks -path_delay max -format full_clock_expanded -fields {slew cap}
report_checks -path_delay min -format full_clock_expanded -fields {slew cap}
report_check_types -max_slew -max_capacitance -max_fanout -violators

puts "corner_setup_slack_ns = [sta::format_time [sta::worst_slack_cmd max] 4]"
puts "corner_hold_slack_ns = [sta::format_time [sta::worst_slack_cmd min] 4]"
check_setup -verbose
exit
