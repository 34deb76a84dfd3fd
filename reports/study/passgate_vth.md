# Operating-point vth of a pass transistor, tt_025C_1v80

Made by `build/venv/bin/python reports/study/passgate_vth.py` with ngspice-45. An nfet_01v8 of W 1 um and L 0.15 um is biased with drain and gate at VDD and its source at 0 V and 0.9 V, and ngspice's operating-point vth is read. The same device, drain at VDD and body at ground, charges 10 fF while its gate ramps from 0 to VDD in 0.1 ns.

| figure | value |
|---|---|
| vth at source 0 V | 0.7772 V |
| vth at source 0.9 V | 0.8903 V |
| level where Vout + vth(Vout) = VDD, vth linear through both | 0.9086 V |
| ngspice level 1 ns after the ramp | 1.0520 V |
| ngspice level 10 ns after the ramp | 1.1419 V |
| ngspice level 1000 ns after the ramp | 1.2881 V |
