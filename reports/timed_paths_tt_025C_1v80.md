# Timed paths through the six-cell library, tt_025C_1v80

Made by `salix paths --jobs 3` on 20 December 2026 at commit 2f93f3c, with OpenSTA 3.1.0, ngspice-45 and netlists extracted by Magic 8.3 revision 629. The library was `build/lib/salix_pincap_lib_tt_025C_1v80.lib`, and the kit's `$PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd/lib/sky130_fd_sc_hd__tt_025C_1v80.lib` was timed on the same netlist for comparison. ngspice ran 0 transients in 0 processes (17 runs from the cache), and the command took 2 s with 3 ngspice processes at most.

The netlist `sta/designs/paths.v` is timed with the constraints of `sta/designs/paths.sdc` (an input transition of 100 ps on every input, and loads of 10 fF on sum and select_out and 50 fF on data_out, enabled_high and enabled_low) and simulated in ngspice from the extracted netlists that the library was measured on, with the library's input ramp and the same loads, and with no wire capacitance in either. Side inputs that case analysis holds keep their level, and every other side input of a path takes each level that keeps every stage switching the same way. A path's ngspice delay is that of its slowest side state, as the tables keep the slowest state. The error is OpenSTA's delay over ngspice's less one, and a path passes within 10%.

| path | input edge | output edge | OpenSTA ps | ngspice ps | error | side states | fastest state ps | kit OpenSTA ps | kit error |
|---|---|---|---|---|---|---|---|---|---|
| chain | rise | fall | 1467.9 | 1477.9 | -0.7% | 4 | 1476.4 | 1418.0 | -4.1% |
| chain | fall | rise | 1726.0 | 1712.8 | +0.8% | 4 | 1693.0 | 1740.9 | +1.6% |
| select | rise | fall | 289.7 | 289.5 | +0.1% | 4 | 289.5 | 306.5 | +5.9% |
| select | fall | rise | 598.3 | 592.7 | +0.9% | 4 | 592.7 | 563.6 | -4.9% |
| enable_high | fall | rise | 280.9 | 281.3 | -0.1% | 1 | 281.3 | 340.6 | +21.1% |
| enable_low | fall | fall | 209.2 | 210.0 | -0.4% | 1 | 210.0 | 210.2 | +0.1% |

Worst path: select fall, +0.9%. Gate: PASS.

## Stages

Delays run from the 50% crossing of the stage's input to that of its output. Slews are the library's (20% to 80%, derated), at the stage's output. The ngspice figures are those of the slowest side state, and the load is the one OpenSTA takes from Salix's library, pin capacitances included.

Path chain, data rise, slowest state other_data=1 adder_b=0 carry_in=1:

| stage | arc | load fF | OpenSTA ps | ngspice ps | kit ps | OpenSTA slew ps | ngspice slew ps | kit slew ps |
|---|---|---|---|---|---|---|---|---|
| u1 (mux2i_1) | A0 rise to Y fall | 2.16 | 68.7 | 57.9 | 72.8 | 54.7 | 54.8 | 49.4 |
| u2 (xnor3_1) | A fall to X rise | 8.02 | 399.5 | 410.0 | 398.6 | 112.8 | 114.1 | 106.3 |
| u3 (fa_2) | A rise to COUT rise | 2.38 | 206.2 | 212.3 | 195.2 | 44.8 | 41.7 | 44.3 |
| u4 (a311oi_1) | A1 rise to Y fall | 1.70 | 72.1 | 72.3 | 63.4 | 71.0 | 70.9 | 61.1 |
| u5 (mux4_2) | A0 fall to X fall | 2.27 | 470.1 | 475.1 | 444.7 | 89.3 | 89.1 | 78.4 |
| u6 (ebufn_4) | A fall to Z fall | 58.74 | 251.2 | 250.4 | 243.2 | 112.5 | 112.2 | 128.6 |

Path chain, data fall, slowest state other_data=1 adder_b=0 carry_in=1:

