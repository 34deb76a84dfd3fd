# Timing tables in both input histories, tt_025C_1v80

Made by `salix histories --corner tt_025C_1v80 --jobs 4` with ngspice-45 on the grids of salix/pincap/grids/tt_025C_1v80.toml, in 2360 table runs. It simulated 2360 transients in 33 ngspice processes, took 0 runs from the cache and ran for 327 s.

Every sensitising side state of every combinational arc was run at the screening points of its grid, the four corners and the centre, in two histories. In `op` the run starts from the DC operating point, as every table run of the library does and as signoff simulates the edge. In `prior_edge` the related pin first makes the opposite edge at the same slew, and the measured edge starts after the time that a table run leaves after its ramp (1 ns plus 4 ns times the load's share of the grid's greatest load), so that the output's opposite transition has finished. Each prior-edge run echoes the related pin's level before its first edge and the output's level when the measured edge starts, and fails if either is off.

The share is the difference between the histories divided by 5% of the `op` value or 2 ps, whichever is larger. Each row holds the largest share of one table over its side states and screening points, and where it occurs.

Not run: ebufn_4 TE_B_Z_three_state_disable, ebufn_4 TE_B_Z_three_state_enable. After a prior edge of the enable pin the three-state output keeps the level it was driven to, so the enable edge from the other rail that the library describes does not occur in that history. The disable arc is left out with it, so neither three-state table is covered here.

