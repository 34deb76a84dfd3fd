proc stop {message} {
  puts "Error: $message"
  exit 1
}

foreach name {SALIX_STA_SESSION SALIX_STA_LIBERTY SALIX_STA_SDF} {
  if {![info exists env($name)] || $env($name) eq ""} {
    stop "$name is not set"
  }
}
set session $env(SALIX_STA_SESSION)
if {[lsearch -exact {write read} $session] < 0} {
  stop "session $session is neither write nor read"
}

# design
set here [file dirname [file normalize [info script]]]
read_liberty $env(SALIX_STA_LIBERTY)
set libraries [get_libs *]
if {[llength $libraries] != 1} {
  stop "[llength $libraries] libraries after reading one file"
}
puts "library [get_name [lindex $libraries 0]]"
read_verilog [file join $here sdf_findings.v]
link_design sdf_findings
read_sdc [file join $here sdf_findings.sdc]
if {$session eq "read"} {
  read_sdf $env(SALIX_STA_SDF)
}
sta::find_delays

# every timing arc of every instance, with its delay and whether SDF annotated it
set scene [sta::cmd_scene]
set count 0
foreach instance [get_cells *] {
  foreach pin [get_pins -of_objects $instance -filter "direction == input"] {
    set edges [[lindex [$pin vertices] 0] out_edge_iterator]
    while {[$edges has_next]} {
      set edge [$edges next]
      foreach arc [$edge timing_arcs] {
        puts [format "arc %s %s %s %s %s %s %.17g %d" [get_full_name $pin] [get_full_name [$edge to_pin]] \
                  [string map {" " _} [$edge role]] [$edge sense] [$arc from_edge_name] [$arc to_edge_name] \
                  [$edge arc_delay $arc $scene max] [$edge delay_annotated $arc $scene max]]
        incr count
      }
    }
    $edges finish
  }
}
if {$count == 0} {
  stop "no timing arc in the design"
}

if {$session eq "write"} {
  write_sdf -digits 6 -no_timestamp $env(SALIX_STA_SDF)
  puts "wrote sdf"
}
puts "done"
