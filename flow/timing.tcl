# DESIGN
set timing_corner $env(TIMING_CORNER) ;# slow or fast, read by the SDC
set build $env(FLOW_BUILD)

read_db $build/encoder_6_final.odb
read_liberty $env(TIMING_LIBERTY)
read_sdc flow/encoder.sdc
set_propagated_clock [get_clocks clk]
read_spef $build/encoder_6_final.spef

# WORST PATHS WITHOUT DERATE
set setup_end [get_full_name [[lindex [find_timing_paths -path_delay max -sort_by_slack] 0] pin]]
set hold_end [get_full_name [[lindex [find_timing_paths -path_delay min -sort_by_slack] 0] pin]]
puts "== plain setup $setup_end"
report_checks -path_delay max -to $setup_end -digits 9
puts "== plain hold $hold_end"
report_checks -path_delay min -to $hold_end -digits 9

# DERATED
source flow/derate.tcl
puts "== derated setup $setup_end"
report_checks -path_delay max -to $setup_end -digits 9
puts "== derated hold $hold_end"
report_checks -path_delay min -to $hold_end -digits 9

puts "== setup"
report_worst_slack -max -digits 9
report_checks -path_delay max -digits 9
puts "== hold"
report_worst_slack -min -digits 9
report_checks -path_delay min -digits 9

# OUTPUTS
# The worst output path, then the latest and earliest arrival of each output after clk at the
# encoder's port. A path found here is freed by the next search, so each figure is read at once.
puts "== outputs"
set outputs [get_ports {main[*] mask mode_q}]
report_checks -path_delay max -to $outputs -digits 9
foreach port $outputs {
  set late [[lindex [find_timing_paths -to $port -path_delay max] 0] data_arrival_time]
  set early [[lindex [find_timing_paths -to $port -path_delay min] 0] data_arrival_time]
  puts [format "arrival %s %.9f %.9f" [get_full_name $port] [sta::time_sta_ui $late] [sta::time_sta_ui $early]]
}

# CONSTRAINTS AND DESIGN
puts "== clocks"
report_clock_properties
puts "== check_setup"
check_setup -verbose
puts "== check_types"
report_check_types -max_slew -max_capacitance -max_fanout -violators
puts "== cells"
report_cell_usage
puts "== area"
report_design_area
puts "== end"
