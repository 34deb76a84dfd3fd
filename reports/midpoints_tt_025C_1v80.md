# Interpolation error at interval midpoints, tt_025C_1v80

Made by `salix pincap --refine --corner tt_025C_1v80 --jobs 8` with ngspice-45 on the Magic C-only extractions of the kit layouts and the grids of salix/pincap/grids/tt_025C_1v80.toml. Each midpoint of every interval in each axis, and each cell centre, was run in every sensitising side state, and each table was compared with bilinear interpolation at its own slowest state. The allowance is 5% or 2 ps, whichever is larger; a share above 1 misses it.

| cell | arc | output edge | table | worst share | at slew ns | at load pF | table ps | ngspice ps | points |
|---|---|---|---|---|---|---|---|---|---|
| a311oi_1 | A1_Y_negative | fall | delay | 0.515 | 0.23 | 0.0005 | 112.31 | 115.28 | 208 |
| a311oi_1 | A1_Y_negative | fall | transition | 0.545 | 0.1 | 0.00065 | 61.73 | 60.09 | 208 |
| a311oi_1 | A1_Y_negative | rise | delay | 0.136 | 0.23 | 0.0005 | 226.94 | 228.49 | 208 |
| a311oi_1 | A1_Y_negative | rise | transition | 0.316 | 0.23 | 0.0005 | 110.17 | 108.45 | 208 |
| a311oi_1 | A2_Y_negative | fall | delay | 0.389 | 0.23 | 0.0005 | 115.02 | 117.30 | 208 |
| a311oi_1 | A2_Y_negative | fall | transition | 0.375 | 0.1 | 0.0005 | 59.11 | 58.02 | 208 |
| a311oi_1 | A2_Y_negative | rise | delay | 0.107 | 0.9 | 0.0073 | 630.80 | 634.18 | 208 |
| a311oi_1 | A2_Y_negative | rise | transition | 0.240 | 0.23 | 0.0005 | 133.20 | 131.62 | 208 |
| a311oi_1 | A3_Y_negative | fall | delay | 0.272 | 0.9 | 0.0073 | 266.64 | 270.32 | 208 |
| a311oi_1 | A3_Y_negative | fall | transition | 0.247 | 0.1 | 0.0005 | 57.92 | 57.21 | 208 |
| a311oi_1 | A3_Y_negative | rise | delay | 0.095 | 0.9 | 0.0073 | 663.50 | 666.67 | 208 |
| a311oi_1 | A3_Y_negative | rise | transition | 0.156 | 0.23 | 0.0005 | 155.08 | 153.89 | 208 |
| a311oi_1 | B1_Y_negative | fall | delay | 0.659 | 0.23 | 0.0073 | 110.18 | 113.93 | 208 |
| a311oi_1 | B1_Y_negative | fall | transition | 0.575 | 0.23 | 0.0325 | 176.86 | 171.91 | 208 |
| a311oi_1 | B1_Y_negative | rise | delay | 0.128 | 0.9 | 0.0073 | 665.09 | 669.37 | 208 |
| a311oi_1 | B1_Y_negative | rise | transition | 0.312 | 0.23 | 0.0005 | 157.82 | 155.40 | 208 |
| a311oi_1 | C1_Y_negative | fall | delay | 0.730 | 0.23 | 0.0073 | 100.87 | 104.69 | 208 |
| a311oi_1 | C1_Y_negative | fall | transition | 0.599 | 0.23 | 0.0325 | 174.11 | 169.04 | 208 |
| a311oi_1 | C1_Y_negative | rise | delay | 0.188 | 0.9 | 0.0073 | 652.26 | 658.44 | 208 |
| a311oi_1 | C1_Y_negative | rise | transition | 0.412 | 0.23 | 0.00065 | 162.23 | 158.95 | 208 |
| ebufn_4 | A_Z_positive | fall | delay | 0.382 | 1.1 | 0.01975 | 564.35 | 575.35 | 120 |
| ebufn_4 | A_Z_positive | fall | transition | 0.573 | 0.23 | 0.0005 | 29.52 | 28.37 | 120 |
| ebufn_4 | A_Z_positive | rise | delay | 0.521 | 1.1 | 0.0026 | 261.57 | 268.57 | 120 |
| ebufn_4 | A_Z_positive | rise | transition | 0.272 | 1.1 | 0.01975 | 146.26 | 144.29 | 120 |
| ebufn_4 | TE_B_Z_three_state_disable | fall | delay | 0.336 | 0.0425 | - | 33.43 | 34.10 | 6 |
| ebufn_4 | TE_B_Z_three_state_disable | rise | delay | 0.691 | 1.1 | - | 124.77 | 129.23 | 6 |
| ebufn_4 | TE_B_Z_three_state_enable | fall | delay | 0.353 | 1.1 | 0.01975 | 458.65 | 466.88 | 120 |
| ebufn_4 | TE_B_Z_three_state_enable | fall | transition | 0.324 | 1.1 | 0.0026 | 42.58 | 43.28 | 120 |
| ebufn_4 | TE_B_Z_three_state_enable | rise | delay | 0.641 | 1.1 | 0.01975 | 438.62 | 453.14 | 120 |
| ebufn_4 | TE_B_Z_three_state_enable | rise | transition | 0.428 | 1.1 | 0.15 | 878.45 | 860.05 | 120 |
| fa_2 | A_COUT_positive | fall | delay | 0.283 | 1.1 | 0.0675 | 916.36 | 929.53 | 139 |
| fa_2 | A_COUT_positive | fall | transition | 0.367 | 0.605 | 0.0005 | 51.91 | 50.97 | 139 |
| fa_2 | A_COUT_positive | rise | delay | 0.436 | 1.1 | 0.0081 | 418.64 | 427.98 | 139 |
| fa_2 | A_COUT_positive | rise | transition | 0.334 | 0.23 | 0.0014 | 38.67 | 38.00 | 139 |
| fa_2 | A_SUM_negative | fall | delay | 0.295 | 1.1 | 0.0235 | 694.47 | 704.87 | 139 |
| fa_2 | A_SUM_negative | fall | transition | 0.389 | 0.605 | 0.0235 | 109.91 | 112.09 | 139 |
| fa_2 | A_SUM_negative | rise | delay | 0.172 | 1.1 | 0.0081 | 966.79 | 975.16 | 139 |
| fa_2 | A_SUM_negative | rise | transition | 0.146 | 1.5 | 0.0235 | 149.74 | 148.66 | 139 |
| fa_2 | A_SUM_positive | fall | delay | 0.243 | 1.1 | 0.0675 | 950.92 | 962.62 | 139 |
| fa_2 | A_SUM_positive | fall | transition | 0.228 | 1.1 | 0.0081 | 96.24 | 97.35 | 139 |
| fa_2 | A_SUM_positive | rise | delay | 0.395 | 1.1 | 0.0081 | 396.75 | 404.75 | 139 |
| fa_2 | A_SUM_positive | rise | transition | 0.270 | 0.23 | 0.0014 | 43.62 | 43.04 | 139 |
| fa_2 | B_COUT_positive | fall | delay | 0.375 | 1.1 | 0.0235 | 839.19 | 855.20 | 139 |
| fa_2 | B_COUT_positive | fall | transition | 0.326 | 0.23 | 0.0235 | 119.43 | 121.42 | 139 |
| fa_2 | B_COUT_positive | rise | delay | 0.480 | 1.1 | 0.0081 | 447.85 | 458.86 | 139 |
| fa_2 | B_COUT_positive | rise | transition | 0.331 | 0.415 | 0.0005 | 37.23 | 36.57 | 139 |
| fa_2 | B_SUM_negative | fall | delay | 0.342 | 1.1 | 0.0235 | 712.98 | 725.40 | 139 |
| fa_2 | B_SUM_negative | fall | transition | 0.349 | 0.605 | 0.0235 | 108.78 | 110.71 | 139 |
| fa_2 | B_SUM_negative | rise | delay | 0.228 | 1.1 | 0.0081 | 992.07 | 1003.53 | 139 |
| fa_2 | B_SUM_negative | rise | transition | 0.143 | 1.5 | 0.0235 | 149.79 | 148.72 | 139 |
| fa_2 | B_SUM_positive | fall | delay | 0.260 | 1.1 | 0.0235 | 872.12 | 883.62 | 139 |
| fa_2 | B_SUM_positive | fall | transition | 0.210 | 0.23 | 0.0235 | 128.47 | 129.83 | 139 |
| fa_2 | B_SUM_positive | rise | delay | 0.439 | 1.1 | 0.0081 | 438.99 | 448.84 | 139 |
| fa_2 | B_SUM_positive | rise | transition | 0.276 | 0.23 | 0.0005 | 38.05 | 37.49 | 139 |
| fa_2 | CIN_COUT_positive | fall | delay | 0.386 | 1.1 | 0.0235 | 817.86 | 833.96 | 139 |
| fa_2 | CIN_COUT_positive | fall | transition | 0.441 | 0.605 | 0.0005 | 51.14 | 50.04 | 139 |
| fa_2 | CIN_COUT_positive | rise | delay | 0.491 | 1.1 | 0.0081 | 432.73 | 443.61 | 139 |
| fa_2 | CIN_COUT_positive | rise | transition | 0.617 | 0.23 | 0.0005 | 36.05 | 34.82 | 139 |
| fa_2 | CIN_SUM_negative | fall | delay | 0.281 | 1.1 | 0.0235 | 713.02 | 723.18 | 139 |
| fa_2 | CIN_SUM_negative | fall | transition | 0.216 | 1.1 | 0.0005 | 44.07 | 43.60 | 139 |
| fa_2 | CIN_SUM_negative | rise | delay | 0.240 | 1.1 | 0.0081 | 975.78 | 987.64 | 139 |
| fa_2 | CIN_SUM_negative | rise | transition | 0.154 | 1.1 | 0.0235 | 148.96 | 147.82 | 139 |
| fa_2 | CIN_SUM_positive | fall | delay | 0.326 | 1.1 | 0.0235 | 880.64 | 895.24 | 139 |
| fa_2 | CIN_SUM_positive | fall | transition | 0.318 | 1.1 | 0.012 | 111.89 | 110.14 | 139 |
| fa_2 | CIN_SUM_positive | rise | delay | 0.454 | 1.1 | 0.0081 | 458.77 | 469.41 | 139 |
| fa_2 | CIN_SUM_positive | rise | transition | 0.282 | 0.23 | 0.0005 | 37.89 | 37.33 | 139 |
| mux2i_1 | A0_Y_negative | fall | delay | 0.737 | 0.51 | 0.0215 | 299.60 | 311.07 | 139 |
| mux2i_1 | A0_Y_negative | fall | transition | 0.592 | 0.51 | 0.05 | 421.20 | 409.09 | 139 |
| mux2i_1 | A0_Y_negative | rise | delay | 0.420 | 0.51 | 0.0041 | 328.64 | 335.68 | 139 |
| mux2i_1 | A0_Y_negative | rise | transition | 0.415 | 0.51 | 0.00935 | 313.78 | 307.40 | 139 |
| mux2i_1 | A1_Y_negative | fall | delay | 0.713 | 0.51 | 0.0215 | 305.47 | 316.75 | 139 |
| mux2i_1 | A1_Y_negative | fall | transition | 0.593 | 0.51 | 0.05 | 420.71 | 408.60 | 139 |
| mux2i_1 | A1_Y_negative | rise | delay | 0.415 | 0.51 | 0.0041 | 330.91 | 337.92 | 139 |
| mux2i_1 | A1_Y_negative | rise | transition | 0.407 | 0.51 | 0.00935 | 335.15 | 328.47 | 139 |
| mux2i_1 | S_Y_negative | fall | delay | 0.637 | 0.51 | 0.00935 | 196.60 | 203.06 | 139 |
| mux2i_1 | S_Y_negative | fall | transition | 0.443 | 0.1 | 0.0025 | 44.98 | 44.00 | 139 |
| mux2i_1 | S_Y_negative | rise | delay | 0.284 | 0.51 | 0.0005 | 265.81 | 269.64 | 139 |
| mux2i_1 | S_Y_negative | rise | transition | 0.376 | 0.23 | 0.0011 | 94.44 | 92.69 | 139 |
| mux2i_1 | S_Y_positive | fall | delay | 0.291 | 0.51 | 0.0008 | 263.38 | 267.28 | 139 |
| mux2i_1 | S_Y_positive | fall | transition | 0.092 | 1.5 | 0.0215 | 180.33 | 179.50 | 139 |
| mux2i_1 | S_Y_positive | rise | delay | 0.302 | 0.51 | 0.0005 | 186.00 | 188.85 | 139 |
| mux2i_1 | S_Y_positive | rise | transition | 0.027 | 1.275 | 0.0005 | 78.29 | 78.18 | 139 |
| mux4_2 | A0_X_positive | fall | delay | 0.261 | 1.1 | 0.024 | 903.10 | 915.02 | 139 |
| mux4_2 | A0_X_positive | fall | transition | 0.193 | 0.14 | 0.024 | 147.60 | 149.03 | 139 |
| mux4_2 | A0_X_positive | rise | delay | 0.385 | 1.1 | 0.0081 | 437.25 | 445.82 | 139 |
| mux4_2 | A0_X_positive | rise | transition | 0.203 | 0.23 | 0.0005 | 35.73 | 35.33 | 139 |
| mux4_2 | A1_X_positive | fall | delay | 0.256 | 1.1 | 0.024 | 907.34 | 919.10 | 139 |
| mux4_2 | A1_X_positive | fall | transition | 0.193 | 0.14 | 0.024 | 147.72 | 149.15 | 139 |
| mux4_2 | A1_X_positive | rise | delay | 0.388 | 1.1 | 0.0081 | 437.85 | 446.51 | 139 |
| mux4_2 | A1_X_positive | rise | transition | 0.222 | 0.23 | 0.0005 | 35.56 | 35.11 | 139 |
| mux4_2 | A2_X_positive | fall | delay | 0.250 | 1.1 | 0.024 | 917.30 | 928.91 | 139 |
| mux4_2 | A2_X_positive | fall | transition | 0.180 | 0.51 | 0.024 | 149.25 | 150.60 | 139 |
| mux4_2 | A2_X_positive | rise | delay | 0.390 | 1.1 | 0.0081 | 443.35 | 452.15 | 139 |
| mux4_2 | A2_X_positive | rise | transition | 0.149 | 1.5 | 0.00285 | 63.97 | 64.45 | 139 |
| mux4_2 | A3_X_positive | fall | delay | 0.249 | 1.1 | 0.024 | 923.40 | 935.03 | 139 |
| mux4_2 | A3_X_positive | fall | transition | 0.179 | 0.415 | 0.024 | 149.29 | 150.64 | 139 |
| mux4_2 | A3_X_positive | rise | delay | 0.391 | 1.1 | 0.0081 | 444.56 | 453.43 | 139 |
| mux4_2 | A3_X_positive | rise | transition | 0.135 | 1.5 | 0.068 | 384.25 | 381.67 | 139 |
| mux4_2 | S0_X_negative | fall | delay | 0.258 | 1.1 | 0.024 | 775.20 | 785.33 | 139 |
| mux4_2 | S0_X_negative | fall | transition | 0.183 | 1.5 | 0.024 | 148.67 | 150.04 | 139 |
| mux4_2 | S0_X_negative | rise | delay | 0.250 | 1.1 | 0.0081 | 742.50 | 751.88 | 139 |
| mux4_2 | S0_X_negative | rise | transition | 0.132 | 1.5 | 0.00285 | 51.19 | 51.53 | 139 |
| mux4_2 | S0_X_positive | fall | delay | 0.320 | 1.1 | 0.024 | 969.40 | 985.16 | 139 |
| mux4_2 | S0_X_positive | fall | transition | 0.280 | 1.1 | 0.036 | 186.31 | 183.74 | 139 |
| mux4_2 | S0_X_positive | rise | delay | 0.508 | 1.1 | 0.0081 | 420.62 | 431.57 | 139 |
| mux4_2 | S0_X_positive | rise | transition | 0.350 | 0.23 | 0.0005 | 36.88 | 36.18 | 139 |
| mux4_2 | S1_X_negative | fall | delay | 0.385 | 0.415 | 0.024 | 479.97 | 489.38 | 139 |
| mux4_2 | S1_X_negative | fall | transition | 0.812 | 0.415 | 0.0005 | 64.92 | 62.38 | 139 |
| mux4_2 | S1_X_negative | rise | delay | 0.267 | 1.1 | 0.0081 | 530.52 | 537.70 | 139 |
| mux4_2 | S1_X_negative | rise | transition | 0.160 | 0.415 | 0.0005 | 34.98 | 34.66 | 139 |
| mux4_2 | S1_X_positive | fall | delay | 0.439 | 1.1 | 0.024 | 725.85 | 742.14 | 139 |
| mux4_2 | S1_X_positive | fall | transition | 0.580 | 0.415 | 0.0005 | 69.24 | 67.28 | 139 |
| mux4_2 | S1_X_positive | rise | delay | 0.531 | 1.1 | 0.0081 | 373.73 | 383.92 | 139 |
| mux4_2 | S1_X_positive | rise | transition | 0.384 | 0.23 | 0.0005 | 36.13 | 35.36 | 139 |
| xnor3_1 | A_X_negative | fall | delay | 0.309 | 1.1 | 0.0159 | 637.29 | 647.28 | 120 |
| xnor3_1 | A_X_negative | fall | transition | 0.098 | 1.5 | 0.1045 | 479.86 | 477.53 | 120 |
| xnor3_1 | A_X_negative | rise | delay | 0.246 | 1.1 | 0.0061 | 763.29 | 772.77 | 120 |
| xnor3_1 | A_X_negative | rise | transition | 0.104 | 0.14 | 0.0009 | 41.30 | 41.51 | 120 |
| xnor3_1 | A_X_positive | fall | delay | 0.310 | 1.1 | 0.0061 | 792.84 | 805.32 | 120 |
| xnor3_1 | A_X_positive | fall | transition | 0.556 | 0.51 | 0.0005 | 76.76 | 74.69 | 120 |
| xnor3_1 | A_X_positive | rise | delay | 0.410 | 1.1 | 0.00235 | 413.72 | 422.38 | 120 |
| xnor3_1 | A_X_positive | rise | transition | 0.223 | 0.23 | 0.0005 | 35.53 | 35.08 | 120 |
| xnor3_1 | B_X_negative | fall | delay | 0.405 | 0.51 | 0.00235 | 370.67 | 378.33 | 120 |
| xnor3_1 | B_X_negative | fall | transition | 0.148 | 0.51 | 0.0034 | 72.60 | 72.07 | 120 |
| xnor3_1 | B_X_negative | rise | delay | 0.238 | 0.51 | 0.0061 | 456.79 | 462.30 | 120 |
| xnor3_1 | B_X_negative | rise | transition | 0.126 | 0.51 | 0.0005 | 36.92 | 36.67 | 120 |
| xnor3_1 | B_X_positive | fall | delay | 0.337 | 1.1 | 0.0061 | 737.29 | 749.91 | 120 |
| xnor3_1 | B_X_positive | fall | transition | 0.900 | 0.51 | 0.0005 | 65.97 | 63.13 | 120 |
| xnor3_1 | B_X_positive | rise | delay | 0.503 | 1.1 | 0.00235 | 341.62 | 350.44 | 120 |
| xnor3_1 | B_X_positive | rise | transition | 0.187 | 1.5 | 0.0159 | 200.49 | 198.63 | 120 |
| xnor3_1 | C_X_negative | fall | delay | 0.404 | 0.23 | 0.0009 | 222.35 | 226.94 | 120 |
| xnor3_1 | C_X_negative | fall | transition | 0.967 | 0.23 | 0.0005 | 43.28 | 41.28 | 120 |
| xnor3_1 | C_X_negative | rise | delay | 0.287 | 0.51 | 0.00235 | 356.65 | 361.84 | 120 |
| xnor3_1 | C_X_negative | rise | transition | 0.123 | 0.7 | 0.0009 | 39.22 | 39.47 | 120 |
| xnor3_1 | C_X_positive | fall | delay | 0.373 | 1.1 | 0.0061 | 528.19 | 538.21 | 120 |
| xnor3_1 | C_X_positive | fall | transition | 0.945 | 0.23 | 0.0005 | 35.70 | 33.81 | 120 |
| xnor3_1 | C_X_positive | rise | delay | 0.615 | 1.1 | 0.00235 | 211.83 | 218.55 | 120 |
| xnor3_1 | C_X_positive | rise | transition | 0.314 | 1.1 | 0.0005 | 50.67 | 51.48 | 120 |

19688 comparisons; 0 miss the allowance; worst share 0.967.

## Points added

- mux2i_1: none; every midpoint passed on the grid that this run started from.
- mux4_2: slew 0.51 ns.
- xnor3_1: none; every midpoint passed on the grid that this run started from.
- fa_2: none; every midpoint passed on the grid that this run started from.
- a311oi_1: none; every midpoint passed on the grid that this run started from.
- ebufn_4: none; every midpoint passed on the grid that this run started from.

## Tables left out after 3 added points per axis

None.
