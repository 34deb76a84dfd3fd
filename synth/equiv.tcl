# Tri-state outputs cannot be compared as logic, so the proof runs twice, with a disabled driver read
# as 0 and then as 1. Together the two proofs compare both the enable and the driven value.

set here [file dirname [info script]]
set library $::env(SALIX_SYNTH_LIBERTY)
set netlist $::env(SALIX_SYNTH_NETLIST)

foreach level {0 1} {
  yosys design -reset

  # reference from the RTL
  yosys read_verilog [file join $here designs small.v]
  yosys hierarchy -check -top small
  yosys proc
  yosys tribuf
  yosys flatten
  yosys techmap
  yosys select -assert-count 1 t:\$_TBUF_
  yosys techmap -D Z_LEVEL=1'b$level -map [file join $here tbuf_level.v]
  yosys rename small gold
  yosys design -stash gold

  # mapped netlist on cell models read from the library under test
  yosys read_liberty $library
  yosys read_verilog $netlist
  yosys hierarchy -check -top small
  yosys flatten
  yosys techmap
  yosys select -assert-count 1 small/t:\$_TBUF_
  yosys techmap -D Z_LEVEL=1'b$level -map [file join $here tbuf_level.v]
  yosys rename small gate
  yosys design -stash gate

  yosys design -copy-from gold -as gold gold
  yosys design -copy-from gate -as gate gate
  yosys miter -equiv -flatten -make_assert gold gate miter
  yosys hierarchy -top miter
  yosys log "equivalence with a disabled driver read as $level"
  yosys sat -verify -prove-asserts -show-ports miter
}
