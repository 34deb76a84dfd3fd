# Step limit and length of table runs, tt_025C_1v80

Made by `build/venv/bin/python reports/study/table_step.py` with ngspice-45. Each cell runs two
arcs in their first and last side state, at slews of 10 ps, 25 ps, 140 ps and 1.5 ns and at the least,
middle and greatest load of its grid, once as the build runs them and once with ngspice's largest step
held to the print step. The last column is the latest 80% crossing of the output after the end of the
input ramp, against the 4.5 ns that a run lasts there at the greatest load.

| cell | runs | largest delay change ps | largest transition change ps | latest 80% crossing after ramp ns |
|---|---|---|---|---|
| mux4_2 | 48 | 0.054 | 0.081 | 2.14 |
| fa_2 | 48 | 0.064 | 0.068 | 2.29 |
| a311oi_1 | 48 | 0.041 | 0.147 | 1.91 |
| mux2i_1 | 48 | 0.045 | 0.076 | 1.95 |
