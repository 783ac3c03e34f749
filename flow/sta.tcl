# one corner alone: its Liberty, the routed netlist and its extracted parasitics
read_liberty $::env(RAISE_LIBERTY)
read_verilog $::env(RAISE_NETLIST)
link_design raise_ctrl
read_sdc $::env(RAISE_SDC)
read_spef $::env(RAISE_SPEF)
set_propagated_clock [all_clocks]

report_checks -path_delay min_max -group_path_count 2 -format full_clock_expanded
puts "setup_slack [sta::format_time [sta::worst_slack_cmd max] 4]"
puts "hold_slack [sta::format_time [sta::worst_slack_cmd min] 4]"
