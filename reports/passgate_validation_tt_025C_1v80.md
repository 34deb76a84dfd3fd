# Pass-transistor model against ngspice, tt_025C_1v80

Made by `salix passgate validate --jobs 4` on 20 December 2026 with ngspice-45 and the kit's combined model library: 48 unseen points of nfet_01v8 from `tests/cases/passgate/unseen_points.toml` and 11 configurations of the reference paper's Table 2, 0 transient runs in 0 ngspice processes (59 from the cache), 4 s.

Each run is the reference paper's Fig. 1: node A at VDD, the gate ramping from 0 to VDD over tau, sky130_fd_pr__nfet_01v8 at L 0.15 um with the fit's diffusions, body at ground and C_L from node C, which starts at 0 V, to ground. Times run from the start of the gate ramp. The delay runs from the gate's 50% of VDD to the output's. The final level is V(C) when the switch's channel current has fallen to I_0 W/L after the ramp, the criterion of V_TN. The charge is the channel current's integral from the start of the ramp to the time when V(C) reaches half its final level, and to the final-level time, both times ngspice's.

A delay share is the error over the greater of 5% of ngspice's delay and 2 ps; a charge share is the error over the greater of 5% of ngspice's charge and 0.05 fF times VDD, worst of the two windows; the final level error is in percent of ngspice's. A share above 1 misses. Where only one of the model and ngspice crosses 50% of VDD, the delay share is infinite. The gate applies to the numerical variant: a class whose worst delay or charge share exceeds 1 is out of the model's domain and needs a row in signoff/pending, and a final level more than 5% from ngspice's fails the validation at any point.

## Classes

| class | definition | points |
|---|---|---|
| light_load_slow | C_L / W below 12 fF/um, t_p at or before tau | 11 |
| light_load_fast | C_L / W below 12 fF/um, t_p after tau | 5 |
| medium_load_slow | C_L / W 12 to 50 fF/um, t_p at or before tau | 11 |
| medium_load_fast | C_L / W 12 to 50 fF/um, t_p after tau | 7 |
| heavy_load_slow | C_L / W 50 fF/um or more, t_p at or before tau | 3 |
| heavy_load_fast | C_L / W 50 fF/um or more, t_p after tau | 11 |
| near_half_vdd | ngspice's final level within 5% of 50% of VDD | 0 |

t_p is the reference paper's eq. 7 with the closed forms' matching point and the load plus the output node's own capacitance; the class of a point whose final level lies within 5% of 50% of VDD is judged on final level and charge only.

## Variants against ngspice

| class | variant | points | worst delay share | worst charge share | worst final level % | misses | median delay error % |
|---|---|---|---|---|---|---|---|
| light_load_slow | paper | 11 | 10.60 | 14.08 | -0.44 | 11 | -16.7 |
| light_load_slow | exact | 11 | 1.79 | 14.08 | -0.44 | 11 | -6.7 |
| light_load_slow | numerical | 11 | 0.31 | 0.25 | -0.44 | 0 | +0.5 |
| light_load_fast | paper | 5 | 10.59 | 9.63 | -0.46 | 5 | -49.3 |
| light_load_fast | exact | 5 | 2.02 | 7.09 | -0.46 | 5 | +7.6 |
| light_load_fast | numerical | 5 | 0.24 | 0.15 | -0.46 | 0 | +0.5 |
| medium_load_slow | paper | 11 | 11.64 | 6.84 | -0.61 | 11 | -21.6 |
| medium_load_slow | exact | 11 | 2.19 | 6.33 | -0.61 | 11 | -8.5 |
| medium_load_slow | numerical | 11 | 0.53 | 0.25 | -0.61 | 0 | +0.2 |
| medium_load_fast | paper | 7 | 10.80 | 3.00 | -0.63 | 7 | -48.4 |
| medium_load_fast | exact | 7 | 1.36 | 1.01 | -0.63 | 3 | +4.9 |
| medium_load_fast | numerical | 7 | 0.45 | 0.19 | -0.63 | 0 | +0.2 |
| heavy_load_slow | paper | 3 | 11.52 | 5.52 | -0.27 | 3 | -55.8 |
| heavy_load_slow | exact | 3 | 1.99 | 5.30 | -0.27 | 3 | -3.1 |
| heavy_load_slow | numerical | 3 | 0.06 | 0.08 | -0.27 | 0 | +0.1 |
| heavy_load_fast | paper | 11 | 11.50 | 5.68 | -0.61 | 11 | -48.0 |
| heavy_load_fast | exact | 11 | 0.90 | 1.81 | -0.61 | 1 | +3.6 |
| heavy_load_fast | numerical | 11 | 0.13 | 0.10 | -0.61 | 0 | +0.3 |

