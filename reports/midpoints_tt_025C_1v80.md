# Interpolation error at interval midpoints, tt_025C_1v80

Made by `salix midpoints --corner tt_025C_1v80 --cells mux2i_1,ebufn_4` with ngspice-45 on the grids of salix/pincap/grids/tt_025C_1v80.toml. Each midpoint of every interval in each axis, and each cell centre, was run in every sensitising side state, and each table was compared with bilinear interpolation at its own slowest state. The allowance is 5% or 2 ps, whichever is larger; a share above 1 misses it.

| cell | arc | output edge | table | worst share | at slew ns | at load pF | table ps | ngspice ps | points |
|---|---|---|---|---|---|---|---|---|---|
| ebufn_4 | A_Z_positive | fall | delay | 0.395 | 1.1 | 0.01975 | 506.64 | 516.84 | 120 |
| ebufn_4 | A_Z_positive | fall | transition | 0.659 | 0.23 | 0.0038 | 27.85 | 26.53 | 120 |
| ebufn_4 | A_Z_positive | rise | delay | 0.602 | 1.1 | 0.0026 | 205.45 | 211.82 | 120 |
| ebufn_4 | A_Z_positive | rise | transition | 0.340 | 1.5 | 0.01975 | 137.77 | 135.46 | 120 |
| ebufn_4 | TE_B_Z_three_state_disable | fall | delay | 0.677 | 0.0175 | - | 32.99 | 34.34 | 6 |
| ebufn_4 | TE_B_Z_three_state_disable | rise | delay | 0.911 | 1.1 | - | 78.86 | 82.62 | 6 |
| ebufn_4 | TE_B_Z_three_state_enable | fall | delay | 0.372 | 0.23 | 0.00715 | 160.12 | 163.15 | 120 |
| ebufn_4 | TE_B_Z_three_state_enable | fall | transition | 0.352 | 1.1 | 0.00715 | 42.70 | 43.47 | 120 |
| ebufn_4 | TE_B_Z_three_state_enable | rise | delay | 0.761 | 1.1 | 0.01975 | 411.34 | 427.60 | 120 |
| ebufn_4 | TE_B_Z_three_state_enable | rise | transition | 0.447 | 1.1 | 0.15 | 869.34 | 850.32 | 120 |
| mux2i_1 | A0_Y_negative | fall | delay | 0.789 | 0.51 | 0.00935 | 192.84 | 200.76 | 139 |
| mux2i_1 | A0_Y_negative | fall | transition | 0.616 | 0.23 | 0.0215 | 185.87 | 180.32 | 139 |
| mux2i_1 | A0_Y_negative | rise | delay | 0.471 | 0.51 | 0.0041 | 299.85 | 307.09 | 139 |
| mux2i_1 | A0_Y_negative | rise | transition | 0.470 | 0.23 | 0.0005 | 98.60 | 100.97 | 139 |
| mux2i_1 | A1_Y_negative | fall | delay | 0.789 | 0.51 | 0.00935 | 192.84 | 200.75 | 139 |
| mux2i_1 | A1_Y_negative | fall | transition | 0.616 | 0.23 | 0.0215 | 185.86 | 180.31 | 139 |
| mux2i_1 | A1_Y_negative | rise | delay | 0.471 | 0.51 | 0.0041 | 299.86 | 307.10 | 139 |
| mux2i_1 | A1_Y_negative | rise | transition | 0.470 | 0.23 | 0.0005 | 98.58 | 100.95 | 139 |
| mux2i_1 | S_Y_negative | fall | delay | 0.721 | 0.51 | 0.0041 | 129.64 | 134.49 | 139 |
| mux2i_1 | S_Y_negative | fall | transition | 0.399 | 0.51 | 0.05 | 395.18 | 387.45 | 139 |
| mux2i_1 | S_Y_negative | rise | delay | 0.329 | 0.51 | 0.0041 | 298.25 | 303.24 | 139 |
| mux2i_1 | S_Y_negative | rise | transition | 0.390 | 0.1 | 0.0005 | 53.89 | 52.86 | 139 |
| mux2i_1 | S_Y_positive | fall | delay | 0.296 | 0.23 | 0.0008 | 146.58 | 148.79 | 139 |
| mux2i_1 | S_Y_positive | fall | transition | 0.114 | 1.275 | 0.00935 | 88.02 | 87.52 | 139 |
| mux2i_1 | S_Y_positive | rise | delay | 0.347 | 0.51 | 0.0005 | 129.03 | 131.31 | 139 |
| mux2i_1 | S_Y_positive | rise | transition | 0.049 | 0.51 | 0.0005 | 52.55 | 52.42 | 139 |

3196 comparisons; 0 miss the allowance; worst share 0.911.
