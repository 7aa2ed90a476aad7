#==========================================================================
# slack.tcl   worst setup and hold slack at one corner
#==========================================================================
read_db      $::env(RESULTS)/6_final.odb
read_liberty $::env(CORNER_LIB)
read_sdc     $::env(RESULTS)/6_final.sdc
read_spef    $::env(RESULTS)/6_final.spef
set_propagated_clock [all_clocks]

puts "setup_ns [sta::format_time [sta::worst_slack_cmd max] 4]"
puts "hold_ns [sta::format_time [sta::worst_slack_cmd min] 4]"
report_checks -path_delay max -format end -group_path_count 3
report_checks -path_delay min -format end -group_path_count 3

# Enable of the macro clock gate
set gate [get_cells -filter "ref_name == sg13g2_lgcp_1" *]
report_checks -to [get_pins -of_objects $gate -filter "name == GATE"] -path_delay min_max
