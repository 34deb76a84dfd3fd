set_units -time ns -capacitance pF

set_case_analysis 0 [get_ports tie_low]
set_case_analysis 1 [get_ports tie_high]

set_input_transition 0.1 [all_inputs]

set_load 0.01 [get_ports {sum select_out}]
set_load 0.05 [get_ports {data_out enabled_high enabled_low}]
