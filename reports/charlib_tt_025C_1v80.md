# CharLib and Salix input capacitance, tt_025C_1v80

CharLib 1.0.0 with c4m-pyspice 1.4.3.post1 and ngspice-45 (libngspice.so) was run on 2026-12-20 by `charlib/run.py --cells mux2i_1,mux4_2,xnor3_1,fa_2,a311oi_1,ebufn_4 --corner tt_025C_1v80 --jobs 3`, one process per cell, on the kit's SPICE netlists ($PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice) with the model library $PDK_ROOT/sky130A/libs.tech/combined/sky130.lib.spice, section tt. Salix's values were measured on the same netlists by `salix charlib --corner tt_025C_1v80 --jobs 3` on 2026-12-20 with ngspice-45, from the capacitance runs under build/pincap/tt_025C_1v80/plain/ (0 transients in 0 ngspice processes, 1,714 runs from the cache). The kit's values are those of $PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd/lib/sky130_fd_sc_hd__tt_025C_1v80.lib.

CharLib's capacitance is the slope of the pin's admittance in a small-signal AC sweep from 10 Hz to 10 GHz at one bias point, with the pin driven by a current source and every other port except VPWR and VGND (the other inputs, the outputs and the well pins VPB and VNB) tied to ground through 1 pF and 10 GOhm, so that every input sits at 0 V. It therefore leaves out the other states of the side inputs, the difference between rising and falling edges, and the Miller charge of an output that switches, all of which Salix's transient measurement takes in. CharLib writes rise_capacitance and fall_capacitance as 0 on every pin, so only capacitance is compared. CharLib writes the value in pF with six decimals, so its resolution is 0.001 fF.

Over the 22 pins that CharLib measured, its capacitance is 0.988 of Salix's (median), from 0.707 (xnor3_1 C) to 1.192 (ebufn_4 TE_B), and 0.760 of the kit's (median), from 0.521 (mux4_2 S0) to 1.002 (ebufn_4 TE_B).

Salix's rise and fall values are the greatest switching value over the sensitising states, and its capacitance is their mean, as the library writer takes them. Each ratio divides CharLib's capacitance by the capacitance of Salix or of the kit. A kit pin that gives capacitance alone (the three-state output) takes that value for both edges.

## CharLib runs

| cell | inputs | AC analyses | seconds | outcome |
|---|---|---|---|---|
| mux2i_1 | A0, A1, S | 3 | 64 | Liberty written |
| mux4_2 | A0, A1, A2, A3, S0, S1 | 6 | 296 | Liberty written |
| xnor3_1 | A, B, C | 3 | 78 | Liberty written |
| fa_2 | A, B, CIN | 3 | 80 | Liberty written |
| a311oi_1 | A1, A2, A3, B1, C1 | 5 | 211 | Liberty written |
| ebufn_4 | A, TE_B | 2 | 33 | Liberty written |

CharLib ran on 6 of 6 cells.

## Pin capacitance (fF)

| cell | pin | CharLib | Salix rise | Salix fall | Salix | kit rise | kit fall | kit | CharLib / Salix | CharLib / kit |
|---|---|---|---|---|---|---|---|---|---|---|
| mux2i_1 | A0 | 1.920 | 1.846 | 1.660 | 1.753 | 2.315 | 2.099 | 2.207 | 1.095 | 0.870 |
| mux2i_1 | A1 | 1.864 | 1.845 | 1.661 | 1.753 | 2.364 | 2.155 | 2.260 | 1.063 | 0.825 |
| mux2i_1 | S | 3.756 | 4.218 | 3.671 | 3.944 | 4.829 | 4.476 | 4.653 | 0.952 | 0.807 |
| mux4_2 | A0 | 1.198 | 1.306 | 1.186 | 1.246 | 1.888 | 1.715 | 1.802 | 0.962 | 0.665 |
| mux4_2 | A1 | 1.203 | 1.304 | 1.186 | 1.245 | 1.875 | 1.703 | 1.789 | 0.966 | 0.672 |
| mux4_2 | A2 | 1.191 | 1.306 | 1.186 | 1.246 | 1.809 | 1.668 | 1.738 | 0.956 | 0.685 |
| mux4_2 | A3 | 1.203 | 1.304 | 1.186 | 1.245 | 1.828 | 1.674 | 1.751 | 0.966 | 0.687 |
| mux4_2 | S0 | 2.840 | 3.544 | 2.928 | 3.236 | 5.766 | 5.142 | 5.455 | 0.878 | 0.521 |
| mux4_2 | S1 | 2.231 | 2.560 | 2.233 | 2.397 | 3.279 | 3.069 | 3.174 | 0.931 | 0.703 |
| xnor3_1 | A | 1.876 | 2.005 | 1.791 | 1.898 | 2.588 | 2.300 | 2.444 | 0.989 | 0.768 |
| xnor3_1 | B | 4.244 | 5.219 | 4.498 | 4.859 | 5.436 | 5.131 | 5.284 | 0.873 | 0.803 |
| xnor3_1 | C | 2.133 | 3.260 | 2.777 | 3.018 | 3.599 | 3.361 | 3.480 | 0.707 | 0.613 |
| fa_2 | A | 4.789 | 4.953 | 4.754 | 4.854 | 7.962 | 7.445 | 7.704 | 0.987 | 0.622 |
| fa_2 | B | 4.651 | 4.728 | 4.378 | 4.553 | 7.176 | 6.732 | 6.954 | 1.021 | 0.669 |
| fa_2 | CIN | 3.472 | 3.326 | 3.183 | 3.254 | 5.159 | 5.020 | 5.090 | 1.067 | 0.682 |
| a311oi_1 | A1 | 1.878 | 1.714 | 1.808 | 1.761 | 2.442 | 2.307 | 2.374 | 1.067 | 0.791 |
| a311oi_1 | A2 | 1.834 | 1.879 | 1.805 | 1.842 | 2.422 | 2.261 | 2.342 | 0.996 | 0.783 |
| a311oi_1 | A3 | 1.876 | 2.004 | 1.799 | 1.902 | 2.416 | 2.205 | 2.311 | 0.986 | 0.812 |
| a311oi_1 | B1 | 1.906 | 1.951 | 1.762 | 1.856 | 2.483 | 2.179 | 2.331 | 1.027 | 0.818 |
| a311oi_1 | C1 | 1.917 | 2.001 | 1.636 | 1.818 | 2.465 | 2.100 | 2.283 | 1.054 | 0.840 |
| ebufn_4 | A | 1.870 | 1.959 | 1.792 | 1.875 | 2.601 | 2.373 | 2.487 | 0.997 | 0.752 |
| ebufn_4 | TE_B | 6.879 | 5.940 | 5.600 | 5.770 | 7.476 | 6.259 | 6.868 | 1.192 | 1.002 |
| ebufn_4 | Z | no value (1) | 5.329 | 5.805 | 5.567 | 5.204 | 5.204 | 5.204 | - | - |

(1) not measured, because CharLib measures input pins only.
