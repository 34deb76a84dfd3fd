# Timing tables in both input histories, tt_025C_1v80

Made by `salix histories --corner tt_025C_1v80 --jobs 6 --build /tmp/histbuild` with ngspice-45 on the grids of salix/pincap/grids/tt_025C_1v80.toml, in 2360 table runs. It simulated 2360 transients in 33 ngspice processes, took 0 runs from the cache and ran for 236 s.

Every sensitising side state of every combinational arc was run at the screening points of its grid, the four corners and the centre, in two histories. In `op` the run starts from the DC operating point, as every table run of the library does and as signoff simulates the edge. In `prior_edge` the related pin first makes the opposite edge at the same slew, and the measured edge starts after the time that a table run leaves after its ramp (0.5 ns plus 4 ns times the load's share of the grid's greatest load), so that the output's opposite transition has finished. Each prior-edge run echoes the related pin's level before its first edge and the output's level when the measured edge starts, and fails if either is off.

The share is the difference between the histories divided by 5% of the `op` value or 2 ps, whichever is larger. Each row holds the largest share of one table over its side states and screening points, and where it occurs.

Not run: ebufn_4 TE_B_Z_three_state_disable, ebufn_4 TE_B_Z_three_state_enable. After a prior edge of the enable pin the three-state output keeps the level it was driven to, so the enable edge from the other rail that the library describes does not occur in that history. The disable arc is left out with it, so neither three-state table is covered here.

