# The SDF is read back in a sta process of its own, so that no delay of the session that wrote it is left in
# place and each session's warnings are counted apart. The driver at the end starts both sessions.

set script [file normalize [info script]]

proc edge_name {edge} {
  return [expr {$edge eq "^" ? "rise" : "fall"}]
}

proc arrow {edge} {
  return [expr {$edge eq "rise" ? "^" : "v"}]
}

proc stop {message} {
  puts "Error: $message"
  exit 1
}

# the load of one arc, as report_dcalc shows it to the table lookup
proc arc_load {from_pin from_edge to_pin to_edge} {
  sta::redirect_string_begin
  report_dcalc -from $from_pin -to $to_pin -max -digits 12
  set text [sta::redirect_string_end]
  # an enable arc shows its output edge as Z1 or Z0
  set heading "[get_name [$from_pin port]] [arrow $from_edge] -> [get_name [$to_pin port]]"
  set ends [expr {$to_edge eq "rise" ? {^ Z1} : {v Z0}}]
  set loads {}
  set inside 0
  foreach line [split $text "\n"] {
    if {[regexp {^(\S+ [\^v] -> \S+) (\S+)$} $line -> arc end]} {
      set inside [expr {$arc eq $heading && [lsearch -exact $ends $end] >= 0}]
    } elseif {$inside && [regexp {total_output_net_capacitance = (\S+)} $line -> value]} {
      lappend loads $value
      set inside 0
    }
  }
  if {[llength $loads] == 0} {
    stop "report_dcalc shows no arc $heading [arrow $to_edge] of [get_full_name [$to_pin instance]]"
  }
  if {[llength [lsort -unique -real $loads]] != 1} {
    stop "report_dcalc shows loads $loads for $heading [arrow $to_edge] of [get_full_name [$to_pin instance]]"
  }
  return [sta::capacitance_ui_sta [lindex $loads 0]]
}

# the timing arc of one stage and whether SDF annotated its delay
proc arc_annotated {from_pin from_edge to_pin to_edge} {
  set vertex [lindex [$from_pin vertices] 0]
  set edges [$vertex out_edge_iterator]
  set found {}
  while {[$edges has_next]} {
    set edge [$edges next]
    if {[$edge to_pin] ne $to_pin} {
      continue
    }
    foreach arc [$edge timing_arcs] {
      if {[$arc from_edge_name] eq $from_edge && [$arc to_edge_name] eq $to_edge} {
        lappend found [$edge delay_annotated $arc [sta::cmd_scene] max]
      }
    }
  }
  $edges finish
  if {[llength $found] == 0} {
    stop "no timing arc [get_full_name $from_pin] $from_edge to [get_full_name $to_pin] $to_edge"
  }
  return [expr {[lsearch -exact $found 0] < 0}]
}

proc slew_at {pin edge} {
  return [[lindex [$pin vertices] 0] slew $edge max]
}

if {[info exists env(SALIX_STA_SESSION)]} {
  set session $env(SALIX_STA_SESSION)
  read_liberty $env(SALIX_STA_LIBERTY)
  set libraries [get_libs *]
  if {[llength $libraries] != 1} {
    stop "[llength $libraries] libraries after reading one file"
  }
  puts "library [get_name [lindex $libraries 0]]"
  read_verilog $env(SALIX_STA_NETLIST)
  link_design $env(SALIX_STA_TOP)
  read_sdc $env(SALIX_STA_SDC)
  if {$session eq "readback"} {
    read_sdf $env(SALIX_STA_SDF)
  }

  # ngspice sees no wiring, so neither may OpenSTA, from a wire load model or otherwise
  set wire 0.0
  foreach net [get_nets *] {
    set wire [expr {$wire + [$net wire_capacitance [sta::cmd_scene] max]}]
  }
  puts [format "wire_capacitance %.17g" $wire]

  foreach {name start start_edge end end_edge} $env(SALIX_STA_PATHS) {
    set found [find_timing_paths -${start_edge}_from [get_ports $start] -${end_edge}_to [get_ports $end] \
                   -unconstrained -path_delay max -group_path_count 2 -endpoint_path_count 2]
    if {[llength $found] != 1} {
      stop "path $name $start_edge: [llength $found] paths from $start [arrow $start_edge] to $end [arrow $end_edge]"
    }
    set points [get_property [lindex $found 0] points]
    puts "path $name $start_edge $start $end $end_edge [format %.17g [[lindex $points end] arrival]]"

    # a stage is a cell arc, from an instance's input to its output
    set before {}
    foreach point $points {
      set pin [$point pin]
      set edge [edge_name [$point edge]]
      if {$before ne "" && ![$pin is_top_level_port] && [$pin is_driver]} {
        lassign $before from_pin from_edge from_arrival
        set instance [$pin instance]
        if {[$from_pin instance] ne $instance} {
          stop "path $name $start_edge: [get_full_name $pin] follows [get_full_name $from_pin] of another instance"
        }
        set delay [expr {[$point arrival] - $from_arrival}]
        set load [arc_load $from_pin $from_edge $pin $edge]
        puts [format "stage %s %s %s %s %s %s %s %s %.17g %.17g %.17g %.17g %d" $name $start_edge \
                  [get_full_name $instance] [get_name [$instance cell]] [get_name [$from_pin port]] $from_edge \
                  [get_name [$pin port]] $edge \
                  $delay [slew_at $from_pin $from_edge] [slew_at $pin $edge] $load \
                  [arc_annotated $from_pin $from_edge $pin $edge]]
      } elseif {$before ne "" && [$point arrival] != [lindex $before 2]} {
        set wire [expr {[$point arrival] - [lindex $before 2]}]
        stop "path $name $start_edge: wire delay $wire s before [get_full_name $pin]"
      }
      set before [list $pin $edge [$point arrival]]
    }
  }

  if {$session eq "time"} {
    write_sdf -digits 6 -no_timestamp $env(SALIX_STA_SDF)
    puts "wrote sdf"
  }
  puts "done"
  exit 0
}

foreach name {SALIX_STA_LIBERTY SALIX_STA_NETLIST SALIX_STA_TOP SALIX_STA_SDC SALIX_STA_SDF SALIX_STA_PATHS} {
  if {![info exists env($name)] || $env($name) eq ""} {
    puts "paths: $name is not set"
    exit 1
  }
}
file delete -force $env(SALIX_STA_SDF)

set failed 0
foreach session {time readback} {
  set env(SALIX_STA_SESSION) $session
  set status [catch {exec [info nameofexecutable] -no_init -no_splash -exit $script 2>@1} output]
  unset env(SALIX_STA_SESSION)
  set warnings 0
  set errors 0
  foreach line [split $output "\n"] {
    if {[string trim $line] eq "" || [regexp {^child process exited abnormally$} $line]} {
      continue
    }
    if {[regexp {^Warning\M} $line]} {
      incr warnings
    } elseif {[regexp {^Error\M} $line]} {
      incr errors
    }
    puts "$session $line"
  }
  # a crash or a non-zero exit with no message still counts
  if {$status != 0 && $errors == 0} {
    incr errors
    puts "$session Error: sta exited with [lrange $::errorCode 0 2]"
  }
  puts "$session: $warnings warnings, $errors errors"
  if {$warnings > 0 || $errors > 0} {
    set failed 1
    break
  }
}

if {$failed} {
  puts "paths: FAIL"
  exit 1
}
puts "paths: PASS"