## Domain of the numerical variant

In: light_load_slow, light_load_fast, medium_load_slow, medium_load_fast, heavy_load_slow, heavy_load_fast. Out: none. No points: near_half_vdd.

Result: PASS

## Points

Each variant gives the delay error in %, the charge share and the final level error in %.

| point | W um | C_L fF | tau ns | C_L/W fF/um | t_p/tau | class | ngspice delay ps | ngspice final V | paper delay % | paper charge | paper level % | exact delay % | exact charge | exact level % | numerical delay % | numerical charge | numerical level % |
|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|
| u01 | 2.12 | 19.3 | 0.8161 | 9.1 | 0.45 | light_load_slow | 418.6 | 1.0545 | -1.0 | 2.76 | -0.20 | -0.8 | 2.76 | -0.20 | +0.1 | 0.04 | -0.20 |
| u02 | 0.81 | 3.22 | 0.1825 | 4.0 | 0.51 | light_load_slow | 119.1 | 1.0396 | -15.4 | 7.72 | -0.44 | -5.7 | 7.72 | -0.44 | +1.1 | 0.22 | -0.44 |
| u03 | 2.64 | 23.35 | 0.0193 | 8.8 | 1.63 | light_load_fast | 86.0 | 1.0568 | -47.1 | 4.43 | -0.20 | +7.6 | 2.52 | -0.20 | +0.4 | 0.10 | -0.20 |
| u04 | 2.46 | 53.93 | 0.045 | 21.9 | 1.62 | medium_load_fast | 203.7 | 1.0561 | -48.4 | 3.00 | -0.20 | +5.6 | 1.01 | -0.20 | +0.2 | 0.09 | -0.20 |
| u05 | 1.72 | 5.16 | 0.0598 | 3.0 | 0.59 | light_load_slow | 53.5 | 1.0517 | -32.7 | 14.08 | -0.21 | -7.8 | 14.08 | -0.21 | +0.6 | 0.25 | -0.21 |
| u06 | 0.47 | 86.9 | 0.0575 | 184.9 | 9.03 | heavy_load_fast | 2338.3 | 1.0240 | -48.1 | 1.23 | -0.61 | +3.4 | 0.42 | -0.61 | +0.5 | 0.09 | -0.61 |
| u07 | 2.31 | 6.3 | 0.1004 | 2.7 | 0.51 | light_load_slow | 65.5 | 1.0555 | -16.7 | 12.50 | -0.21 | -7.3 | 12.50 | -0.21 | +0.4 | 0.19 | -0.21 |
| u08 | 1.54 | 29.53 | 1.2881 | 19.2 | 0.46 | medium_load_slow | 696.7 | 1.0498 | -4.5 | 2.02 | -0.25 | -3.2 | 2.02 | -0.25 | +0.0 | 0.07 | -0.25 |
| u09 | 0.8 | 12.86 | 0.0301 | 16.1 | 1.95 | medium_load_fast | 190.1 | 1.0396 | -48.4 | 1.40 | -0.44 | +6.8 | 0.61 | -0.44 | +1.7 | 0.10 | -0.44 |
| u10 | 1.1 | 50.94 | 0.2997 | 46.3 | 0.83 | medium_load_slow | 566.9 | 1.0414 | -55.0 | 5.79 | -0.26 | -3.5 | 4.35 | -0.26 | +0.0 | 0.10 | -0.26 |
| u11 | 0.74 | 4.36 | 0.1152 | 5.9 | 0.60 | light_load_slow | 110.8 | 1.0393 | -35.3 | 8.72 | -0.44 | -7.7 | 8.72 | -0.44 | +1.5 | 0.25 | -0.44 |
| u12 | 0.93 | 4.11 | 0.1908 | 4.4 | 0.51 | light_load_slow | 126.6 | 1.0387 | -16.5 | 8.00 | -0.31 | -6.5 | 8.00 | -0.31 | +0.5 | 0.20 | -0.31 |
| u13 | 1.06 | 8.67 | 0.366 | 8.2 | 0.50 | light_load_slow | 231.2 | 1.0401 | -13.9 | 4.96 | -0.25 | -6.7 | 4.96 | -0.25 | +0.0 | 0.11 | -0.25 |
| u14 | 1.27 | 198.13 | 0.0101 | 156.0 | 38.81 | heavy_load_fast | 1529.1 | 1.0457 | -41.8 | 1.48 | -0.29 | +3.6 | 0.30 | -0.29 | +0.4 | 0.10 | -0.29 |
| u15 | 0.52 | 18.25 | 1.3644 | 35.1 | 0.51 | medium_load_slow | 942.2 | 1.0280 | -19.0 | 2.87 | -0.40 | -8.6 | 2.87 | -0.40 | -0.4 | 0.09 | -0.40 |
| u16 | 1.19 | 3.87 | 0.0133 | 3.3 | 1.26 | light_load_fast | 44.5 | 1.0439 | -51.4 | 9.63 | -0.29 | +10.1 | 7.09 | -0.29 | +1.0 | 0.15 | -0.29 |
| u17 | 0.86 | 12 | 0.728 | 14.0 | 0.49 | medium_load_slow | 438.1 | 1.0394 | -10.5 | 3.16 | -0.39 | -5.4 | 3.16 | -0.39 | +0.5 | 0.12 | -0.39 |
| u18 | 1.49 | 95.81 | 0.703 | 64.3 | 0.65 | heavy_load_slow | 813.3 | 1.0492 | -43.2 | 5.30 | -0.26 | -10.0 | 5.30 | -0.26 | +0.3 | 0.04 | -0.26 |
| u19 | 1.4 | 4.79 | 1.0507 | 3.4 | 0.44 | light_load_slow | 492.9 | 1.0479 | +7.4 | 4.41 | -0.27 | +6.9 | 4.19 | -0.27 | -0.1 | 0.10 | -0.27 |
| u20 | 2.78 | 72.95 | 0.6284 | 26.2 | 0.52 | medium_load_slow | 440.0 | 1.0573 | -21.6 | 4.03 | -0.20 | -10.9 | 4.03 | -0.20 | +0.4 | 0.11 | -0.20 |
| u21 | 0.51 | 5.83 | 0.014 | 11.4 | 2.87 | light_load_fast | 155.0 | 1.0275 | -49.3 | 1.44 | -0.46 | +5.1 | 1.05 | -0.46 | -0.6 | 0.06 | -0.46 |
| u22 | 1.03 | 61.2 | 0.3255 | 59.4 | 0.91 | heavy_load_slow | 726.3 | 1.0390 | -57.6 | 5.45 | -0.23 | -1.8 | 2.98 | -0.23 | -0.2 | 0.08 | -0.23 |
| u23 | 2.03 | 7.57 | 0.0982 | 3.7 | 0.54 | light_load_slow | 72.7 | 1.0540 | -23.9 | 10.85 | -0.20 | -9.0 | 10.85 | -0.20 | +0.5 | 0.20 | -0.20 |
| u24 | 0.9 | 6.64 | 0.0158 | 7.4 | 1.86 | light_load_fast | 92.6 | 1.0390 | -48.3 | 3.02 | -0.35 | +7.8 | 2.11 | -0.35 | +1.2 | 0.13 | -0.35 |
| u25 | 2.68 | 34.94 | 1.1134 | 13.0 | 0.45 | medium_load_slow | 569.9 | 1.0570 | -1.2 | 2.05 | -0.20 | -1.0 | 2.05 | -0.20 | +0.1 | 0.05 | -0.20 |
| u26 | 1.85 | 26.75 | 0.434 | 14.5 | 0.51 | medium_load_slow | 288.9 | 1.0528 | -18.5 | 4.47 | -0.20 | -9.9 | 4.47 | -0.20 | +0.2 | 0.11 | -0.20 |
| u27 | 1.68 | 166.54 | 0.1642 | 99.1 | 1.87 | heavy_load_fast | 942.5 | 1.0513 | -48.9 | 1.58 | -0.22 | +3.9 | 0.22 | -0.22 | +0.1 | 0.09 | -0.22 |
| u28 | 2.19 | 25.61 | 0.071 | 11.7 | 0.84 | light_load_slow | 127.0 | 1.0549 | -53.0 | 8.40 | -0.20 | -2.0 | 6.71 | -0.20 | +0.3 | 0.09 | -0.20 |
| u29 | 0.55 | 11 | 0.1371 | 20.0 | 0.86 | medium_load_slow | 293.7 | 1.0292 | -58.2 | 6.84 | -0.21 | -4.7 | 5.05 | -0.21 | -2.7 | 0.25 | -0.21 |
| u30 | 0.67 | 39.76 | 0.0279 | 59.3 | 6.28 | heavy_load_fast | 676.2 | 1.0377 | -44.3 | 1.21 | -0.33 | +4.4 | 0.26 | -0.33 | +0.7 | 0.07 | -0.33 |
| u31 | 1.38 | 78.97 | 0.084 | 57.2 | 2.12 | heavy_load_fast | 571.1 | 1.0476 | -48.0 | 1.02 | -0.28 | +4.5 | 0.11 | -0.28 | +0.3 | 0.04 | -0.28 |
| u32 | 0.44 | 16.44 | 0.9527 | 37.4 | 0.54 | medium_load_slow | 821.0 | 1.0197 | -30.8 | 3.74 | -0.61 | -9.7 | 3.74 | -0.61 | +0.3 | 0.12 | -0.61 |
| u33 | 0.62 | 120 | 0.0171 | 193.5 | 31.58 | heavy_load_fast | 2227.3 | 1.0354 | -43.4 | 1.95 | -0.24 | +3.5 | 0.57 | -0.24 | -0.3 | 0.06 | -0.24 |
| u34 | 2.9 | 34.13 | 0.0422 | 11.8 | 1.13 | light_load_fast | 115.3 | 1.0577 | -53.0 | 6.52 | -0.20 | +5.0 | 3.01 | -0.20 | +0.5 | 0.06 | -0.20 |
| u35 | 0.69 | 3.48 | 0.134 | 5.0 | 0.56 | light_load_slow | 110.6 | 1.0384 | -28.6 | 8.52 | -0.38 | -8.2 | 8.52 | -0.38 | +1.0 | 0.22 | -0.38 |
| u36 | 0.99 | 15.01 | 0.0238 | 15.2 | 2.22 | medium_load_fast | 178.4 | 1.0379 | -48.1 | 1.11 | -0.22 | +4.9 | 0.71 | -0.22 | +0.0 | 0.06 | -0.22 |
| u37 | 1.81 | 182.03 | 0.3907 | 100.6 | 1.03 | heavy_load_fast | 1001.4 | 1.0524 | -57.5 | 5.68 | -0.20 | +0.7 | 1.81 | -0.20 | +0.0 | 0.09 | -0.20 |
| u38 | 0.56 | 10.1 | 0.0482 | 18.0 | 1.53 | medium_load_fast | 241.1 | 1.0304 | -54.0 | 2.72 | -0.23 | +2.9 | 0.56 | -0.23 | -2.2 | 0.19 | -0.23 |
| u39 | 1.12 | 100.53 | 0.5416 | 89.8 | 0.86 | heavy_load_slow | 1070.9 | 1.0420 | -55.8 | 5.52 | -0.27 | -3.1 | 3.70 | -0.27 | +0.1 | 0.07 | -0.27 |
| u40 | 1.97 | 138.65 | 0.0117 | 70.4 | 14.72 | heavy_load_fast | 626.8 | 1.0536 | -40.9 | 0.68 | -0.20 | +3.7 | 0.59 | -0.20 | +0.3 | 0.10 | -0.20 |
| u41 | 2.36 | 65.05 | 0.2535 | 27.6 | 0.68 | medium_load_slow | 314.1 | 1.0557 | -45.0 | 6.33 | -0.20 | -8.5 | 6.33 | -0.20 | +0.3 | 0.11 | -0.20 |
| u42 | 0.77 | 14.25 | 0.0321 | 18.5 | 2.07 | medium_load_fast | 217.6 | 1.0395 | -48.0 | 1.07 | -0.45 | +6.7 | 0.47 | -0.45 | +1.8 | 0.09 | -0.45 |
| u43 | 0.48 | 43.04 | 0.0383 | 89.7 | 6.76 | heavy_load_fast | 1135.0 | 1.0251 | -48.1 | 1.00 | -0.59 | +3.6 | 0.35 | -0.59 | +0.3 | 0.06 | -0.59 |
| u44 | 0.59 | 21.55 | 0.0733 | 36.5 | 1.85 | medium_load_fast | 456.4 | 1.0333 | -50.9 | 0.99 | -0.24 | +4.3 | 0.50 | -0.24 | -0.7 | 0.07 | -0.24 |
| u45 | 1.25 | 46.33 | 0.4864 | 37.1 | 0.62 | medium_load_slow | 520.1 | 1.0453 | -40.4 | 5.20 | -0.29 | -10.1 | 5.20 | -0.29 | +0.4 | 0.08 | -0.29 |
| u46 | 1.59 | 153.3 | 0.2545 | 96.4 | 1.34 | heavy_load_fast | 952.1 | 1.0504 | -53.0 | 3.15 | -0.24 | +3.4 | 0.37 | -0.24 | +0.0 | 0.10 | -0.24 |
| u47 | 0.65 | 116.12 | 0.2218 | 178.6 | 2.63 | heavy_load_fast | 2068.5 | 1.0370 | -48.0 | 0.35 | -0.27 | +3.8 | 0.72 | -0.27 | -0.2 | 0.04 | -0.27 |
| u48 | 0.45 | 8.47 | 0.0208 | 18.8 | 2.97 | medium_load_fast | 256.5 | 1.0214 | -51.1 | 0.82 | -0.63 | +4.8 | 0.45 | -0.63 | +0.6 | 0.11 | -0.63 |

