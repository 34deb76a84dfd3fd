read_liberty $env(SALIX_STA_LIBERTY)
read_verilog [file join [file dirname [info script]] one_buffer.v]
link_design one_buffer

# one percent either side of the limit, on separate inputs
set limit $env(SALIX_STA_LIMIT)
set_input_transition [expr {1.01 * $limit}] [get_ports a]
set_input_transition [expr {0.99 * $limit}] [get_ports en_b]

puts "== violators"
report_check_types -max_slew -violators -digits 4
puts "== all"
report_check_types -max_slew -max_count 10 -digits 4
