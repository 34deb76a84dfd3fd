set_units -time ns -capacitance pF

set_input_transition 0.1 [all_inputs]
set_load 0.01 [all_outputs]
