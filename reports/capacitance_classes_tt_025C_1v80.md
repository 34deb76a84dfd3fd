# Measured and shipped pin capacitance by pin class, tt_025C_1v80

Made by `salix classes --corner tt_025C_1v80 --library build/lib/salix_pincap_lib_tt_025C_1v80.lib` with ngspice-45, comparing build/lib/salix_pincap_lib_tt_025C_1v80.lib with the kit file $PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd/lib/sky130_fd_sc_hd__tt_025C_1v80.lib. Each ratio is the measured value over the shipped value of the same pin, each converted through the capacitive_load_unit of its own file. A kit pin that gives capacitance alone (the three-state output) is compared on that value for both edges, as Liberty reads it.

| class | attribute | pins | median | least | greatest |
|---|---|---|---|---|---|
| data | rise_capacitance | 17 | 0.775 | 0.622 | 0.960 |
| data | fall_capacitance | 17 | 0.779 | 0.639 | 0.877 |
| data | capacitance | 17 | 0.776 | 0.630 | 0.920 |
| select | rise_capacitance | 3 | 0.781 | 0.615 | 0.873 |
| select | fall_capacitance | 3 | 0.728 | 0.569 | 0.820 |
| select | capacitance | 3 | 0.755 | 0.593 | 0.848 |
| enable | rise_capacitance | 1 | 0.795 | 0.795 | 0.795 |
| enable | fall_capacitance | 1 | 0.895 | 0.895 | 0.895 |
| enable | capacitance | 1 | 0.840 | 0.840 | 0.840 |
| carry | rise_capacitance | 1 | 0.645 | 0.645 | 0.645 |
| carry | fall_capacitance | 1 | 0.634 | 0.634 | 0.634 |
| carry | capacitance | 1 | 0.639 | 0.639 | 0.639 |
| three-state output | rise_capacitance | 1 | 1.024 | 1.024 | 1.024 |
| three-state output | fall_capacitance | 1 | 1.116 | 1.116 | 1.116 |
| three-state output | capacitance | 1 | 1.070 | 1.070 | 1.070 |

| cell | pin | class | rise_capacitance | fall_capacitance | capacitance |
|---|---|---|---|---|---|
| mux2i_1 | A0 | data | 0.797 | 0.791 | 0.794 |
| mux2i_1 | A1 | data | 0.781 | 0.771 | 0.776 |
| mux2i_1 | S | select | 0.873 | 0.820 | 0.848 |
| mux4_2 | A0 | data | 0.692 | 0.691 | 0.691 |
| mux4_2 | A1 | data | 0.695 | 0.697 | 0.696 |
| mux4_2 | A2 | data | 0.722 | 0.711 | 0.717 |
| mux4_2 | A3 | data | 0.713 | 0.709 | 0.711 |
| mux4_2 | S0 | select | 0.615 | 0.569 | 0.593 |
| mux4_2 | S1 | select | 0.781 | 0.728 | 0.755 |
| xnor3_1 | A | data | 0.775 | 0.779 | 0.776 |
| xnor3_1 | B | data | 0.960 | 0.877 | 0.920 |
| xnor3_1 | C | data | 0.906 | 0.826 | 0.867 |
| fa_2 | A | data | 0.622 | 0.639 | 0.630 |
| fa_2 | B | data | 0.659 | 0.650 | 0.655 |
| fa_2 | CIN | carry | 0.645 | 0.634 | 0.639 |
| a311oi_1 | A1 | data | 0.702 | 0.784 | 0.742 |
| a311oi_1 | A2 | data | 0.776 | 0.798 | 0.787 |
| a311oi_1 | A3 | data | 0.830 | 0.816 | 0.823 |
| a311oi_1 | B1 | data | 0.786 | 0.809 | 0.796 |
| a311oi_1 | C1 | data | 0.812 | 0.779 | 0.796 |
| ebufn_4 | A | data | 0.753 | 0.755 | 0.754 |
| ebufn_4 | TE_B | enable | 0.795 | 0.895 | 0.840 |
| ebufn_4 | Z | three-state output | 1.024 | 1.116 | 1.070 |
