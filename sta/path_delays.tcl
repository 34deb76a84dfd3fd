set here [file dirname [info script]]

read_liberty $env(SALIX_STA_LIBERTY)
puts "library [get_name [lindex [get_libs *] 0]]"
read_verilog [file join $here designs chain.v]
link_design chain

# a virtual clock, so that every input to output path is timed
create_clock -name virtual -period [sta::time_sta_ui 10e-9]
set_input_delay 0 -clock virtual [all_inputs]
set_output_delay 0 -clock virtual [all_outputs]
set_input_transition [sta::time_sta_ui 80e-12] [all_inputs]
set_load [sta::capacitance_sta_ui 12e-15] [all_outputs]

# arrivals in seconds with 17 digits, enough to print exactly the value that OpenSTA holds
foreach path_end [find_timing_paths -path_delay min_max -group_path_count 1000 -endpoint_path_count 1000 \
                      -unique_paths_to_endpoint] {
  set points {}
  foreach point [get_property $path_end points] {
    lappend points "[get_full_name [$point pin]][$point edge]"
  }
  puts "path [$path_end min_max] [format %.17g [$path_end data_arrival_time]] [join $points { }]"
}
puts "done"
