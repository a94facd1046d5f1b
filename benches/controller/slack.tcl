# Worst setup and hold slack of the routed controller at one library corner

read_db $::env(CONTROLLER_ODB)
read_liberty $::env(CONTROLLER_LIB)
read_sdc $::env(CONTROLLER_SDC)
read_spef $::env(CONTROLLER_SPEF)
set_propagated_clock [all_clocks]

puts "setup_slack_ns [sta::time_sta_ui [sta::worst_slack_cmd max]]"
puts "hold_slack_ns [sta::time_sta_ui [sta::worst_slack_cmd min]]"
