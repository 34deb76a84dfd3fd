# Speed of the numerical waveform variant, tt_025C_1v80

Made by `build/venv/bin/python reports/study/passgate_speed.py` with ngspice-45, one process on one core. The numerical variant ran 1000 points drawn in log space (seed 20261220, W 0.42 to 3 um, C_L 3 to 200 fF, tau 0.01 to 1.5 ns) as one batch. ngspice ran the same structure's first 10 points as transients in one process, and the time per transient is the difference against a process with one, so that the model load is left out.

| figure | value |
|---|---|
| batch of 1000 points | 0.88 s |
| model, per point | 0.884 ms |
| ngspice, per transient | 325.7 ms |
| ratio | 368 |