| cell | arc | output edge | table | worst share | case | at slew ns | at load pF | op ps | prior_edge ps | points |
|---|---|---|---|---|---|---|---|---|---|---|
| a311oi_1 | A1_Y_negative | fall | delay | 0.104 | A1 rise, A2=1 A3=1 B1=0 C1=0 | 0.01 | 0.044 | 378.94 | 376.98 | 5 |
| a311oi_1 | A1_Y_negative | fall | transition | 0.004 | A1 rise, A2=1 A3=1 B1=0 C1=0 | 1.5 | 0.044 | 686.32 | 686.45 | 5 |
| a311oi_1 | A1_Y_negative | rise | delay | 1.867 | A1 fall, A2=1 A3=1 B1=0 C1=0 | 0.01 | 0.0005 | 98.08 | 88.92 | 5 |
| a311oi_1 | A1_Y_negative | rise | transition | 1.854 | A1 fall, A2=1 A3=1 B1=0 C1=0 | 1.5 | 0.0005 | 178.29 | 194.82 | 5 |
| a311oi_1 | A2_Y_negative | fall | delay | 0.448 | A2 rise, A1=1 A3=1 B1=0 C1=0 | 0.01 | 0.0005 | 41.43 | 40.50 | 5 |
| a311oi_1 | A2_Y_negative | fall | transition | 0.160 | A2 rise, A1=1 A3=1 B1=0 C1=0 | 1.5 | 0.0005 | 165.80 | 167.13 | 5 |
| a311oi_1 | A2_Y_negative | rise | delay | 1.458 | A2 fall, A1=1 A3=1 B1=0 C1=0 | 0.01 | 0.0005 | 126.82 | 117.57 | 5 |
| a311oi_1 | A2_Y_negative | rise | transition | 1.320 | A2 fall, A1=1 A3=1 B1=0 C1=0 | 1.5 | 0.0005 | 190.86 | 203.46 | 5 |
| a311oi_1 | A3_Y_negative | fall | delay | 0.835 | A3 rise, A1=1 A2=1 B1=0 C1=0 | 0.01 | 0.0005 | 44.40 | 42.54 | 5 |
| a311oi_1 | A3_Y_negative | fall | transition | 0.501 | A3 rise, A1=1 A2=1 B1=0 C1=0 | 1.5 | 0.0005 | 151.73 | 155.53 | 5 |
| a311oi_1 | A3_Y_negative | rise | delay | 1.255 | A3 fall, A1=1 A2=1 B1=0 C1=0 | 0.01 | 0.0005 | 148.13 | 138.83 | 5 |
| a311oi_1 | A3_Y_negative | rise | transition | 1.008 | A3 fall, A1=1 A2=1 B1=0 C1=0 | 1.5 | 0.0005 | 204.37 | 214.67 | 5 |
| a311oi_1 | B1_Y_negative | fall | delay | 0.472 | B1 rise, A1=1 A2=1 A3=0 C1=0 | 1.5 | 0.0005 | 16.16 | 15.22 | 35 |
| a311oi_1 | B1_Y_negative | fall | transition | 0.740 | B1 rise, A1=1 A2=1 A3=0 C1=0 | 1.5 | 0.0005 | 202.40 | 194.91 | 35 |
| a311oi_1 | B1_Y_negative | rise | delay | 0.832 | B1 fall, A1=0 A2=1 A3=1 C1=0 | 0.01 | 0.0005 | 77.64 | 74.42 | 35 |
| a311oi_1 | B1_Y_negative | rise | transition | 0.307 | B1 fall, A1=0 A2=0 A3=1 C1=0 | 0.32 | 0.0022 | 118.37 | 120.18 | 35 |
| a311oi_1 | C1_Y_negative | fall | delay | 0.740 | C1 rise, A1=1 A2=1 A3=0 B1=0 | 1.5 | 0.0005 | -40.91 | -42.42 | 35 |
| a311oi_1 | C1_Y_negative | fall | transition | 0.765 | C1 rise, A1=1 A2=1 A3=0 B1=0 | 1.5 | 0.0005 | 218.45 | 210.09 | 35 |
| a311oi_1 | C1_Y_negative | rise | delay | 0.002 | C1 fall, A1=0 A2=0 A3=0 B1=0 | 0.01 | 0.0005 | 42.69 | 42.69 | 35 |
| a311oi_1 | C1_Y_negative | rise | transition | 0.001 | C1 fall, A1=1 A2=0 A3=0 B1=0 | 1.5 | 0.0005 | 208.93 | 208.92 | 35 |
| ebufn_4 | A_Z_positive | fall | delay | 0.018 | A fall, TE_B=0 | 0.01 | 0.22 | 412.57 | 412.21 | 5 |
| ebufn_4 | A_Z_positive | fall | transition | 0.003 | A fall, TE_B=0 | 0.14 | 0.0105 | 37.05 | 37.04 | 5 |
| ebufn_4 | A_Z_positive | rise | delay | 0.000 | A rise, TE_B=0 | 0.14 | 0.0105 | 151.62 | 151.62 | 5 |
| ebufn_4 | A_Z_positive | rise | transition | 0.004 | A rise, TE_B=0 | 1.5 | 0.0005 | 49.00 | 48.99 | 5 |
| fa_2 | A_COUT_positive | fall | delay | 0.428 | A fall, B=1 CIN=0 | 0.01 | 0.0005 | 212.08 | 207.54 | 10 |
| fa_2 | A_COUT_positive | fall | transition | 0.101 | A fall, B=1 CIN=0 | 1.5 | 0.0005 | 49.33 | 49.58 | 10 |
| fa_2 | A_COUT_positive | rise | delay | 0.688 | A rise, B=0 CIN=1 | 0.01 | 0.0005 | 102.99 | 99.45 | 10 |
| fa_2 | A_COUT_positive | rise | transition | 0.109 | A rise, B=0 CIN=1 | 1.5 | 0.0005 | 40.40 | 40.62 | 10 |
| fa_2 | A_SUM_negative | fall | delay | 0.326 | A rise, B=1 CIN=0 | 0.01 | 0.0005 | 253.63 | 249.50 | 10 |
| fa_2 | A_SUM_negative | fall | transition | 0.382 | A rise, B=1 CIN=0 | 0.32 | 0.012 | 67.30 | 66.01 | 10 |
| fa_2 | A_SUM_negative | rise | delay | 0.277 | A fall, B=1 CIN=0 | 0.01 | 0.0005 | 364.85 | 359.79 | 10 |
| fa_2 | A_SUM_negative | rise | transition | 0.255 | A fall, B=0 CIN=1 | 1.5 | 0.0005 | 27.74 | 27.23 | 10 |
| fa_2 | A_SUM_positive | fall | delay | 0.550 | A fall, B=0 CIN=0 | 0.01 | 0.0005 | 289.48 | 281.52 | 10 |
| fa_2 | A_SUM_positive | fall | transition | 0.158 | A fall, B=0 CIN=0 | 1.5 | 0.0005 | 53.27 | 53.69 | 10 |
| fa_2 | A_SUM_positive | rise | delay | 2.337 | A rise, B=0 CIN=0 | 0.01 | 0.0005 | 96.04 | 84.82 | 10 |
| fa_2 | A_SUM_positive | rise | transition | 0.159 | A rise, B=1 CIN=1 | 1.5 | 0.0005 | 40.15 | 40.47 | 10 |
| fa_2 | B_COUT_positive | fall | delay | 0.897 | B fall, A=1 CIN=0 | 0.01 | 0.0005 | 195.54 | 186.78 | 10 |
| fa_2 | B_COUT_positive | fall | transition | 0.126 | B fall, A=1 CIN=0 | 1.5 | 0.0005 | 49.08 | 49.39 | 10 |
| fa_2 | B_COUT_positive | rise | delay | 1.017 | B rise, A=0 CIN=1 | 0.01 | 0.0005 | 98.17 | 93.18 | 10 |
| fa_2 | B_COUT_positive | rise | transition | 0.109 | B rise, A=0 CIN=1 | 1.5 | 0.0005 | 42.30 | 42.53 | 10 |
| fa_2 | B_SUM_negative | fall | delay | 0.581 | B rise, A=0 CIN=1 | 0.01 | 0.0005 | 283.04 | 274.81 | 10 |
| fa_2 | B_SUM_negative | fall | transition | 0.252 | B rise, A=1 CIN=0 | 0.32 | 0.012 | 66.19 | 65.36 | 10 |
| fa_2 | B_SUM_negative | rise | delay | 0.685 | B fall, A=1 CIN=0 | 0.01 | 0.0005 | 360.74 | 348.39 | 10 |
| fa_2 | B_SUM_negative | rise | transition | 0.110 | B fall, A=1 CIN=0 | 1.5 | 0.0005 | 24.64 | 24.42 | 10 |
| fa_2 | B_SUM_positive | fall | delay | 0.694 | B fall, A=0 CIN=0 | 0.01 | 0.0005 | 284.64 | 274.77 | 10 |
| fa_2 | B_SUM_positive | fall | transition | 0.151 | B fall, A=1 CIN=1 | 1.5 | 0.0005 | 46.50 | 46.85 | 10 |
| fa_2 | B_SUM_positive | rise | delay | 2.417 | B rise, A=0 CIN=0 | 0.01 | 0.0005 | 89.97 | 79.10 | 10 |
| fa_2 | B_SUM_positive | rise | transition | 0.070 | B rise, A=0 CIN=0 | 1.5 | 0.0005 | 39.53 | 39.67 | 10 |
| fa_2 | CIN_COUT_positive | fall | delay | 0.139 | CIN fall, A=1 B=0 | 0.01 | 0.29 | 759.25 | 753.98 | 10 |
| fa_2 | CIN_COUT_positive | fall | transition | 0.352 | CIN fall, A=1 B=0 | 0.32 | 0.012 | 73.80 | 72.50 | 10 |
| fa_2 | CIN_COUT_positive | rise | delay | 0.778 | CIN rise, A=1 B=0 | 0.01 | 0.0005 | 100.01 | 96.12 | 10 |
| fa_2 | CIN_COUT_positive | rise | transition | 0.190 | CIN rise, A=0 B=1 | 0.01 | 0.0005 | 22.39 | 22.01 | 10 |
| fa_2 | CIN_SUM_negative | fall | delay | 0.982 | CIN rise, A=0 B=1 | 0.01 | 0.0005 | 279.49 | 265.77 | 10 |
| fa_2 | CIN_SUM_negative | fall | transition | 0.025 | CIN rise, A=0 B=1 | 0.01 | 0.0005 | 29.79 | 29.84 | 10 |
| fa_2 | CIN_SUM_negative | rise | delay | 0.708 | CIN fall, A=1 B=0 | 0.01 | 0.0005 | 351.65 | 339.21 | 10 |
| fa_2 | CIN_SUM_negative | rise | transition | 0.201 | CIN fall, A=1 B=0 | 0.01 | 0.0005 | 23.35 | 23.75 | 10 |
| fa_2 | CIN_SUM_positive | fall | delay | 1.210 | CIN fall, A=1 B=1 | 0.01 | 0.0005 | 169.36 | 159.12 | 10 |
| fa_2 | CIN_SUM_positive | fall | transition | 0.180 | CIN fall, A=1 B=1 | 1.5 | 0.0005 | 46.68 | 47.10 | 10 |
| fa_2 | CIN_SUM_positive | rise | delay | 2.640 | CIN rise, A=0 B=0 | 0.01 | 0.0005 | 87.12 | 75.62 | 10 |
| fa_2 | CIN_SUM_positive | rise | transition | 0.172 | CIN rise, A=0 B=0 | 1.5 | 0.0005 | 41.84 | 42.20 | 10 |
| mux2i_1 | A0_Y_negative | fall | delay | 0.686 | A0 rise, A1=1 S=0 | 1.5 | 0.0005 | -12.83 | -14.20 | 10 |
| mux2i_1 | A0_Y_negative | fall | transition | 0.585 | A0 rise, A1=1 S=0 | 0.01 | 0.0005 | 19.17 | 18.00 | 10 |
| mux2i_1 | A0_Y_negative | rise | delay | 0.181 | A0 fall, A1=0 S=0 | 0.01 | 0.0005 | 40.53 | 40.17 | 10 |
| mux2i_1 | A0_Y_negative | rise | transition | 1.480 | A0 fall, A1=0 S=0 | 0.01 | 0.0005 | 62.84 | 58.19 | 10 |
| mux2i_1 | A1_Y_negative | fall | delay | 0.686 | A1 rise, A0=1 S=1 | 1.5 | 0.0005 | -12.83 | -14.20 | 10 |
| mux2i_1 | A1_Y_negative | fall | transition | 0.586 | A1 rise, A0=1 S=1 | 0.01 | 0.0005 | 19.25 | 18.08 | 10 |
| mux2i_1 | A1_Y_negative | rise | delay | 0.182 | A1 fall, A0=0 S=1 | 0.01 | 0.0005 | 40.41 | 40.04 | 10 |
| mux2i_1 | A1_Y_negative | rise | transition | 1.481 | A1 fall, A0=0 S=1 | 0.01 | 0.0005 | 62.87 | 58.21 | 10 |
| mux2i_1 | S_Y_negative | fall | delay | 0.384 | S rise, A0=0 A1=1 | 1.5 | 0.0005 | 62.05 | 60.86 | 5 |
| mux2i_1 | S_Y_negative | fall | transition | 0.174 | S rise, A0=0 A1=1 | 1.5 | 0.0005 | 136.89 | 138.08 | 5 |
| mux2i_1 | S_Y_negative | rise | delay | 0.403 | S fall, A0=0 A1=1 | 0.01 | 0.0005 | 68.98 | 67.59 | 5 |
| mux2i_1 | S_Y_negative | rise | transition | 0.097 | S fall, A0=0 A1=1 | 1.5 | 0.0005 | 186.85 | 187.76 | 5 |
| mux2i_1 | S_Y_positive | fall | delay | 0.280 | S fall, A0=1 A1=0 | 0.01 | 0.0005 | 62.59 | 61.72 | 5 |
| mux2i_1 | S_Y_positive | fall | transition | 0.235 | S fall, A0=1 A1=0 | 1.5 | 0.0005 | 33.52 | 33.99 | 5 |
| mux2i_1 | S_Y_positive | rise | delay | 0.395 | S rise, A0=1 A1=0 | 0.01 | 0.0005 | 84.56 | 82.89 | 5 |
| mux2i_1 | S_Y_positive | rise | transition | 0.150 | S rise, A0=1 A1=0 | 1.5 | 0.0005 | 57.33 | 57.76 | 5 |
| mux4_2 | A0_X_positive | fall | delay | 0.126 | A0 fall, A1=0 A2=0 A3=0 S0=0 S1=0 | 0.01 | 0.3 | 901.57 | 895.91 | 40 |
| mux4_2 | A0_X_positive | fall | transition | 0.015 | A0 fall, A1=0 A2=0 A3=0 S0=0 S1=0 | 1.5 | 0.0005 | 65.24 | 65.29 | 40 |
| mux4_2 | A0_X_positive | rise | delay | 2.344 | A0 rise, A1=0 A2=1 A3=0 S0=0 S1=0 | 0.01 | 0.0005 | 124.63 | 110.02 | 40 |
| mux4_2 | A0_X_positive | rise | transition | 0.008 | A0 rise, A1=0 A2=1 A3=1 S0=0 S1=0 | 0.01 | 0.0005 | 23.30 | 23.28 | 40 |
| mux4_2 | A1_X_positive | fall | delay | 0.125 | A1 fall, A0=0 A2=0 A3=0 S0=1 S1=0 | 0.01 | 0.3 | 902.82 | 897.16 | 40 |
| mux4_2 | A1_X_positive | fall | transition | 0.018 | A1 fall, A0=0 A2=0 A3=0 S0=1 S1=0 | 1.5 | 0.0005 | 65.18 | 65.24 | 40 |
| mux4_2 | A1_X_positive | rise | delay | 2.347 | A1 rise, A0=0 A2=0 A3=0 S0=1 S1=0 | 0.01 | 0.0005 | 122.25 | 107.90 | 40 |
| mux4_2 | A1_X_positive | rise | transition | 0.015 | A1 rise, A0=0 A2=0 A3=0 S0=1 S1=0 | 1.5 | 0.0005 | 38.75 | 38.72 | 40 |
| mux4_2 | A2_X_positive | fall | delay | 0.125 | A2 fall, A0=0 A1=1 A3=1 S0=0 S1=1 | 0.01 | 0.3 | 902.94 | 897.29 | 40 |
| mux4_2 | A2_X_positive | fall | transition | 0.031 | A2 fall, A0=1 A1=0 A3=0 S0=0 S1=1 | 1.5 | 0.0005 | 64.60 | 64.70 | 40 |
| mux4_2 | A2_X_positive | rise | delay | 2.391 | A2 rise, A0=1 A1=0 A3=0 S0=0 S1=1 | 0.01 | 0.0005 | 123.02 | 108.31 | 40 |
| mux4_2 | A2_X_positive | rise | transition | 0.020 | A2 rise, A0=1 A1=0 A3=0 S0=0 S1=1 | 1.5 | 0.0005 | 38.85 | 38.81 | 40 |
| mux4_2 | A3_X_positive | fall | delay | 0.125 | A3 fall, A0=1 A1=0 A2=1 S0=1 S1=1 | 0.01 | 0.3 | 904.18 | 898.55 | 40 |
| mux4_2 | A3_X_positive | fall | transition | 0.034 | A3 fall, A0=0 A1=1 A2=1 S0=1 S1=1 | 1.5 | 0.0005 | 64.54 | 64.65 | 40 |
| mux4_2 | A3_X_positive | rise | delay | 2.397 | A3 rise, A0=0 A1=1 A2=1 S0=1 S1=1 | 0.01 | 0.0005 | 120.59 | 106.14 | 40 |
| mux4_2 | A3_X_positive | rise | transition | 0.030 | A3 rise, A0=0 A1=0 A2=0 S0=1 S1=1 | 1.5 | 0.0005 | 38.85 | 38.79 | 40 |
| mux4_2 | S0_X_negative | fall | delay | 0.436 | S0 rise, A0=0 A1=1 A2=1 A3=0 S1=1 | 0.01 | 0.0005 | 279.17 | 273.09 | 40 |
| mux4_2 | S0_X_negative | fall | transition | 0.037 | S0 rise, A0=1 A1=1 A2=1 A3=0 S1=1 | 1.5 | 0.0005 | 49.31 | 49.40 | 40 |
| mux4_2 | S0_X_negative | rise | delay | 1.980 | S0 fall, A0=0 A1=1 A2=1 A3=0 S1=1 | 0.01 | 0.0005 | 149.03 | 134.28 | 40 |
| mux4_2 | S0_X_negative | rise | transition | 0.145 | S0 fall, A0=0 A1=1 A2=1 A3=0 S1=1 | 1.5 | 0.0005 | 23.86 | 24.15 | 40 |
| mux4_2 | S0_X_positive | fall | delay | 0.777 | S0 fall, A0=0 A1=1 A2=1 A3=0 S1=0 | 0.01 | 0.0005 | 247.46 | 237.85 | 40 |
| mux4_2 | S0_X_positive | fall | transition | 0.642 | S0 fall, A0=1 A1=0 A2=0 A3=1 S1=1 | 1.5 | 0.0005 | 79.50 | 82.05 | 40 |
| mux4_2 | S0_X_positive | rise | delay | 2.130 | S0 rise, A0=0 A1=1 A2=0 A3=1 S1=1 | 0.01 | 0.0005 | 109.34 | 97.70 | 40 |
| mux4_2 | S0_X_positive | rise | transition | 0.124 | S0 rise, A0=0 A1=1 A2=0 A3=1 S1=0 | 1.5 | 0.0005 | 46.70 | 46.99 | 40 |
| mux4_2 | S1_X_negative | fall | delay | 0.135 | S1 rise, A0=0 A1=1 A2=0 A3=0 S0=1 | 0.01 | 0.3 | 801.92 | 796.49 | 40 |
| mux4_2 | S1_X_negative | fall | transition | 0.017 | S1 rise, A0=1 A1=0 A2=0 A3=1 S0=0 | 0.01 | 0.3 | 664.61 | 665.18 | 40 |
| mux4_2 | S1_X_negative | rise | delay | 0.667 | S1 fall, A0=1 A1=0 A2=0 A3=0 S0=0 | 0.01 | 0.0005 | 114.11 | 110.31 | 40 |
| mux4_2 | S1_X_negative | rise | transition | 0.007 | S1 fall, A0=0 A1=1 A2=1 A3=0 S0=1 | 0.01 | 0.0005 | 23.16 | 23.17 | 40 |
| mux4_2 | S1_X_positive | fall | delay | 0.130 | S1 fall, A0=0 A1=0 A2=1 A3=1 S0=1 | 0.01 | 0.3 | 796.35 | 791.19 | 40 |
| mux4_2 | S1_X_positive | fall | transition | 0.016 | S1 fall, A0=0 A1=0 A2=1 A3=0 S0=0 | 0.01 | 0.3 | 664.57 | 665.10 | 40 |
| mux4_2 | S1_X_positive | rise | delay | 1.253 | S1 rise, A0=0 A1=0 A2=1 A3=0 S0=0 | 0.01 | 0.0005 | 90.27 | 84.62 | 40 |
| mux4_2 | S1_X_positive | rise | transition | 0.004 | S1 rise, A0=0 A1=0 A2=1 A3=0 S0=0 | 1.5 | 0.0005 | 55.18 | 55.19 | 40 |
| xnor3_1 | A_X_negative | fall | delay | 0.139 | A rise, B=0 C=0 | 0.01 | 0.15 | 721.89 | 716.89 | 10 |
| xnor3_1 | A_X_negative | fall | transition | 0.006 | A rise, B=0 C=0 | 0.01 | 0.15 | 643.40 | 643.58 | 10 |
| xnor3_1 | A_X_negative | rise | delay | 0.030 | A fall, B=1 C=1 | 0.01 | 0.0005 | 156.14 | 155.90 | 10 |
| xnor3_1 | A_X_negative | rise | transition | 0.009 | A fall, B=0 C=0 | 0.01 | 0.0005 | 20.26 | 20.28 | 10 |
| xnor3_1 | A_X_positive | fall | delay | 0.131 | A fall, B=1 C=0 | 0.01 | 0.15 | 704.72 | 700.09 | 10 |
| xnor3_1 | A_X_positive | fall | transition | 0.005 | A fall, B=0 C=1 | 0.01 | 0.15 | 642.47 | 642.62 | 10 |
| xnor3_1 | A_X_positive | rise | delay | 0.045 | A rise, B=0 C=1 | 0.01 | 0.0005 | 100.59 | 100.37 | 10 |
| xnor3_1 | A_X_positive | rise | transition | 0.007 | A rise, B=1 C=0 | 0.01 | 0.0005 | 18.92 | 18.93 | 10 |
| xnor3_1 | B_X_negative | fall | delay | 0.154 | B rise, A=0 C=0 | 0.01 | 0.15 | 654.88 | 649.83 | 10 |
| xnor3_1 | B_X_negative | fall | transition | 0.006 | B rise, A=1 C=1 | 0.01 | 0.15 | 643.51 | 643.70 | 10 |
| xnor3_1 | B_X_negative | rise | delay | 0.020 | B fall, A=1 C=1 | 0.01 | 0.0005 | 105.49 | 105.39 | 10 |
| xnor3_1 | B_X_negative | rise | transition | 0.006 | B fall, A=1 C=1 | 0.01 | 0.0005 | 19.14 | 19.15 | 10 |
| xnor3_1 | B_X_positive | fall | delay | 0.135 | B fall, A=0 C=1 | 0.01 | 0.15 | 674.52 | 669.97 | 10 |
| xnor3_1 | B_X_positive | fall | transition | 0.005 | B fall, A=1 C=0 | 0.01 | 0.15 | 643.40 | 643.55 | 10 |
| xnor3_1 | B_X_positive | rise | delay | 0.060 | B rise, A=1 C=0 | 0.01 | 0.0005 | 76.24 | 76.01 | 10 |
| xnor3_1 | B_X_positive | rise | transition | 0.005 | B rise, A=1 C=0 | 0.01 | 0.0005 | 18.76 | 18.75 | 10 |
| xnor3_1 | C_X_negative | fall | delay | 0.157 | C rise, A=0 B=0 | 0.01 | 0.15 | 632.99 | 628.03 | 10 |
| xnor3_1 | C_X_negative | fall | transition | 0.005 | C rise, A=1 B=1 | 0.01 | 0.15 | 643.50 | 643.68 | 10 |
| xnor3_1 | C_X_negative | rise | delay | 0.019 | C fall, A=1 B=1 | 0.01 | 0.0005 | 91.98 | 91.89 | 10 |
| xnor3_1 | C_X_negative | rise | transition | 0.005 | C fall, A=0 B=0 | 1.5 | 0.0005 | 21.35 | 21.34 | 10 |
| xnor3_1 | C_X_positive | fall | delay | 0.145 | C fall, A=0 B=1 | 0.01 | 0.15 | 623.55 | 619.03 | 10 |
| xnor3_1 | C_X_positive | fall | transition | 0.005 | C fall, A=1 B=0 | 0.01 | 0.15 | 643.32 | 643.48 | 10 |
| xnor3_1 | C_X_positive | rise | delay | 0.034 | C rise, A=1 B=0 | 0.01 | 0.0005 | 55.16 | 55.06 | 10 |
| xnor3_1 | C_X_positive | rise | transition | 0.005 | C rise, A=0 B=1 | 1.5 | 0.0005 | 42.08 | 42.07 | 10 |

