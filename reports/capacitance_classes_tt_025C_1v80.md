# Plain, extracted and shipped pin capacitance by pin class, tt_025C_1v80

Made on 2026-12-20 by `salix classes --corner tt_025C_1v80 --jobs 4` with ngspice-45, from the capacitance runs under build/pincap/tt_025C_1v80/plain/ (the kit's SPICE) and build/pincap/tt_025C_1v80/extracted/ (the C-only extraction of Magic 8.3 revision 629 in build/magic/), against the kit file $PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd/lib/sky130_fd_sc_hd__tt_025C_1v80.lib. The measurement ran 0 transients in 0 ngspice processes on the plain netlists in 2 s (1,714 runs from the cache) and 0 transients in 0 ngspice processes on the extracted netlists in 1 s (1,714 runs from the cache).

Over the 23 pins the median capacitance is 0.776 of the shipped value on the plain netlists and 1.008 on the extracted ones, so the shipped values hold the wiring capacitance that the kit's SPICE leaves out, and agree with a C-only extraction of the kit layouts within 10%. The extracted capacitance median lies more than 10% from the shipped values for three-state output (1.651).

Each measured value is taken from the pin's runs as the library writer takes it (rise and fall the greatest switching value over the sensitising states, capacitance their mean). Each ratio is the measured value over the shipped value of the same pin, converted through the capacitive_load_unit of the kit file. A kit pin that gives capacitance alone (the three-state output) is compared on that value for both edges, as Liberty reads it.

## Ratios by class

| class | attribute | netlist | pins | median | least | greatest |
|---|---|---|---|---|---|---|
| data | rise_capacitance | plain | 17 | 0.775 | 0.622 | 0.960 |
| data | rise_capacitance | extracted | 17 | 0.982 | 0.901 | 1.149 |
| data | fall_capacitance | plain | 17 | 0.779 | 0.639 | 0.877 |
| data | fall_capacitance | extracted | 17 | 0.994 | 0.938 | 1.111 |
| data | capacitance | plain | 17 | 0.776 | 0.630 | 0.920 |
| data | capacitance | extracted | 17 | 0.990 | 0.926 | 1.131 |
| select | rise_capacitance | plain | 3 | 0.781 | 0.615 | 0.873 |
| select | rise_capacitance | extracted | 3 | 1.128 | 1.031 | 1.137 |
| select | fall_capacitance | plain | 3 | 0.728 | 0.569 | 0.820 |
| select | fall_capacitance | extracted | 3 | 1.061 | 0.983 | 1.091 |
| select | capacitance | plain | 3 | 0.755 | 0.593 | 0.848 |
| select | capacitance | extracted | 3 | 1.095 | 1.008 | 1.115 |
| enable | rise_capacitance | plain | 1 | 0.795 | 0.795 | 0.795 |
| enable | rise_capacitance | extracted | 1 | 0.937 | 0.937 | 0.937 |
| enable | fall_capacitance | plain | 1 | 0.895 | 0.895 | 0.895 |
| enable | fall_capacitance | extracted | 1 | 1.049 | 1.049 | 1.049 |
| enable | capacitance | plain | 1 | 0.840 | 0.840 | 0.840 |
| enable | capacitance | extracted | 1 | 0.988 | 0.988 | 0.988 |
| carry | rise_capacitance | plain | 1 | 0.645 | 0.645 | 0.645 |
| carry | rise_capacitance | extracted | 1 | 1.049 | 1.049 | 1.049 |
| carry | fall_capacitance | plain | 1 | 0.634 | 0.634 | 0.634 |
| carry | fall_capacitance | extracted | 1 | 1.043 | 1.043 | 1.043 |
| carry | capacitance | plain | 1 | 0.639 | 0.639 | 0.639 |
| carry | capacitance | extracted | 1 | 1.046 | 1.046 | 1.046 |
| three-state output | rise_capacitance | plain | 1 | 1.024 | 1.024 | 1.024 |
| three-state output | rise_capacitance | extracted | 1 | 1.622 | 1.622 | 1.622 |
| three-state output | fall_capacitance | plain | 1 | 1.116 | 1.116 | 1.116 |
| three-state output | fall_capacitance | extracted | 1 | 1.680 | 1.680 | 1.680 |
| three-state output | capacitance | plain | 1 | 1.070 | 1.070 | 1.070 |
| three-state output | capacitance | extracted | 1 | 1.651 | 1.651 | 1.651 |

## rise_capacitance

| cell | pin | class | plain (fF) | extracted (fF) | shipped (fF) | plain / shipped | extracted / shipped |
|---|---|---|---|---|---|---|---|
| mux2i_1 | A0 | data | 1.846 | 2.189 | 2.315 | 0.797 | 0.946 |
| mux2i_1 | A1 | data | 1.845 | 2.340 | 2.364 | 0.781 | 0.990 |
| mux2i_1 | S | select | 4.218 | 4.980 | 4.829 | 0.873 | 1.031 |
| mux4_2 | A0 | data | 1.306 | 1.829 | 1.888 | 0.692 | 0.969 |
| mux4_2 | A1 | data | 1.304 | 1.888 | 1.875 | 0.695 | 1.007 |
| mux4_2 | A2 | data | 1.306 | 1.826 | 1.809 | 0.722 | 1.009 |
| mux4_2 | A3 | data | 1.304 | 1.794 | 1.828 | 0.713 | 0.982 |
| mux4_2 | S0 | select | 3.544 | 6.557 | 5.766 | 0.615 | 1.137 |
| mux4_2 | S1 | select | 2.560 | 3.698 | 3.279 | 0.781 | 1.128 |
| xnor3_1 | A | data | 2.005 | 2.370 | 2.588 | 0.775 | 0.916 |
| xnor3_1 | B | data | 5.219 | 6.247 | 5.436 | 0.960 | 1.149 |
| xnor3_1 | C | data | 3.260 | 4.031 | 3.599 | 0.906 | 1.120 |
| fa_2 | A | data | 4.953 | 8.017 | 7.962 | 0.622 | 1.007 |
| fa_2 | B | data | 4.728 | 7.410 | 7.176 | 0.659 | 1.033 |
| fa_2 | CIN | carry | 3.326 | 5.412 | 5.159 | 0.645 | 1.049 |
| a311oi_1 | A1 | data | 1.714 | 2.201 | 2.442 | 0.702 | 0.901 |
| a311oi_1 | A2 | data | 1.879 | 2.358 | 2.422 | 0.776 | 0.974 |
| a311oi_1 | A3 | data | 2.004 | 2.360 | 2.416 | 0.830 | 0.977 |
| a311oi_1 | B1 | data | 1.951 | 2.522 | 2.483 | 0.786 | 1.016 |
| a311oi_1 | C1 | data | 2.001 | 2.375 | 2.465 | 0.812 | 0.963 |
| ebufn_4 | A | data | 1.959 | 2.440 | 2.601 | 0.753 | 0.938 |
| ebufn_4 | TE_B | enable | 5.940 | 7.007 | 7.476 | 0.795 | 0.937 |
| ebufn_4 | Z | three-state output | 5.329 | 8.441 | 5.204 | 1.024 | 1.622 |

## fall_capacitance

| cell | pin | class | plain (fF) | extracted (fF) | shipped (fF) | plain / shipped | extracted / shipped |
|---|---|---|---|---|---|---|---|
| mux2i_1 | A0 | data | 1.660 | 2.016 | 2.099 | 0.791 | 0.961 |
| mux2i_1 | A1 | data | 1.661 | 2.136 | 2.155 | 0.771 | 0.991 |
| mux2i_1 | S | select | 3.671 | 4.400 | 4.476 | 0.820 | 0.983 |
| mux4_2 | A0 | data | 1.186 | 1.695 | 1.715 | 0.691 | 0.988 |
| mux4_2 | A1 | data | 1.186 | 1.719 | 1.703 | 0.697 | 1.009 |
| mux4_2 | A2 | data | 1.186 | 1.696 | 1.668 | 0.711 | 1.017 |
| mux4_2 | A3 | data | 1.186 | 1.662 | 1.674 | 0.709 | 0.993 |
| mux4_2 | S0 | select | 2.928 | 5.608 | 5.142 | 0.569 | 1.091 |
| mux4_2 | S1 | select | 2.233 | 3.255 | 3.069 | 0.728 | 1.061 |
| xnor3_1 | A | data | 1.791 | 2.158 | 2.300 | 0.779 | 0.938 |
| xnor3_1 | B | data | 4.498 | 5.703 | 5.131 | 0.877 | 1.111 |
| xnor3_1 | C | data | 2.777 | 3.514 | 3.361 | 0.826 | 1.046 |
| fa_2 | A | data | 4.754 | 7.728 | 7.445 | 0.639 | 1.038 |
| fa_2 | B | data | 4.378 | 7.079 | 6.732 | 0.650 | 1.051 |
| fa_2 | CIN | carry | 3.183 | 5.234 | 5.020 | 0.634 | 1.043 |
| a311oi_1 | A1 | data | 1.808 | 2.293 | 2.307 | 0.784 | 0.994 |
| a311oi_1 | A2 | data | 1.805 | 2.296 | 2.261 | 0.798 | 1.016 |
| a311oi_1 | A3 | data | 1.799 | 2.154 | 2.205 | 0.816 | 0.977 |
| a311oi_1 | B1 | data | 1.762 | 2.276 | 2.179 | 0.809 | 1.045 |
| a311oi_1 | C1 | data | 1.636 | 1.989 | 2.100 | 0.779 | 0.947 |
| ebufn_4 | A | data | 1.792 | 2.259 | 2.373 | 0.755 | 0.952 |
| ebufn_4 | TE_B | enable | 5.600 | 6.568 | 6.259 | 0.895 | 1.049 |
| ebufn_4 | Z | three-state output | 5.805 | 8.741 | 5.204 | 1.116 | 1.680 |

## capacitance

| cell | pin | class | plain (fF) | extracted (fF) | shipped (fF) | plain / shipped | extracted / shipped |
|---|---|---|---|---|---|---|---|
| mux2i_1 | A0 | data | 1.753 | 2.103 | 2.207 | 0.794 | 0.953 |
| mux2i_1 | A1 | data | 1.753 | 2.238 | 2.260 | 0.776 | 0.990 |
| mux2i_1 | S | select | 3.944 | 4.690 | 4.653 | 0.848 | 1.008 |
| mux4_2 | A0 | data | 1.246 | 1.762 | 1.802 | 0.691 | 0.978 |
| mux4_2 | A1 | data | 1.245 | 1.803 | 1.789 | 0.696 | 1.008 |
| mux4_2 | A2 | data | 1.246 | 1.761 | 1.738 | 0.717 | 1.013 |
| mux4_2 | A3 | data | 1.245 | 1.728 | 1.751 | 0.711 | 0.987 |
| mux4_2 | S0 | select | 3.236 | 6.082 | 5.455 | 0.593 | 1.115 |
| mux4_2 | S1 | select | 2.397 | 3.477 | 3.174 | 0.755 | 1.095 |
| xnor3_1 | A | data | 1.898 | 2.264 | 2.444 | 0.776 | 0.926 |
| xnor3_1 | B | data | 4.859 | 5.975 | 5.284 | 0.920 | 1.131 |
| xnor3_1 | C | data | 3.018 | 3.773 | 3.480 | 0.867 | 1.084 |
| fa_2 | A | data | 4.854 | 7.872 | 7.704 | 0.630 | 1.022 |
| fa_2 | B | data | 4.553 | 7.245 | 6.954 | 0.655 | 1.042 |
| fa_2 | CIN | carry | 3.254 | 5.323 | 5.090 | 0.639 | 1.046 |
| a311oi_1 | A1 | data | 1.761 | 2.247 | 2.374 | 0.742 | 0.947 |
| a311oi_1 | A2 | data | 1.842 | 2.327 | 2.342 | 0.787 | 0.994 |
| a311oi_1 | A3 | data | 1.902 | 2.257 | 2.311 | 0.823 | 0.977 |
| a311oi_1 | B1 | data | 1.856 | 2.399 | 2.331 | 0.796 | 1.029 |
| a311oi_1 | C1 | data | 1.818 | 2.182 | 2.283 | 0.796 | 0.956 |
| ebufn_4 | A | data | 1.875 | 2.349 | 2.487 | 0.754 | 0.945 |
| ebufn_4 | TE_B | enable | 5.770 | 6.787 | 6.868 | 0.840 | 0.988 |
| ebufn_4 | Z | three-state output | 5.567 | 8.591 | 5.204 | 1.070 | 1.651 |
