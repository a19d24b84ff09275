# one corner of the routed logic with its extracted parasitics
read_liberty $::env(LOGIC_LIBERTY)
read_db $::env(LOGIC_ODB)
set ::clock_tree_built 1
read_sdc $::env(LOGIC_SDC_FILE)
read_spef $::env(LOGIC_SPEF)

check_setup -verbose
report_checks -path_delay max -fields {slew cap input_pins} -digits 3
report_checks -path_delay min -fields {slew cap input_pins} -digits 3
puts "setup slack = [sta::format_time [sta::worst_slack_cmd max] 4]"
puts "hold slack = [sta::format_time [sta::worst_slack_cmd min] 4]"
