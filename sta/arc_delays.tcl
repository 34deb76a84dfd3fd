set library_path $env(SALIX_STA_LIBERTY)
set arcs $env(SALIX_STA_ARCS)
set slew $env(SALIX_STA_SLEW)
set load $env(SALIX_STA_LOAD)
if {[llength $arcs] == 0 || [llength $arcs] % 3 != 0} {
  puts "Error: SALIX_STA_ARCS needs cell, input and output triples"
  exit 1
}

read_liberty $library_path
puts "library [get_name [lindex [get_libs *] 0]]"
report_units

# one instance per arc, each pin on its own port
set ports {}
set instances {}
set index 0
foreach {cell from to} $arcs {
  incr index
  lappend ports "in$index" "out$index"
  lappend instances "  $cell u$index (.$from\(in$index\), .$to\(out$index\));"
}
set netlist [file tempfile netlist_path arcs.v]
puts $netlist "module arcs ([join $ports {, }]);"
for {set i 1} {$i <= $index} {incr i} {
  puts $netlist "  input in$i;"
  puts $netlist "  output out$i;"
}
puts $netlist [join $instances "\n"]
puts $netlist "endmodule"
close $netlist
read_verilog $netlist_path
file delete $netlist_path
link_design arcs

# slew and load come in seconds and farads and go in as the library's own units, so that every
# library is timed at the same point
set_input_transition [sta::time_sta_ui $slew] [all_inputs]
set_load [sta::capacitance_sta_ui $load] [all_outputs]

set index 0
foreach {cell from to} $arcs {
  incr index
  puts "arc $cell $from $to"
  report_dcalc -from u$index/$from -to u$index/$to -digits 12
}
puts "done"
