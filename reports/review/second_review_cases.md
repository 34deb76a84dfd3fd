# Second review cases

Three cases filed against the plan were run on the kit: two ngspice transients on a single switch, and one header read of two kit Liberty files. The decks, the wrapper that runs them and the header script are in reports/review/. Every number below comes from those runs.

## Running the decks

The decks load the models with `.lib "sky130.lib.spice" tt`, so no machine path is written into them. `reports/review/run_decks.sh` makes a temporary run folder outside the repository and links into it `sky130.lib.spice` from `$PDK_ROOT/sky130A/libs.tech/combined` together with the `continuous`, `corners` and `rescap` folders, because the model file includes its parts by relative path. It writes a `.spiceinit` holding `set ngbehavior=hsa` and `set num_threads=1`, copies every deck in, and runs each one as

```
SPICE_USERINIT_DIR=<run folder> OMP_NUM_THREADS=1 ngspice -b <deck>.sp -o <deck>.log
```

It then prints any error or warning line of the log and the measurements. The script is started from the repository root as `reports/review/run_decks.sh`. ngspice-45 was used, and each deck takes about 8 s, nearly all of it spent loading the models. No deck log held an error or warning line.

All runs are at tt, 25 C and 1.8 V. Both devices are W = 1 um and L = 0.15 um, written as `w=1 l=0.15`. The nfet body is at 0 V and the pfet body at 1.8 V. The load starts at 0 V through `.ic`, because the off switch would otherwise charge it in the operating point. ngspice gives the current of a voltage source as flowing into its positive terminal, so the charge a source delivers comes out negative in the log. It is given as a positive number here.

## Device scale

Deck `device_scale_check.sp` biases each device at |V_GS| = |V_DS| = 1.8 V and prints the drain currents from the operating point. The log reports `option SCALE: Scale is set to 1e-06 for instance and model parameters`, so `w=1 l=0.15` is taken in microns.

| Device | Drain current |
|---|---|
| sky130_fd_pr__nfet_01v8 | 476.9 uA |
| sky130_fd_pr__pfet_01v8_hvt | 133.7 uA |
| supply total | 610.6 uA |

Both currents are of the order expected for a 1 um wide device at full bias, which confirms the scale.

## Case 1: transmission gate against the nMOS-only model

Deck `case1_transmission_gate.sp` holds both circuits. Each has its own 1.8 V source on node A, a gate ramp from 0 to 1.8 V in 100 ps and C_L = 10 fF, with a 0 V source in series with C_L to read the load current. The nMOS-only switch is a single sky130_fd_pr__nfet_01v8. The transmission gate adds a sky130_fd_pr__pfet_01v8_hvt in parallel, whose gate ramps from 1.8 V to 0 over the same 100 ps. The transient is `.tran 1p 10n`.

| Quantity | nMOS only | Transmission gate |
|---|---|---|
| V_out at 1 ns | 1.0451 V | 1.8000 V |
| V_out at 10 ns | 1.1408 V | 1.8000 V |
| C_L times V_out at 10 ns | 11.408 fC | 18.000 fC |
| integral of the load current, 0 to 10 ns | 11.408 fC | 18.000 fC |
| charge from the node A source, 0 to 10 ns | 10.971 fC | 19.807 fC |

The nMOS-only switch delivers 36.6% less charge to C_L than the transmission gate (ngspice `shortfall` = 0.366222). Counted at the node A source the shortfall is 44.6%, because the transmission gate also charges the junction and gate capacitances of the pfet. A rerun with `.tran 0.2p 10n 0 0.2p` gave the same levels to five digits and a shortfall of 0.366228.

The case holds. The nMOS-only level of 1.045 V at 1 ns is close to the plan's 1.035 V, but it is still rising at 10 ns, and the transmission gate reaches the full 1.8 V within 1 ns, so the nMOS-only model misstates both the final level and the charge of a transmission gate by more than a third.

## Case 2: which pin supplies the charge

Deck `case2_select_pin_charge.sp` is the nMOS-only switch of case 1 with the select ramp on its own source VS and node A held at 1.8 V by VA. The charge of each source is integrated with `integ` over the whole run and over the 100 ps ramp alone.

| Quantity | Value |
|---|---|
| charge from VA (node A), 0 to 10 ns | 10.972 fC |
| charge from VS (select pin), 0 to 100 ps | 1.555 fC |
| charge from VS (select pin), 0 to 10 ns | 1.143 fC |
| charge into C_L, 0 to 10 ns | 11.408 fC |
| V_out at 10 ns | 1.1408 V |
| 2 fF pin capacitance times 1.8 V | 3.600 fC |

VA and VS together deliver 12.115 fC, of which 0.707 fC leaves through the grounded body by way of the device capacitances. The select pin gives back 0.41 fC after the ramp as the source node rises under the gate.

The case holds. Node A supplies 9.6 times the charge of the select pin, and the select pin's net 1.143 fC is 32% of the 3.6 fC implied by a 2 fF pin capacitance. The charge through an on switch must therefore be compared with the capacitance of the pin at node A, not with that of the select pin.

## Case 6: merging slow cells into a fast library

`case6_read_headers.py` parses `sky130_fd_sc_hd__ff_n40C_1v76.lib` and `sky130_fd_sc_hd__ss_n40C_1v76.lib` from `$PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd/lib` with `salix.liberty.parser.parse_file` and reads them with `salix.liberty.header.read_header`. It was run from the repository root as

```
PYTHONPATH=. build/venv/bin/python reports/review/case6_read_headers.py
```

and took 13 s for both files.

| Entry | ff_n40C_1v76 | ss_n40C_1v76 | Differs |
|---|---|---|---|
| time_unit | 1ns | 1ns | no |
| capacitive_load_unit | 1 pf | 1 pf | no |
| voltage | 1.76 V | 1.76 V | no |
| temperature | -40 C | -40 C | no |
| input_threshold_pct_rise | 50 | 50 | no |
| input_threshold_pct_fall | 50 | 50 | no |
| output_threshold_pct_rise | 50 | 50 | no |
| output_threshold_pct_fall | 50 | 50 | no |
| slew_lower_threshold_pct_rise | 20 | 20 | no |
| slew_lower_threshold_pct_fall | 20 | 20 | no |
| slew_upper_threshold_pct_rise | 80 | 80 | no |
| slew_upper_threshold_pct_fall | 80 | 80 | no |
| slew_derate_from_library | 1 | 1 | no |
| operating_conditions name | ff_n40C_1v76 | ss_n40C_1v76 | yes |
| operating_conditions process | 1 | 1 | no |
| process_corner | ff | ss | yes |

`nom_voltage`, `nom_temperature` and `nom_process` are also equal in the two files (1.76, -40 and 1).

The case holds. Units, thresholds, derate, voltage and temperature are the same, so a merge that refuses only on those entries would add ss cells to the ff library without complaint. The process value is 1 in both files, so only the operating conditions name and the process corner from `read_header` tell the two apart, and the merge check must compare the process corner as well.