2360 comparisons in 132 tables. 20 tables pass 1, and the worst share is 2.640.

## Findings of the library

In these tables the two histories differ by more than the allowance. The library keeps the `op` history, because that is the edge that signoff simulates, so a design whose input makes the opposite edge shortly before sees a different edge from the written table.

- a311oi_1 A1_Y_negative rise delay: share 1.867 at 0.01 ns and 0.0005 pF, A1 fall, A2=1 A3=1 B1=0 C1=0, 98.08 ps from the operating point and 88.92 ps after a prior edge
- a311oi_1 A1_Y_negative rise transition: share 1.854 at 1.5 ns and 0.0005 pF, A1 fall, A2=1 A3=1 B1=0 C1=0, 178.29 ps from the operating point and 194.82 ps after a prior edge
- a311oi_1 A2_Y_negative rise delay: share 1.458 at 0.01 ns and 0.0005 pF, A2 fall, A1=1 A3=1 B1=0 C1=0, 126.82 ps from the operating point and 117.57 ps after a prior edge
- a311oi_1 A2_Y_negative rise transition: share 1.320 at 1.5 ns and 0.0005 pF, A2 fall, A1=1 A3=1 B1=0 C1=0, 190.86 ps from the operating point and 203.46 ps after a prior edge
- a311oi_1 A3_Y_negative rise delay: share 1.255 at 0.01 ns and 0.0005 pF, A3 fall, A1=1 A2=1 B1=0 C1=0, 148.13 ps from the operating point and 138.83 ps after a prior edge
- a311oi_1 A3_Y_negative rise transition: share 1.008 at 1.5 ns and 0.0005 pF, A3 fall, A1=1 A2=1 B1=0 C1=0, 204.37 ps from the operating point and 214.67 ps after a prior edge
- fa_2 A_SUM_positive rise delay: share 2.337 at 0.01 ns and 0.0005 pF, A rise, B=0 CIN=0, 96.04 ps from the operating point and 84.82 ps after a prior edge
- fa_2 B_COUT_positive rise delay: share 1.017 at 0.01 ns and 0.0005 pF, B rise, A=0 CIN=1, 98.17 ps from the operating point and 93.18 ps after a prior edge
- fa_2 B_SUM_positive rise delay: share 2.417 at 0.01 ns and 0.0005 pF, B rise, A=0 CIN=0, 89.97 ps from the operating point and 79.10 ps after a prior edge
- fa_2 CIN_SUM_positive fall delay: share 1.210 at 0.01 ns and 0.0005 pF, CIN fall, A=1 B=1, 169.36 ps from the operating point and 159.12 ps after a prior edge
- fa_2 CIN_SUM_positive rise delay: share 2.640 at 0.01 ns and 0.0005 pF, CIN rise, A=0 B=0, 87.12 ps from the operating point and 75.62 ps after a prior edge
- mux2i_1 A0_Y_negative rise transition: share 1.480 at 0.01 ns and 0.0005 pF, A0 fall, A1=0 S=0, 62.84 ps from the operating point and 58.19 ps after a prior edge
- mux2i_1 A1_Y_negative rise transition: share 1.481 at 0.01 ns and 0.0005 pF, A1 fall, A0=0 S=1, 62.87 ps from the operating point and 58.21 ps after a prior edge
- mux4_2 A0_X_positive rise delay: share 2.344 at 0.01 ns and 0.0005 pF, A0 rise, A1=0 A2=1 A3=0 S0=0 S1=0, 124.63 ps from the operating point and 110.02 ps after a prior edge
- mux4_2 A1_X_positive rise delay: share 2.347 at 0.01 ns and 0.0005 pF, A1 rise, A0=0 A2=0 A3=0 S0=1 S1=0, 122.25 ps from the operating point and 107.90 ps after a prior edge
- mux4_2 A2_X_positive rise delay: share 2.391 at 0.01 ns and 0.0005 pF, A2 rise, A0=1 A1=0 A3=0 S0=0 S1=1, 123.02 ps from the operating point and 108.31 ps after a prior edge
- mux4_2 A3_X_positive rise delay: share 2.397 at 0.01 ns and 0.0005 pF, A3 rise, A0=0 A1=1 A2=1 S0=1 S1=1, 120.59 ps from the operating point and 106.14 ps after a prior edge
- mux4_2 S0_X_negative rise delay: share 1.980 at 0.01 ns and 0.0005 pF, S0 fall, A0=0 A1=1 A2=1 A3=0 S1=1, 149.03 ps from the operating point and 134.28 ps after a prior edge
- mux4_2 S0_X_positive rise delay: share 2.130 at 0.01 ns and 0.0005 pF, S0 rise, A0=0 A1=1 A2=0 A3=1 S1=1, 109.34 ps from the operating point and 97.70 ps after a prior edge
- mux4_2 S1_X_positive rise delay: share 1.253 at 0.01 ns and 0.0005 pF, S1 rise, A0=0 A1=0 A2=1 A3=0 S0=0, 90.27 ps from the operating point and 84.62 ps after a prior edge
