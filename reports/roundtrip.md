# Round trip of the Liberty files

Each file is parsed, written and parsed again, and the two trees are compared statement by statement (group names and arguments, attribute names, values with their quoting, and order, numbers by the float they denote). Every file runs in a worker process of its own, and its peak memory is that worker's maximum resident set size. Lines differing counts the lines of the input that have no identical line in the written file, matched as multisets, so it does not depend on where a line moved. It is a measure of layout and not a check.

This file was written by `salix lib roundtrip` on 2026-12-20 14:45 UTC, with 4 workers on 4 cores (Python 3.11.7, lark 1.3.1). Command:

```
salix lib roundtrip $PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd/lib/sky130_fd_sc_hd__ff_100C_1v65.lib $PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd/lib/sky130_fd_sc_hd__ff_100C_1v95.lib $PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd/lib/sky130_fd_sc_hd__ff_n40C_1v56.lib $PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd/lib/sky130_fd_sc_hd__ff_n40C_1v65.lib $PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd/lib/sky130_fd_sc_hd__ff_n40C_1v76.lib $PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd/lib/sky130_fd_sc_hd__ff_n40C_1v95.lib $PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd/lib/sky130_fd_sc_hd__ff_n40C_1v95_ccsnoise.lib $PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd/lib/sky130_fd_sc_hd__ss_100C_1v40.lib $PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd/lib/sky130_fd_sc_hd__ss_100C_1v60.lib $PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd/lib/sky130_fd_sc_hd__ss_n40C_1v28.lib $PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd/lib/sky130_fd_sc_hd__ss_n40C_1v35.lib $PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd/lib/sky130_fd_sc_hd__ss_n40C_1v40.lib $PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd/lib/sky130_fd_sc_hd__ss_n40C_1v44.lib $PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd/lib/sky130_fd_sc_hd__ss_n40C_1v60.lib $PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd/lib/sky130_fd_sc_hd__ss_n40C_1v60_ccsnoise.lib $PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd/lib/sky130_fd_sc_hd__ss_n40C_1v76.lib $PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd/lib/sky130_fd_sc_hd__tt_025C_1v80.lib $PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd/lib/sky130_fd_sc_hd__tt_100C_1v80.lib --output-dir /tmp/rt --jobs 4
```

| File | Size (MB) | Parse (s) | Write (s) | Parse again (s) | Peak memory (MiB) | Result | Lines | Lines differing | Differing apart from white space |
|---|---:|---:|---:|---:|---:|---|---:|---:|---:|
| sky130_fd_sc_hd__ff_100C_1v65.lib | 12.8 | 2.2 | 0.5 | 2.8 | 156 | equal | 173157 | 81409 | 436 |
| sky130_fd_sc_hd__ff_100C_1v95.lib | 12.8 | 2.8 | 0.8 | 2.1 | 156 | equal | 173157 | 81409 | 436 |
| sky130_fd_sc_hd__ff_n40C_1v56.lib | 12.8 | 2.3 | 0.5 | 2.3 | 156 | equal | 173157 | 81409 | 436 |
| sky130_fd_sc_hd__ff_n40C_1v65.lib | 12.8 | 1.9 | 0.4 | 2.2 | 156 | equal | 173157 | 81409 | 436 |
| sky130_fd_sc_hd__ff_n40C_1v76.lib | 12.8 | 1.6 | 0.4 | 1.7 | 156 | equal | 173157 | 81409 | 436 |
| sky130_fd_sc_hd__ff_n40C_1v95.lib | 12.9 | 2.6 | 0.6 | 2.6 | 156 | equal | 174985 | 83221 | 436 |
| sky130_fd_sc_hd__ff_n40C_1v95_ccsnoise.lib | 71.3 | 11.0 | 2.6 | 9.7 | 670 | equal | 634489 | 343229 | 436 |
| sky130_fd_sc_hd__ss_100C_1v40.lib | 12.8 | 2.2 | 0.5 | 1.8 | 156 | equal | 173159 | 81410 | 436 |
| sky130_fd_sc_hd__ss_100C_1v60.lib | 12.8 | 2.2 | 0.5 | 2.1 | 156 | equal | 173159 | 81410 | 436 |
| sky130_fd_sc_hd__ss_n40C_1v28.lib | 12.8 | 2.7 | 0.5 | 2.4 | 156 | equal | 173158 | 81409 | 436 |
| sky130_fd_sc_hd__ss_n40C_1v35.lib | 12.8 | 1.5 | 0.3 | 1.9 | 156 | equal | 173159 | 81410 | 436 |
| sky130_fd_sc_hd__ss_n40C_1v40.lib | 12.8 | 2.2 | 0.5 | 1.7 | 156 | equal | 173159 | 81410 | 436 |
| sky130_fd_sc_hd__ss_n40C_1v44.lib | 12.8 | 2.1 | 0.5 | 2.0 | 156 | equal | 173158 | 81409 | 436 |
| sky130_fd_sc_hd__ss_n40C_1v60.lib | 12.9 | 2.3 | 0.6 | 2.3 | 156 | equal | 174979 | 83222 | 436 |
| sky130_fd_sc_hd__ss_n40C_1v60_ccsnoise.lib | 67.9 | 9.0 | 2.4 | 8.9 | 641 | equal | 608715 | 328629 | 436 |
| sky130_fd_sc_hd__ss_n40C_1v76.lib | 12.8 | 2.1 | 0.5 | 2.0 | 156 | equal | 173145 | 81391 | 436 |
| sky130_fd_sc_hd__tt_025C_1v80.lib | 12.8 | 2.0 | 0.5 | 1.7 | 156 | equal | 173157 | 81409 | 436 |
| sky130_fd_sc_hd__tt_100C_1v80.lib | 12.8 | 2.7 | 0.5 | 1.9 | 156 | equal | 173157 | 81409 | 436 |

18 of 18 files gave equal trees. The run took 56 s of wall time.