| cell | arc | output edge | table | worst share | case | at slew ns | at load pF | op ps | prior_edge ps | points |
|---|---|---|---|---|---|---|---|---|---|---|
| a311oi_1 | A1_Y_negative | fall | delay | 0.059 | A1 rise, A2=1 A3=1 B1=0 C1=0 | 0.01 | 0.044 | 395.83 | 394.66 | 5 |
| a311oi_1 | A1_Y_negative | fall | transition | 0.002 | A1 rise, A2=1 A3=1 B1=0 C1=0 | 1.5 | 0.044 | 698.56 | 698.63 | 5 |
| a311oi_1 | A1_Y_negative | rise | delay | 1.737 | A1 fall, A2=1 A3=1 B1=0 C1=0 | 0.01 | 0.0005 | 147.39 | 134.59 | 5 |
| a311oi_1 | A1_Y_negative | rise | transition | 2.013 | A1 fall, A2=1 A3=1 B1=0 C1=0 | 1.5 | 0.0005 | 208.89 | 229.91 | 5 |
| a311oi_1 | A2_Y_negative | fall | delay | 0.412 | A2 rise, A1=1 A3=1 B1=0 C1=0 | 0.01 | 0.0005 | 57.10 | 55.93 | 5 |
| a311oi_1 | A2_Y_negative | fall | transition | 0.185 | A2 rise, A1=1 A3=1 B1=0 C1=0 | 1.5 | 0.0005 | 198.77 | 200.61 | 5 |
| a311oi_1 | A2_Y_negative | rise | delay | 1.446 | A2 fall, A1=1 A3=1 B1=0 C1=0 | 0.01 | 0.0005 | 177.75 | 164.90 | 5 |
| a311oi_1 | A2_Y_negative | rise | transition | 1.487 | A2 fall, A1=1 A3=1 B1=0 C1=0 | 1.5 | 0.0005 | 226.71 | 243.57 | 5 |
| a311oi_1 | A3_Y_negative | fall | delay | 0.723 | A3 rise, A1=1 A2=1 B1=0 C1=0 | 0.01 | 0.0005 | 60.49 | 58.31 | 5 |
| a311oi_1 | A3_Y_negative | fall | transition | 0.523 | A3 rise, A1=1 A2=1 B1=0 C1=0 | 1.5 | 0.0005 | 177.17 | 181.80 | 5 |
| a311oi_1 | A3_Y_negative | rise | delay | 1.276 | A3 fall, A1=1 A2=1 B1=0 C1=0 | 0.01 | 0.0005 | 202.91 | 189.97 | 5 |
| a311oi_1 | A3_Y_negative | rise | transition | 1.154 | A3 fall, A1=1 A2=1 B1=0 C1=0 | 1.5 | 0.0005 | 244.40 | 258.50 | 5 |
| a311oi_1 | B1_Y_negative | fall | delay | 0.272 | B1 rise, A1=1 A2=1 A3=0 C1=0 | 1.5 | 0.0005 | 61.26 | 60.43 | 35 |
| a311oi_1 | B1_Y_negative | fall | transition | 0.733 | B1 rise, A1=1 A2=1 A3=0 C1=0 | 1.5 | 0.0005 | 227.50 | 219.16 | 35 |
| a311oi_1 | B1_Y_negative | rise | delay | 0.738 | B1 fall, A1=0 A2=1 A3=1 C1=0 | 0.01 | 0.0005 | 120.76 | 116.31 | 35 |
| a311oi_1 | B1_Y_negative | rise | transition | 0.269 | B1 fall, A1=0 A2=0 A3=0 C1=0 | 0.32 | 0.0022 | 136.55 | 138.38 | 35 |
| a311oi_1 | C1_Y_negative | fall | delay | 0.547 | C1 rise, A1=1 A2=1 A3=0 B1=0 | 1.5 | 0.0005 | 10.33 | 9.24 | 35 |
| a311oi_1 | C1_Y_negative | fall | transition | 0.771 | C1 rise, A1=1 A2=1 A3=0 B1=0 | 1.5 | 0.0005 | 238.79 | 229.58 | 35 |
| a311oi_1 | C1_Y_negative | rise | delay | 0.001 | C1 fall, A1=0 A2=1 A3=1 B1=0 | 0.01 | 0.0005 | 82.83 | 82.83 | 35 |
| a311oi_1 | C1_Y_negative | rise | transition | 0.002 | C1 fall, A1=0 A2=0 A3=0 B1=0 | 0.01 | 0.0005 | 77.75 | 77.74 | 35 |
| ebufn_4 | A_Z_positive | fall | delay | 0.007 | A fall, TE_B=0 | 0.01 | 0.22 | 448.17 | 448.02 | 5 |
| ebufn_4 | A_Z_positive | fall | transition | 0.003 | A fall, TE_B=0 | 1.5 | 0.0005 | 63.54 | 63.53 | 5 |
| ebufn_4 | A_Z_positive | rise | delay | 0.000 | A rise, TE_B=0 | 0.14 | 0.0105 | 176.36 | 176.36 | 5 |
| ebufn_4 | A_Z_positive | rise | transition | 0.001 | A rise, TE_B=0 | 0.01 | 0.0005 | 33.44 | 33.44 | 5 |
| fa_2 | A_COUT_positive | fall | delay | 0.339 | A fall, B=1 CIN=0 | 0.01 | 0.0005 | 335.57 | 329.88 | 10 |
| fa_2 | A_COUT_positive | fall | transition | 0.153 | A fall, B=1 CIN=0 | 1.5 | 0.0005 | 63.91 | 64.40 | 10 |
| fa_2 | A_COUT_positive | rise | delay | 0.266 | A rise, B=0 CIN=1 | 0.01 | 0.0005 | 161.72 | 159.57 | 10 |
| fa_2 | A_COUT_positive | rise | transition | 0.115 | A rise, B=0 CIN=1 | 1.5 | 0.0005 | 52.11 | 52.41 | 10 |
| fa_2 | A_SUM_negative | fall | delay | 0.123 | A rise, B=1 CIN=0 | 0.01 | 0.29 | 948.64 | 942.79 | 10 |
| fa_2 | A_SUM_negative | fall | transition | 0.378 | A rise, B=1 CIN=0 | 0.32 | 0.012 | 83.28 | 81.71 | 10 |
| fa_2 | A_SUM_negative | rise | delay | 0.209 | A fall, B=1 CIN=0 | 0.01 | 0.0005 | 551.45 | 545.70 | 10 |
| fa_2 | A_SUM_negative | rise | transition | 0.255 | A fall, B=0 CIN=1 | 1.5 | 0.0005 | 40.04 | 39.53 | 10 |
| fa_2 | A_SUM_positive | fall | delay | 0.503 | A fall, B=1 CIN=1 | 0.01 | 0.0005 | 273.09 | 266.21 | 10 |
| fa_2 | A_SUM_positive | fall | transition | 0.222 | A fall, B=1 CIN=1 | 1.5 | 0.0005 | 60.44 | 61.11 | 10 |
| fa_2 | A_SUM_positive | rise | delay | 0.681 | A rise, B=0 CIN=0 | 0.01 | 0.0005 | 129.41 | 125.00 | 10 |
| fa_2 | A_SUM_positive | rise | transition | 0.157 | A rise, B=0 CIN=0 | 1.5 | 0.0005 | 50.87 | 51.27 | 10 |
| fa_2 | B_COUT_positive | fall | delay | 0.968 | B fall, A=1 CIN=0 | 0.01 | 0.0005 | 284.05 | 270.29 | 10 |
| fa_2 | B_COUT_positive | fall | transition | 0.197 | B fall, A=1 CIN=0 | 1.5 | 0.0005 | 62.81 | 63.43 | 10 |
| fa_2 | B_COUT_positive | rise | delay | 0.580 | B rise, A=0 CIN=1 | 0.01 | 0.0005 | 143.91 | 139.73 | 10 |
| fa_2 | B_COUT_positive | rise | transition | 0.141 | B rise, A=0 CIN=1 | 1.5 | 0.0005 | 54.03 | 54.41 | 10 |
| fa_2 | B_SUM_negative | fall | delay | 0.365 | B rise, A=0 CIN=1 | 0.01 | 0.0005 | 392.70 | 385.53 | 10 |
| fa_2 | B_SUM_negative | fall | transition | 0.303 | B rise, A=1 CIN=0 | 0.32 | 0.012 | 82.35 | 81.10 | 10 |
| fa_2 | B_SUM_negative | rise | delay | 0.659 | B fall, A=1 CIN=0 | 0.01 | 0.0005 | 515.30 | 498.33 | 10 |
| fa_2 | B_SUM_negative | rise | transition | 0.065 | B fall, A=1 CIN=0 | 0.01 | 0.0005 | 35.60 | 35.73 | 10 |
| fa_2 | B_SUM_positive | fall | delay | 0.671 | B fall, A=1 CIN=1 | 0.01 | 0.0005 | 256.75 | 248.13 | 10 |
| fa_2 | B_SUM_positive | fall | transition | 0.245 | B fall, A=1 CIN=1 | 1.5 | 0.0005 | 60.34 | 61.08 | 10 |
| fa_2 | B_SUM_positive | rise | delay | 0.957 | B rise, A=0 CIN=0 | 0.01 | 0.0005 | 127.28 | 121.19 | 10 |
| fa_2 | B_SUM_positive | rise | transition | 0.174 | B rise, A=0 CIN=0 | 1.5 | 0.0005 | 51.61 | 52.06 | 10 |
| fa_2 | CIN_COUT_positive | fall | delay | 0.095 | CIN fall, A=1 B=0 | 0.01 | 0.29 | 891.92 | 887.68 | 10 |
| fa_2 | CIN_COUT_positive | fall | transition | 0.313 | CIN fall, A=1 B=0 | 0.32 | 0.012 | 93.65 | 92.19 | 10 |
| fa_2 | CIN_COUT_positive | rise | delay | 0.196 | CIN rise, A=0 B=1 | 0.01 | 0.0005 | 139.86 | 138.49 | 10 |
| fa_2 | CIN_COUT_positive | rise | transition | 0.264 | CIN rise, A=0 B=1 | 0.01 | 0.0005 | 34.18 | 33.65 | 10 |
| fa_2 | CIN_SUM_negative | fall | delay | 0.540 | CIN rise, A=0 B=1 | 0.01 | 0.0005 | 389.03 | 378.52 | 10 |
| fa_2 | CIN_SUM_negative | fall | transition | 0.032 | CIN rise, A=0 B=1 | 1.5 | 0.0005 | 43.60 | 43.67 | 10 |
| fa_2 | CIN_SUM_negative | rise | delay | 0.467 | CIN fall, A=1 B=0 | 0.01 | 0.0005 | 504.37 | 492.60 | 10 |
| fa_2 | CIN_SUM_negative | rise | transition | 0.188 | CIN fall, A=1 B=0 | 0.01 | 0.0005 | 35.83 | 36.21 | 10 |
| fa_2 | CIN_SUM_positive | fall | delay | 1.579 | CIN fall, A=1 B=1 | 0.01 | 0.0005 | 232.35 | 214.00 | 10 |
| fa_2 | CIN_SUM_positive | fall | transition | 0.313 | CIN fall, A=1 B=1 | 1.5 | 0.0005 | 59.98 | 60.92 | 10 |
| fa_2 | CIN_SUM_positive | rise | delay | 1.630 | CIN rise, A=0 B=0 | 0.01 | 0.0005 | 122.99 | 112.97 | 10 |
| fa_2 | CIN_SUM_positive | rise | transition | 0.274 | CIN rise, A=0 B=0 | 0.01 | 0.0005 | 31.10 | 30.55 | 10 |
| mux2i_1 | A0_Y_negative | fall | delay | 0.691 | A0 rise, A1=1 S=0 | 1.5 | 0.0005 | 20.26 | 18.88 | 10 |
| mux2i_1 | A0_Y_negative | fall | transition | 1.459 | A0 rise, A1=1 S=0 | 0.01 | 0.0005 | 29.95 | 27.03 | 10 |
| mux2i_1 | A0_Y_negative | rise | delay | 0.127 | A0 fall, A1=0 S=0 | 0.01 | 0.0005 | 50.82 | 50.50 | 10 |
| mux2i_1 | A0_Y_negative | rise | transition | 1.543 | A0 fall, A1=0 S=0 | 0.01 | 0.0005 | 84.80 | 78.26 | 10 |
| mux2i_1 | A1_Y_negative | fall | delay | 0.671 | A1 rise, A0=1 S=1 | 1.5 | 0.0005 | 21.08 | 19.74 | 10 |
| mux2i_1 | A1_Y_negative | fall | transition | 1.427 | A1 rise, A0=1 S=1 | 0.01 | 0.0005 | 29.85 | 27.00 | 10 |
| mux2i_1 | A1_Y_negative | rise | delay | 0.135 | A1 fall, A0=0 S=1 | 0.01 | 0.0005 | 54.42 | 54.05 | 10 |
| mux2i_1 | A1_Y_negative | rise | transition | 3.092 | A1 fall, A0=0 S=1 | 0.01 | 0.0005 | 101.89 | 86.14 | 10 |
| mux2i_1 | S_Y_negative | fall | delay | 0.942 | S rise, A0=0 A1=1 | 1.5 | 0.0005 | 108.31 | 103.21 | 5 |
| mux2i_1 | S_Y_negative | fall | transition | 0.516 | S rise, A0=0 A1=1 | 1.5 | 0.0005 | 153.42 | 157.38 | 5 |
| mux2i_1 | S_Y_negative | rise | delay | 1.232 | S fall, A0=0 A1=1 | 0.01 | 0.0005 | 95.74 | 89.84 | 5 |
| mux2i_1 | S_Y_negative | rise | transition | 0.912 | S fall, A0=0 A1=1 | 1.5 | 0.0005 | 203.62 | 212.90 | 5 |
| mux2i_1 | S_Y_positive | fall | delay | 0.388 | S fall, A0=1 A1=0 | 0.01 | 0.0005 | 90.14 | 88.39 | 5 |
| mux2i_1 | S_Y_positive | fall | transition | 0.563 | S fall, A0=1 A1=0 | 1.5 | 0.0005 | 42.29 | 43.48 | 5 |
| mux2i_1 | S_Y_positive | rise | delay | 0.411 | S rise, A0=1 A1=0 | 0.01 | 0.0005 | 119.23 | 116.78 | 5 |
| mux2i_1 | S_Y_positive | rise | transition | 0.121 | S rise, A0=1 A1=0 | 1.5 | 0.0005 | 79.30 | 79.78 | 5 |
| mux4_2 | A0_X_positive | fall | delay | 0.113 | A0 fall, A1=0 A2=0 A3=0 S0=0 S1=0 | 0.32 | 0.012 | 618.70 | 615.19 | 40 |
| mux4_2 | A0_X_positive | fall | transition | 0.039 | A0 fall, A1=1 A2=1 A3=0 S0=0 S1=0 | 1.5 | 0.0005 | 91.86 | 92.04 | 40 |
| mux4_2 | A0_X_positive | rise | delay | 0.816 | A0 rise, A1=1 A2=1 A3=1 S0=0 S1=0 | 0.01 | 0.0005 | 187.32 | 179.68 | 40 |
| mux4_2 | A0_X_positive | rise | transition | 0.070 | A0 rise, A1=1 A2=0 A3=0 S0=0 S1=0 | 1.5 | 0.0005 | 48.73 | 48.90 | 40 |
| mux4_2 | A1_X_positive | fall | delay | 0.131 | A1 fall, A0=1 A2=0 A3=1 S0=1 S1=0 | 0.32 | 0.012 | 623.66 | 619.57 | 40 |
| mux4_2 | A1_X_positive | fall | transition | 0.041 | A1 fall, A0=0 A2=0 A3=0 S0=1 S1=0 | 1.5 | 0.0005 | 91.79 | 91.98 | 40 |
| mux4_2 | A1_X_positive | rise | delay | 0.812 | A1 rise, A0=0 A2=0 A3=0 S0=1 S1=0 | 0.01 | 0.0005 | 185.00 | 177.49 | 40 |
| mux4_2 | A1_X_positive | rise | transition | 0.049 | A1 rise, A0=1 A2=0 A3=0 S0=1 S1=0 | 1.5 | 0.0005 | 48.66 | 48.78 | 40 |
| mux4_2 | A2_X_positive | fall | delay | 0.112 | A2 fall, A0=0 A1=0 A3=1 S0=0 S1=1 | 0.32 | 0.012 | 630.74 | 627.20 | 40 |
| mux4_2 | A2_X_positive | fall | transition | 0.028 | A2 fall, A0=1 A1=0 A3=0 S0=0 S1=1 | 1.5 | 0.0005 | 94.13 | 94.26 | 40 |
| mux4_2 | A2_X_positive | rise | delay | 0.923 | A2 rise, A0=0 A1=1 A3=1 S0=0 S1=1 | 0.01 | 0.0005 | 188.27 | 179.58 | 40 |
| mux4_2 | A2_X_positive | rise | transition | 0.016 | A2 rise, A0=0 A1=0 A3=1 S0=0 S1=1 | 1.5 | 0.0005 | 48.97 | 48.93 | 40 |
| mux4_2 | A3_X_positive | fall | delay | 0.146 | A3 fall, A0=1 A1=0 A2=0 S0=1 S1=1 | 0.32 | 0.012 | 637.61 | 632.97 | 40 |
| mux4_2 | A3_X_positive | fall | transition | 0.043 | A3 fall, A0=0 A1=1 A2=0 S0=1 S1=1 | 1.5 | 0.0005 | 93.96 | 94.16 | 40 |
| mux4_2 | A3_X_positive | rise | delay | 0.910 | A3 rise, A0=0 A1=0 A2=0 S0=1 S1=1 | 0.01 | 0.0005 | 185.92 | 177.46 | 40 |
| mux4_2 | A3_X_positive | rise | transition | 0.049 | A3 rise, A0=0 A1=1 A2=0 S0=1 S1=1 | 1.5 | 0.0005 | 48.80 | 48.92 | 40 |
| mux4_2 | S0_X_negative | fall | delay | 0.341 | S0 rise, A0=1 A1=0 A2=0 A3=1 S1=0 | 0.01 | 0.0005 | 477.61 | 469.47 | 40 |
| mux4_2 | S0_X_negative | fall | transition | 0.015 | S0 rise, A0=1 A1=0 A2=1 A3=0 S1=1 | 0.01 | 0.3 | 695.53 | 696.05 | 40 |
| mux4_2 | S0_X_negative | rise | delay | 0.791 | S0 fall, A0=0 A1=1 A2=1 A3=0 S1=1 | 0.01 | 0.0005 | 303.41 | 291.41 | 40 |
| mux4_2 | S0_X_negative | rise | transition | 0.100 | S0 fall, A0=1 A1=0 A2=0 A3=0 S1=0 | 1.5 | 0.0005 | 36.38 | 36.58 | 40 |
| mux4_2 | S0_X_positive | fall | delay | 1.040 | S0 fall, A0=0 A1=1 A2=0 A3=1 S1=0 | 0.01 | 0.0005 | 353.53 | 335.15 | 40 |
| mux4_2 | S0_X_positive | fall | transition | 0.711 | S0 fall, A0=0 A1=1 A2=0 A3=1 S1=0 | 1.5 | 0.0005 | 109.15 | 113.03 | 40 |
| mux4_2 | S0_X_positive | rise | delay | 1.075 | S0 rise, A0=1 A1=0 A2=0 A3=1 S1=1 | 0.01 | 0.0005 | 164.80 | 155.94 | 40 |
| mux4_2 | S0_X_positive | rise | transition | 0.202 | S0 rise, A0=0 A1=1 A2=1 A3=0 S1=0 | 1.5 | 0.0005 | 61.41 | 60.79 | 40 |
| mux4_2 | S1_X_negative | fall | delay | 0.061 | S1 rise, A0=1 A1=1 A2=1 A3=0 S0=1 | 0.01 | 0.3 | 929.97 | 927.15 | 40 |
| mux4_2 | S1_X_negative | fall | transition | 0.017 | S1 rise, A0=1 A1=1 A2=0 A3=0 S0=1 | 0.01 | 0.3 | 695.42 | 696.00 | 40 |
| mux4_2 | S1_X_negative | rise | delay | 0.159 | S1 fall, A0=1 A1=0 A2=0 A3=0 S0=0 | 0.01 | 0.0005 | 169.65 | 168.30 | 40 |
| mux4_2 | S1_X_negative | rise | transition | 0.014 | S1 fall, A0=0 A1=1 A2=0 A3=0 S0=1 | 0.01 | 0.0005 | 34.76 | 34.73 | 40 |
| mux4_2 | S1_X_positive | fall | delay | 0.054 | S1 fall, A0=1 A1=0 A2=0 A3=1 S0=1 | 0.01 | 0.3 | 930.66 | 928.15 | 40 |
| mux4_2 | S1_X_positive | fall | transition | 0.014 | S1 fall, A0=0 A1=1 A2=1 A3=0 S0=0 | 0.01 | 0.3 | 692.67 | 693.16 | 40 |
| mux4_2 | S1_X_positive | rise | delay | 0.357 | S1 rise, A0=0 A1=0 A2=1 A3=0 S0=0 | 0.01 | 0.0005 | 122.84 | 120.65 | 40 |
| mux4_2 | S1_X_positive | rise | transition | 0.010 | S1 rise, A0=0 A1=0 A2=1 A3=0 S0=0 | 0.01 | 0.0005 | 34.90 | 34.88 | 40 |
| xnor3_1 | A_X_negative | fall | delay | 0.057 | A rise, B=0 C=0 | 0.01 | 0.15 | 925.76 | 923.13 | 10 |
| xnor3_1 | A_X_negative | fall | transition | 0.009 | A rise, B=1 C=1 | 0.01 | 0.15 | 660.80 | 661.10 | 10 |
| xnor3_1 | A_X_negative | rise | delay | 0.014 | A fall, B=0 C=0 | 0.01 | 0.0005 | 307.91 | 307.69 | 10 |
| xnor3_1 | A_X_negative | rise | transition | 0.007 | A fall, B=1 C=1 | 0.01 | 0.0005 | 33.89 | 33.90 | 10 |
| xnor3_1 | A_X_positive | fall | delay | 0.052 | A fall, B=1 C=0 | 0.01 | 0.15 | 877.22 | 874.92 | 10 |
| xnor3_1 | A_X_positive | fall | transition | 0.007 | A fall, B=0 C=1 | 0.01 | 0.15 | 657.69 | 657.93 | 10 |
| xnor3_1 | A_X_positive | rise | delay | 0.018 | A rise, B=0 C=1 | 0.01 | 0.0005 | 172.80 | 172.65 | 10 |
| xnor3_1 | A_X_positive | rise | transition | 0.003 | A rise, B=1 C=0 | 0.01 | 0.0005 | 34.08 | 34.07 | 10 |
| xnor3_1 | B_X_negative | fall | delay | 0.068 | B rise, A=0 C=0 | 0.01 | 0.15 | 789.56 | 786.88 | 10 |
| xnor3_1 | B_X_negative | fall | transition | 0.009 | B rise, A=1 C=1 | 0.01 | 0.15 | 660.81 | 661.10 | 10 |
| xnor3_1 | B_X_negative | rise | delay | 0.007 | B fall, A=1 C=1 | 0.01 | 0.0005 | 186.87 | 186.81 | 10 |
| xnor3_1 | B_X_negative | rise | transition | 0.005 | B fall, A=0 C=0 | 1.5 | 0.0005 | 37.59 | 37.58 | 10 |
| xnor3_1 | B_X_positive | fall | delay | 0.056 | B fall, A=0 C=1 | 0.01 | 0.15 | 815.69 | 813.42 | 10 |
| xnor3_1 | B_X_positive | fall | transition | 0.007 | B fall, A=1 C=0 | 0.01 | 0.15 | 661.11 | 661.36 | 10 |
| xnor3_1 | B_X_positive | rise | delay | 0.030 | B rise, A=1 C=0 | 0.01 | 0.0005 | 128.62 | 128.43 | 10 |
| xnor3_1 | B_X_positive | rise | transition | 0.006 | B rise, A=1 C=0 | 0.01 | 0.0005 | 33.61 | 33.60 | 10 |
| xnor3_1 | C_X_negative | fall | delay | 0.072 | C rise, A=0 B=0 | 0.01 | 0.15 | 710.68 | 708.13 | 10 |
| xnor3_1 | C_X_negative | fall | transition | 0.008 | C rise, A=1 B=1 | 0.01 | 0.15 | 660.58 | 660.85 | 10 |
| xnor3_1 | C_X_negative | rise | delay | 0.004 | C fall, A=1 B=1 | 0.01 | 0.0005 | 141.44 | 141.41 | 10 |
| xnor3_1 | C_X_negative | rise | transition | 0.005 | C fall, A=1 B=1 | 1.5 | 0.0005 | 33.29 | 33.30 | 10 |
| xnor3_1 | C_X_positive | fall | delay | 0.064 | C fall, A=0 B=1 | 0.01 | 0.15 | 688.30 | 686.09 | 10 |
| xnor3_1 | C_X_positive | fall | transition | 0.007 | C fall, A=1 B=0 | 0.01 | 0.15 | 659.97 | 660.20 | 10 |
| xnor3_1 | C_X_positive | rise | delay | 0.009 | C rise, A=1 B=0 | 0.01 | 0.0005 | 79.62 | 79.59 | 10 |
| xnor3_1 | C_X_positive | rise | transition | 0.004 | C rise, A=0 B=1 | 0.01 | 0.0005 | 31.83 | 31.82 | 10 |

