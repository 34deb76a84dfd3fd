set here [file dirname [info script]]
set library $::env(SALIX_SYNTH_LIBERTY)
set output $::env(SALIX_SYNTH_OUTPUT)

yosys read_liberty -lib $library
yosys read_verilog [file join $here designs small.v]
yosys hierarchy -check -top small
yosys proc
yosys tribuf
yosys synth -flatten -top small

# tri-state drivers go to ebufn_4 before ABC, which would leave them out
yosys techmap -map [file join $here tbuf_map.v] t:\$_TBUF_
yosys simplemap
yosys abc -liberty $library
yosys opt_clean -purge

yosys tee -q -o [file join $output stat.txt] stat -liberty $library
yosys select -assert-none t:\$*
yosys write_verilog -noattr [file join $output small_mapped.v]
