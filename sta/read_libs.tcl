# Each file is read by a fresh sta that runs this script with SALIX_STA_READ_ONE set, so that one
# library's messages cannot be hidden behind another's, and a library holding a cell that an earlier
# file also holds cannot stand in for it.

if {[info exists env(SALIX_STA_READ_ONE)]} {
  read_liberty $env(SALIX_STA_READ_ONE)
  set libraries [get_libs *]
  if {[llength $libraries] != 1} {
    puts "Error: [llength $libraries] libraries after reading one file"
    exit 1
  }
  set name [get_name [lindex $libraries 0]]
  puts "read $name [llength [get_lib_cells $name/*]] cells"
  exit 0
}

if {![info exists env(SALIX_STA_LIBERTY)] || [llength $env(SALIX_STA_LIBERTY)] == 0} {
  puts "read_libs: no Liberty files in SALIX_STA_LIBERTY"
  exit 1
}

set script [file normalize [info script]]
set warnings 0
set errors 0
set unparsed 0
set unread 0

foreach path $env(SALIX_STA_LIBERTY) {
  set env(SALIX_STA_READ_ONE) $path
  set status [catch {exec [info nameofexecutable] -no_init -no_splash -exit $script 2>@1} output]
  unset env(SALIX_STA_READ_ONE)

  set read ""
  set file_warnings 0
  set file_errors 0
  foreach line [split $output "\n"] {
    if {[string trim $line] eq ""} {
      continue
    } elseif {[regexp {^Warning\M} $line]} {
      incr file_warnings
      puts "  $line"
    } elseif {[regexp {^Error\M} $line]} {
      incr file_errors
      puts "  $line"
    } elseif {$read eq "" && [regexp {^read (\S+) ([0-9]+) cells$} $line -> name cells] && $cells > 0} {
      set read "$name, $cells cells"
    } elseif {![regexp {^child process exited abnormally$} $line]} {
      incr unparsed
      puts "  unparsed: $line"
    }
  }

  # a crash or a non-zero exit with no message still counts
  if {$status != 0 && $file_errors == 0} {
    incr file_errors
    puts "  Error: sta exited with [lrange $::errorCode 0 2]"
  }
  if {$read eq "" || $status != 0} {
    incr unread
    set read "not read"
  }
  puts "$path: $read, $file_warnings warnings, $file_errors errors"
  incr warnings $file_warnings
  incr errors $file_errors
}

puts "files: [llength $env(SALIX_STA_LIBERTY)]"
puts "warnings: $warnings"
puts "errors: $errors"
puts "not read: $unread"
puts "unparsed lines: $unparsed"
if {$warnings > 0 || $errors > 0 || $unread > 0 || $unparsed > 0} {
  puts "read_libs: FAIL"
  exit 1
}
puts "read_libs: PASS"