## The reference paper's Table 2

The paper's figures are HSPICE and its method on a 0.18 um process at 2.5 V; ours are ngspice and the paper variant, with the numerical variant beside them, on sky130 at this corner, at the paper's own W, C_L and tau.

| configuration | W um | C_L fF | tau ns | paper SPICE ps | paper method ps | paper error % | ngspice ps | paper variant ps | paper variant error % | numerical error % | note |
|---|---|---|---|---|---|---|---|---|---|---|---|
| C_L 30 fF, W 1.8 um | 1.8 | 30 | 0.8 | 267 | 275 | 3.0 | 460.5 | 417.9 | -9.2 | +0.1 |  |
| C_L 30 fF, W 1.8 um | 1.8 | 30 | 0.5 | 192 | 182.5 | 4.9 | 332.9 | 271.1 | -18.6 | +0.2 |  |
| C_L 30 fF, W 1.8 um | 1.8 | 30 | 0.2 | 95 | 90 | 5.3 | 215.8 | 127.6 | -40.9 | +0.3 |  |
| C_L 30 fF, W 1.8 um | 1.8 | 30 | 0.05 | 51 | 60 | 17.6 | 168.5 | 78.8 | -53.2 | +0.2 |  |
| C_L 50 fF, tau 0.5 ns | 3.6 | 50 | 0.5 | 190 | 177.5 | 6.6 | 299.4 | 263.2 | -12.1 | +1.1 | W 3.6 um lies outside the fitted widths, 0.42 to 3 um |
| C_L 50 fF, tau 0.5 ns | 0.9 | 50 | 0.5 | 250 | 247.5 | 1.0 | 749.3 | 373.5 | -50.2 | +0.7 |  |
| C_L 50 fF, tau 0.5 ns | 0.72 | 50 | 0.5 | 269 | 260 | 3.3 | 906.9 | 415.9 | -54.1 | +1.2 |  |
| C_L 50 fF, tau 0.5 ns | 0.36 | 50 | 0.5 | 362 | 365 | 0.8 | - | - | - | - | W 0.36 um lies outside the fitted widths, 0.42 to 3 um; not run: the kit's combined library has no nfet_01v8 bin below W 0.42 um |
| tau 0.5 ns, W 1.8 um | 1.8 | 500 | 0.5 | 770 | 810 | 5.2 | 2601.3 | 1307.9 | -49.7 | +0.0 | C_L 500 fF lies outside the unseen points' 3 to 200 fF |
| tau 0.5 ns, W 1.8 um | 1.8 | 100 | 0.5 | 258 | 247.5 | 4.1 | 644.8 | 344.3 | -46.6 | +0.0 |  |
| tau 0.5 ns, W 1.8 um | 1.8 | 50 | 0.5 | 213 | 200 | 6.1 | 416.7 | 289.5 | -30.5 | +0.3 |  |
| tau 0.5 ns, W 1.8 um | 1.8 | 30 | 0.5 | 192 | 182.5 | 4.9 | 332.9 | 271.1 | -18.6 | +0.2 |  |