2360 comparisons in 132 tables. 15 tables pass 1, and the worst share is 3.092.

## Findings of the library

In these tables the two histories differ by more than the allowance. The library keeps the `op` history, because that is the edge that signoff simulates, so a design whose input makes the opposite edge shortly before sees a different edge from the written table.

- a311oi_1 A1_Y_negative rise delay: share 1.737 at 0.01 ns and 0.0005 pF, A1 fall, A2=1 A3=1 B1=0 C1=0, 147.39 ps from the operating point and 134.59 ps after a prior edge
- a311oi_1 A1_Y_negative rise transition: share 2.013 at 1.5 ns and 0.0005 pF, A1 fall, A2=1 A3=1 B1=0 C1=0, 208.89 ps from the operating point and 229.91 ps after a prior edge
- a311oi_1 A2_Y_negative rise delay: share 1.446 at 0.01 ns and 0.0005 pF, A2 fall, A1=1 A3=1 B1=0 C1=0, 177.75 ps from the operating point and 164.90 ps after a prior edge
- a311oi_1 A2_Y_negative rise transition: share 1.487 at 1.5 ns and 0.0005 pF, A2 fall, A1=1 A3=1 B1=0 C1=0, 226.71 ps from the operating point and 243.57 ps after a prior edge
- a311oi_1 A3_Y_negative rise delay: share 1.276 at 0.01 ns and 0.0005 pF, A3 fall, A1=1 A2=1 B1=0 C1=0, 202.91 ps from the operating point and 189.97 ps after a prior edge
- a311oi_1 A3_Y_negative rise transition: share 1.154 at 1.5 ns and 0.0005 pF, A3 fall, A1=1 A2=1 B1=0 C1=0, 244.40 ps from the operating point and 258.50 ps after a prior edge
- fa_2 CIN_SUM_positive fall delay: share 1.579 at 0.01 ns and 0.0005 pF, CIN fall, A=1 B=1, 232.35 ps from the operating point and 214.00 ps after a prior edge
- fa_2 CIN_SUM_positive rise delay: share 1.630 at 0.01 ns and 0.0005 pF, CIN rise, A=0 B=0, 122.99 ps from the operating point and 112.97 ps after a prior edge
- mux2i_1 A0_Y_negative fall transition: share 1.459 at 0.01 ns and 0.0005 pF, A0 rise, A1=1 S=0, 29.95 ps from the operating point and 27.03 ps after a prior edge
- mux2i_1 A0_Y_negative rise transition: share 1.543 at 0.01 ns and 0.0005 pF, A0 fall, A1=0 S=0, 84.80 ps from the operating point and 78.26 ps after a prior edge
- mux2i_1 A1_Y_negative fall transition: share 1.427 at 0.01 ns and 0.0005 pF, A1 rise, A0=1 S=1, 29.85 ps from the operating point and 27.00 ps after a prior edge
- mux2i_1 A1_Y_negative rise transition: share 3.092 at 0.01 ns and 0.0005 pF, A1 fall, A0=0 S=1, 101.89 ps from the operating point and 86.14 ps after a prior edge
- mux2i_1 S_Y_negative rise delay: share 1.232 at 0.01 ns and 0.0005 pF, S fall, A0=0 A1=1, 95.74 ps from the operating point and 89.84 ps after a prior edge
- mux4_2 S0_X_positive fall delay: share 1.040 at 0.01 ns and 0.0005 pF, S0 fall, A0=0 A1=1 A2=0 A3=1 S1=0, 353.53 ps from the operating point and 335.15 ps after a prior edge
- mux4_2 S0_X_positive rise delay: share 1.075 at 0.01 ns and 0.0005 pF, S0 rise, A0=1 A1=0 A2=0 A3=1 S1=1, 164.80 ps from the operating point and 155.94 ps after a prior edge
