# Interpolation error at interval midpoints, tt_025C_1v80

Made by `salix pincap --refine --corner tt_025C_1v80 --jobs 8` with ngspice-45 on the grids of salix/pincap/grids/tt_025C_1v80.toml. Each midpoint of every interval in each axis, and each cell centre, was run in every sensitising side state, and each table was compared with bilinear interpolation at its own slowest state. The allowance is 5% or 2 ps, whichever is larger; a share above 1 misses it.

| cell | arc | output edge | table | worst share | at slew ns | at load pF | table ps | ngspice ps | points |
|---|---|---|---|---|---|---|---|---|---|
| a311oi_1 | A1_Y_negative | fall | delay | 0.594 | 0.23 | 0.00345 | 125.96 | 129.82 | 208 |
| a311oi_1 | A1_Y_negative | fall | transition | 0.523 | 0.1 | 0.00165 | 55.05 | 53.64 | 208 |
| a311oi_1 | A1_Y_negative | rise | delay | 0.263 | 0.23 | 0.00065 | 176.02 | 178.37 | 208 |
| a311oi_1 | A1_Y_negative | rise | transition | 0.286 | 0.23 | 0.001375 | 97.86 | 96.48 | 208 |
| a311oi_1 | A2_Y_negative | fall | delay | 0.491 | 0.23 | 0.0005 | 92.71 | 95.04 | 208 |
| a311oi_1 | A2_Y_negative | fall | transition | 0.428 | 0.1 | 0.001375 | 50.84 | 49.77 | 208 |
| a311oi_1 | A2_Y_negative | rise | delay | 0.206 | 0.23 | 0.0005 | 203.18 | 205.30 | 208 |
| a311oi_1 | A2_Y_negative | rise | transition | 0.309 | 0.23 | 0.0005 | 90.17 | 88.80 | 208 |
| a311oi_1 | A3_Y_negative | fall | delay | 0.367 | 0.23 | 0.0005 | 87.20 | 88.82 | 208 |
| a311oi_1 | A3_Y_negative | fall | transition | 0.274 | 0.1 | 0.00165 | 52.23 | 51.52 | 208 |
| a311oi_1 | A3_Y_negative | rise | delay | 0.118 | 0.9 | 0.0073 | 594.76 | 598.30 | 208 |
| a311oi_1 | A3_Y_negative | rise | transition | 0.286 | 0.23 | 0.0005 | 107.71 | 106.19 | 208 |
| a311oi_1 | B1_Y_negative | fall | delay | 0.730 | 0.23 | 0.0073 | 100.63 | 104.44 | 208 |
| a311oi_1 | B1_Y_negative | fall | transition | 0.608 | 0.23 | 0.0325 | 170.47 | 165.44 | 208 |
| a311oi_1 | B1_Y_negative | rise | delay | 0.160 | 0.9 | 0.0073 | 609.20 | 614.12 | 208 |
| a311oi_1 | B1_Y_negative | rise | transition | 0.303 | 0.23 | 0.0005 | 111.81 | 110.14 | 208 |
| a311oi_1 | C1_Y_negative | fall | delay | 0.916 | 1.3 | 0.00345 | 64.09 | 67.17 | 208 |
| a311oi_1 | C1_Y_negative | fall | transition | 0.627 | 0.23 | 0.0325 | 168.01 | 162.90 | 208 |
| a311oi_1 | C1_Y_negative | rise | delay | 0.240 | 0.9 | 0.0073 | 604.63 | 611.99 | 208 |
| a311oi_1 | C1_Y_negative | rise | transition | 0.480 | 0.23 | 0.0005 | 113.81 | 111.15 | 208 |
| ebufn_4 | A_Z_positive | fall | delay | 0.395 | 1.1 | 0.01975 | 506.64 | 516.84 | 120 |
| ebufn_4 | A_Z_positive | fall | transition | 0.652 | 0.23 | 0.0038 | 27.84 | 26.53 | 120 |
| ebufn_4 | A_Z_positive | rise | delay | 0.602 | 1.1 | 0.0026 | 205.45 | 211.82 | 120 |
| ebufn_4 | A_Z_positive | rise | transition | 0.340 | 1.5 | 0.01975 | 137.77 | 135.46 | 120 |
| ebufn_4 | TE_B_Z_three_state_disable | fall | delay | 0.559 | 0.0175 | - | 33.03 | 34.15 | 6 |
| ebufn_4 | TE_B_Z_three_state_disable | rise | delay | 0.911 | 1.1 | - | 78.86 | 82.62 | 6 |
| ebufn_4 | TE_B_Z_three_state_enable | fall | delay | 0.371 | 0.23 | 0.00715 | 160.12 | 163.15 | 120 |
| ebufn_4 | TE_B_Z_three_state_enable | fall | transition | 0.352 | 1.1 | 0.00715 | 42.70 | 43.47 | 120 |
| ebufn_4 | TE_B_Z_three_state_enable | rise | delay | 0.761 | 1.1 | 0.01975 | 411.34 | 427.60 | 120 |
| ebufn_4 | TE_B_Z_three_state_enable | rise | transition | 0.447 | 1.1 | 0.15 | 869.34 | 850.32 | 120 |
| fa_2 | A_COUT_positive | fall | delay | 0.323 | 1.1 | 0.0235 | 661.75 | 672.62 | 139 |
| fa_2 | A_COUT_positive | fall | transition | 0.270 | 0.415 | 0.0014 | 38.89 | 38.34 | 139 |
| fa_2 | A_COUT_positive | rise | delay | 0.533 | 1.1 | 0.0028 | 291.42 | 299.40 | 139 |
| fa_2 | A_COUT_positive | rise | transition | 0.415 | 1.1 | 0.0028 | 48.17 | 49.19 | 139 |
| fa_2 | A_SUM_negative | fall | delay | 0.334 | 1.1 | 0.0235 | 537.10 | 546.22 | 139 |
| fa_2 | A_SUM_negative | fall | transition | 0.367 | 0.51 | 0.0081 | 55.48 | 56.52 | 139 |
| fa_2 | A_SUM_negative | rise | delay | 0.209 | 1.1 | 0.0081 | 770.34 | 778.48 | 139 |
| fa_2 | A_SUM_negative | rise | transition | 0.148 | 1.5 | 0.0235 | 138.84 | 137.82 | 139 |
| fa_2 | A_SUM_positive | fall | delay | 0.268 | 1.1 | 0.0235 | 698.75 | 708.24 | 139 |
| fa_2 | A_SUM_positive | fall | transition | 0.254 | 1.1 | 0.0081 | 76.25 | 77.23 | 139 |
| fa_2 | A_SUM_positive | rise | delay | 0.498 | 1.1 | 0.0028 | 288.55 | 295.92 | 139 |
| fa_2 | A_SUM_positive | rise | transition | 0.208 | 1.5 | 0.0028 | 54.84 | 55.41 | 139 |
| fa_2 | B_COUT_positive | fall | delay | 0.401 | 1.1 | 0.0235 | 706.60 | 721.05 | 139 |
| fa_2 | B_COUT_positive | fall | transition | 0.487 | 0.415 | 0.0005 | 34.17 | 33.20 | 139 |
| fa_2 | B_COUT_positive | rise | delay | 0.537 | 1.1 | 0.0028 | 316.65 | 325.39 | 139 |
| fa_2 | B_COUT_positive | rise | transition | 0.418 | 1.1 | 0.0028 | 52.60 | 53.72 | 139 |
| fa_2 | B_SUM_negative | fall | delay | 0.373 | 1.1 | 0.0235 | 555.19 | 565.74 | 139 |
| fa_2 | B_SUM_negative | fall | transition | 0.350 | 0.605 | 0.0081 | 54.91 | 55.89 | 139 |
| fa_2 | B_SUM_negative | rise | delay | 0.285 | 1.1 | 0.0028 | 785.44 | 796.80 | 139 |
| fa_2 | B_SUM_negative | rise | transition | 0.162 | 1.1 | 0.0235 | 138.62 | 137.51 | 139 |
| fa_2 | B_SUM_positive | fall | delay | 0.287 | 1.1 | 0.0235 | 741.61 | 752.41 | 139 |
| fa_2 | B_SUM_positive | fall | transition | 0.267 | 0.605 | 0.0028 | 54.88 | 55.62 | 139 |
| fa_2 | B_SUM_positive | rise | delay | 0.512 | 1.1 | 0.0028 | 323.42 | 331.91 | 139 |
| fa_2 | B_SUM_positive | rise | transition | 0.313 | 1.1 | 0.00095 | 41.68 | 42.34 | 139 |
| fa_2 | CIN_COUT_positive | fall | delay | 0.405 | 1.1 | 0.0235 | 692.43 | 706.72 | 139 |
| fa_2 | CIN_COUT_positive | fall | transition | 0.599 | 0.415 | 0.0014 | 39.03 | 37.83 | 139 |
| fa_2 | CIN_COUT_positive | rise | delay | 0.551 | 1.1 | 0.0028 | 306.36 | 315.03 | 139 |
| fa_2 | CIN_COUT_positive | rise | transition | 0.505 | 1.1 | 0.0028 | 59.39 | 60.93 | 139 |
| fa_2 | CIN_SUM_negative | fall | delay | 0.304 | 1.1 | 0.0235 | 549.26 | 557.72 | 139 |
| fa_2 | CIN_SUM_negative | fall | transition | 0.324 | 0.415 | 0.0028 | 38.33 | 38.97 | 139 |
| fa_2 | CIN_SUM_negative | rise | delay | 0.279 | 1.1 | 0.0028 | 775.25 | 786.21 | 139 |
| fa_2 | CIN_SUM_negative | rise | transition | 0.138 | 1.5 | 0.0235 | 138.97 | 138.01 | 139 |
| fa_2 | CIN_SUM_positive | fall | delay | 0.369 | 1.1 | 0.0235 | 750.89 | 764.99 | 139 |
| fa_2 | CIN_SUM_positive | fall | transition | 0.408 | 1.1 | 0.0028 | 66.34 | 67.72 | 139 |
| fa_2 | CIN_SUM_positive | rise | delay | 0.515 | 1.1 | 0.0028 | 337.30 | 346.21 | 139 |
| fa_2 | CIN_SUM_positive | rise | transition | 0.399 | 1.1 | 0.00095 | 44.46 | 45.37 | 139 |
| mux2i_1 | A0_Y_negative | fall | delay | 0.789 | 0.51 | 0.00935 | 192.84 | 200.76 | 139 |
| mux2i_1 | A0_Y_negative | fall | transition | 0.616 | 0.23 | 0.0215 | 185.87 | 180.32 | 139 |
| mux2i_1 | A0_Y_negative | rise | delay | 0.471 | 0.51 | 0.0041 | 299.85 | 307.09 | 139 |
| mux2i_1 | A0_Y_negative | rise | transition | 0.465 | 0.23 | 0.0005 | 98.60 | 100.94 | 139 |
| mux2i_1 | A1_Y_negative | fall | delay | 0.789 | 0.51 | 0.00935 | 192.84 | 200.75 | 139 |
| mux2i_1 | A1_Y_negative | fall | transition | 0.616 | 0.23 | 0.0215 | 185.86 | 180.31 | 139 |
| mux2i_1 | A1_Y_negative | rise | delay | 0.471 | 0.51 | 0.0041 | 299.86 | 307.10 | 139 |
| mux2i_1 | A1_Y_negative | rise | transition | 0.465 | 0.23 | 0.0005 | 98.58 | 100.92 | 139 |
| mux2i_1 | S_Y_negative | fall | delay | 0.721 | 0.51 | 0.0041 | 129.64 | 134.49 | 139 |
| mux2i_1 | S_Y_negative | fall | transition | 0.399 | 0.51 | 0.05 | 395.18 | 387.45 | 139 |
| mux2i_1 | S_Y_negative | rise | delay | 0.329 | 0.51 | 0.0041 | 298.25 | 303.24 | 139 |
| mux2i_1 | S_Y_negative | rise | transition | 0.397 | 0.1 | 0.0005 | 53.91 | 52.86 | 139 |
| mux2i_1 | S_Y_positive | fall | delay | 0.296 | 0.23 | 0.0008 | 146.58 | 148.79 | 139 |
| mux2i_1 | S_Y_positive | fall | transition | 0.114 | 1.275 | 0.00935 | 88.02 | 87.52 | 139 |
| mux2i_1 | S_Y_positive | rise | delay | 0.347 | 0.51 | 0.0005 | 129.03 | 131.31 | 139 |
| mux2i_1 | S_Y_positive | rise | transition | 0.049 | 0.51 | 0.0005 | 52.55 | 52.42 | 139 |
| mux4_2 | A0_X_positive | fall | delay | 0.287 | 1.1 | 0.024 | 720.88 | 731.37 | 120 |
| mux4_2 | A0_X_positive | fall | transition | 0.261 | 0.51 | 0.0015 | 58.15 | 57.40 | 120 |
| mux4_2 | A0_X_positive | rise | delay | 0.478 | 1.1 | 0.00285 | 303.05 | 310.46 | 120 |
| mux4_2 | A0_X_positive | rise | transition | 0.205 | 1.5 | 0.00285 | 53.63 | 54.18 | 120 |
| mux4_2 | A1_X_positive | fall | delay | 0.287 | 1.1 | 0.024 | 721.24 | 731.72 | 120 |
| mux4_2 | A1_X_positive | fall | transition | 0.253 | 0.51 | 0.0015 | 58.16 | 57.44 | 120 |
| mux4_2 | A1_X_positive | rise | delay | 0.479 | 1.1 | 0.00285 | 302.84 | 310.27 | 120 |
| mux4_2 | A1_X_positive | rise | transition | 0.214 | 1.5 | 0.00285 | 53.63 | 54.21 | 120 |
| mux4_2 | A2_X_positive | fall | delay | 0.285 | 1.1 | 0.024 | 721.98 | 732.43 | 120 |
| mux4_2 | A2_X_positive | fall | transition | 0.266 | 0.51 | 0.0005 | 51.98 | 51.29 | 120 |
| mux4_2 | A2_X_positive | rise | delay | 0.482 | 1.1 | 0.00285 | 302.74 | 310.21 | 120 |
| mux4_2 | A2_X_positive | rise | transition | 0.219 | 1.5 | 0.00285 | 53.70 | 54.30 | 120 |
| mux4_2 | A3_X_positive | fall | delay | 0.285 | 1.1 | 0.024 | 722.34 | 732.78 | 120 |
| mux4_2 | A3_X_positive | fall | transition | 0.262 | 0.51 | 0.0005 | 51.98 | 51.31 | 120 |
| mux4_2 | A3_X_positive | rise | delay | 0.483 | 1.1 | 0.00285 | 302.53 | 310.02 | 120 |
| mux4_2 | A3_X_positive | rise | transition | 0.225 | 1.5 | 0.00285 | 53.72 | 54.33 | 120 |
| mux4_2 | S0_X_negative | fall | delay | 0.317 | 1.1 | 0.024 | 460.67 | 468.07 | 120 |
| mux4_2 | S0_X_negative | fall | transition | 0.313 | 0.23 | 0.0081 | 78.34 | 79.58 | 120 |
| mux4_2 | S0_X_negative | rise | delay | 0.251 | 0.23 | 0.0081 | 294.29 | 298.03 | 120 |
| mux4_2 | S0_X_negative | rise | transition | 0.149 | 0.32 | 0.00285 | 37.28 | 37.58 | 120 |
| mux4_2 | S0_X_positive | fall | delay | 0.356 | 1.1 | 0.024 | 792.53 | 806.89 | 120 |
| mux4_2 | S0_X_positive | fall | transition | 0.723 | 0.51 | 0.0005 | 53.49 | 51.62 | 120 |
| mux4_2 | S0_X_positive | rise | delay | 0.588 | 1.1 | 0.00285 | 277.89 | 286.30 | 120 |
| mux4_2 | S0_X_positive | rise | transition | 0.408 | 1.1 | 0.001 | 44.10 | 45.02 | 120 |
| mux4_2 | S1_X_negative | fall | delay | 0.444 | 0.51 | 0.024 | 372.54 | 381.00 | 120 |
| mux4_2 | S1_X_negative | fall | transition | 0.392 | 0.23 | 0.0081 | 75.37 | 76.88 | 120 |
| mux4_2 | S1_X_negative | rise | delay | 0.314 | 0.23 | 0.0081 | 242.01 | 245.88 | 120 |
| mux4_2 | S1_X_negative | rise | transition | 0.177 | 0.7 | 0.00285 | 36.97 | 37.32 | 120 |
| mux4_2 | S1_X_positive | fall | delay | 0.453 | 1.1 | 0.024 | 581.13 | 594.58 | 120 |
| mux4_2 | S1_X_positive | fall | transition | 0.815 | 1.1 | 0.0081 | 112.43 | 117.21 | 120 |
| mux4_2 | S1_X_positive | rise | delay | 0.593 | 1.1 | 0.0081 | 288.81 | 297.64 | 120 |
| mux4_2 | S1_X_positive | rise | transition | 0.473 | 1.1 | 0.00285 | 61.52 | 63.01 | 120 |
| xnor3_1 | A_X_negative | fall | delay | 0.380 | 1.1 | 0.0061 | 343.81 | 350.46 | 120 |
| xnor3_1 | A_X_negative | fall | transition | 0.105 | 1.5 | 0.0009 | 34.99 | 35.20 | 120 |
| xnor3_1 | A_X_negative | rise | delay | 0.260 | 1.1 | 0.00235 | 514.26 | 521.03 | 120 |
| xnor3_1 | A_X_negative | rise | transition | 0.150 | 0.7 | 0.0009 | 25.24 | 25.54 | 120 |
| xnor3_1 | A_X_positive | fall | delay | 0.355 | 1.1 | 0.00235 | 561.53 | 571.69 | 120 |
| xnor3_1 | A_X_positive | fall | transition | 0.381 | 1.5 | 0.0061 | 86.22 | 84.61 | 120 |
| xnor3_1 | A_X_positive | rise | delay | 0.532 | 1.1 | 0.00235 | 280.92 | 288.60 | 120 |
| xnor3_1 | A_X_positive | rise | transition | 0.216 | 1.5 | 0.0009 | 41.14 | 41.59 | 120 |
| xnor3_1 | B_X_negative | fall | delay | 0.438 | 0.23 | 0.0009 | 188.30 | 192.51 | 120 |
| xnor3_1 | B_X_negative | fall | transition | 0.269 | 0.23 | 0.0005 | 30.30 | 29.77 | 120 |
| xnor3_1 | B_X_negative | rise | delay | 0.273 | 0.23 | 0.00235 | 225.01 | 228.13 | 120 |
| xnor3_1 | B_X_negative | rise | transition | 0.169 | 0.23 | 0.0009 | 24.81 | 25.15 | 120 |
| xnor3_1 | B_X_positive | fall | delay | 0.357 | 1.1 | 0.0061 | 549.74 | 559.73 | 120 |
| xnor3_1 | B_X_positive | fall | transition | 0.592 | 1.1 | 0.0009 | 58.89 | 60.69 | 120 |
| xnor3_1 | B_X_positive | rise | delay | 0.659 | 1.1 | 0.00235 | 211.13 | 218.32 | 120 |
| xnor3_1 | B_X_positive | rise | transition | 0.327 | 1.1 | 0.0009 | 39.22 | 39.87 | 120 |
| xnor3_1 | C_X_negative | fall | delay | 0.591 | 0.23 | 0.0005 | 156.83 | 161.61 | 120 |
| xnor3_1 | C_X_negative | fall | transition | 0.636 | 0.23 | 0.0013 | 29.99 | 28.72 | 120 |
| xnor3_1 | C_X_negative | rise | delay | 0.299 | 0.51 | 0.00235 | 280.61 | 284.87 | 120 |
| xnor3_1 | C_X_negative | rise | transition | 0.148 | 0.32 | 0.0009 | 24.48 | 24.77 | 120 |
| xnor3_1 | C_X_positive | fall | delay | 0.388 | 0.51 | 0.00235 | 276.39 | 281.85 | 120 |
| xnor3_1 | C_X_positive | fall | transition | 0.729 | 1.1 | 0.00235 | 58.16 | 60.36 | 120 |
| xnor3_1 | C_X_positive | rise | delay | 0.806 | 1.1 | 0.00235 | 139.84 | 145.71 | 120 |
| xnor3_1 | C_X_positive | rise | transition | 0.506 | 1.1 | 0.0009 | 41.28 | 42.35 | 120 |

19080 comparisons; 0 miss the allowance; worst share 0.916.

## Points added

- mux2i_1: none; every midpoint passed on the grid that this run started from.
- mux4_2: none; every midpoint passed on the grid that this run started from.
- xnor3_1: none; every midpoint passed on the grid that this run started from.
- fa_2: slew 0.51 ns.
- a311oi_1: none; every midpoint passed on the grid that this run started from.
- ebufn_4: none; every midpoint passed on the grid that this run started from.

## Tables left out after 3 added points per axis

None.