| stage | arc | load fF | OpenSTA ps | ngspice ps | kit ps | OpenSTA slew ps | ngspice slew ps | kit slew ps |
|---|---|---|---|---|---|---|---|---|
| u1 (mux2i_1) | A0 fall to Y rise | 2.37 | 143.1 | 141.2 | 135.3 | 145.0 | 117.1 | 111.3 |
| u2 (xnor3_1) | A rise to X fall | 7.73 | 446.8 | 441.4 | 430.8 | 94.5 | 96.8 | 92.6 |
| u3 (fa_2) | A fall to COUT fall | 2.35 | 382.4 | 379.8 | 376.8 | 58.9 | 60.5 | 56.8 |
| u4 (a311oi_1) | A1 fall to Y rise | 1.83 | 196.7 | 194.3 | 188.3 | 195.8 | 149.4 | 182.2 |
| u5 (mux4_2) | A0 rise to X rise | 2.49 | 253.4 | 249.0 | 251.2 | 48.0 | 47.2 | 49.0 |
| u6 (ebufn_4) | A rise to Z rise | 58.44 | 303.7 | 307.0 | 358.5 | 299.8 | 299.9 | 372.1 |

Path select, select rise, slowest state unselected_a1=0 unselected_a3=0:

| stage | arc | load fF | OpenSTA ps | ngspice ps | kit ps | OpenSTA slew ps | ngspice slew ps | kit slew ps |
|---|---|---|---|---|---|---|---|---|
| u7 (mux4_2) | S1 rise to X rise | 4.98 | 184.6 | 182.2 | 194.3 | 61.7 | 60.8 | 61.3 |
| u8 (mux2i_1) | S rise to Y fall | 10.00 | 105.2 | 107.3 | 112.2 | 102.8 | 96.5 | 104.3 |

Path select, select fall, slowest state unselected_a1=0 unselected_a3=0:

| stage | arc | load fF | OpenSTA ps | ngspice ps | kit ps | OpenSTA slew ps | ngspice slew ps | kit slew ps |
|---|---|---|---|---|---|---|---|---|
| u7 (mux4_2) | S1 fall to X fall | 4.42 | 318.8 | 315.9 | 307.2 | 98.1 | 93.6 | 87.8 |
| u8 (mux2i_1) | S fall to Y rise | 10.00 | 279.5 | 276.8 | 256.4 | 304.2 | 275.1 | 260.4 |

Path enable_high, enable_n fall:

| stage | arc | load fF | OpenSTA ps | ngspice ps | kit ps | OpenSTA slew ps | ngspice slew ps | kit slew ps |
|---|---|---|---|---|---|---|---|---|
| u9 (ebufn_4) | TE_B fall to Z rise | 58.44 | 280.9 | 281.3 | 340.6 | 299.8 | 299.7 | 372.2 |

Path enable_low, enable_n fall:

| stage | arc | load fF | OpenSTA ps | ngspice ps | kit ps | OpenSTA slew ps | ngspice slew ps | kit slew ps |
|---|---|---|---|---|---|---|---|---|
| u10 (ebufn_4) | TE_B fall to Z fall | 58.74 | 209.2 | 210.0 | 210.2 | 112.5 | 108.8 | 128.6 |

## Checks

Each path's delay was added up again from Salix's own table lookups (salix.liberty.lookup) at the input slew and load that OpenSTA reports for each stage. The sums differ from OpenSTA's delays by 7.5e-08 of the delay at most, and the bound is 1%.

The SDF that `write_sdf` wrote was read back with `read_sdf` in a fresh OpenSTA session, with no warning in either session, and every annotated stage delay agrees with the report within 1 fs, the rounding of the SDF's six digits in ns. `read_sdf` leaves the three-state enable arcs unannotated (u10 TE_B to Z, u9 TE_B to Z), so for those stages the IOPATH values in the SDF text were compared with the report instead.

OpenSTA counts a three-state output's own pin capacitance in the load that its driver sees (ebufn_4 Z fall 8.74 fF, ebufn_4 Z rise 8.44 fF), on top of the port load, and each of these equals the output's written capacitance of the same edge. The library's tables of a three-state output are indexed by that total, so OpenSTA looks each such stage up at the point whose run drove the port load alone.

Not covered: the disabling edge of the enable pin, whose output floats and has no 50% crossing, and the kit's library, which is timed for comparison and not gated.
