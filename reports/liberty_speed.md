# Liberty reader speed

Each figure is the median of 5 whole processes per reader and file, each reader run once in turn so that a change of load on the machine falls on all of them alike. The wall time is that of the whole process, from start to exit, and peak memory is the maximum resident set size that `/usr/bin/time -v` reports. A Salix process starts Python, imports the reader and parses the file (Salix parse), or also writes the library to a temporary file (Salix parse and write). OpenSTA runs `read_liberty` from a script and exits, and Yosys runs `read_liberty -lib`.

The target for the tt_025C_1v80 file is a Salix parse within 4 times OpenSTA's `read_liberty` in the same run. In this run the ratio is 3.00, so the target is met.

## tt_025C_1v80

sky130_fd_sc_hd__tt_025C_1v80.lib, 12.8 MB.

| Reader | Median wall time (s) | Range (s) | Peak memory (MiB) | Throughput (MB/s) | Salix parse time over this reader's |
|---|---|---|---|---|---|
| OpenSTA read_liberty | 0.79 | 0.53 to 0.83 | 49 | 16.2 | 3.00 |
| Yosys read_liberty -lib | 0.24 | 0.17 to 0.32 | 58 | 53.3 | 9.87 |
| Salix parse | 2.38 | 1.54 to 3.09 | 103 | 5.4 |  |
| Salix parse and write | 2.80 | 2.37 to 3.19 | 112 | 4.6 |  |

Inside the Salix process, parsing took 1.90 s and writing 0.47 s (medians), so writing is 20% of a parse and write. Salix parsed the file in 3.00 times OpenSTA's time and 9.87 times Yosys's.

## ff_n40C_1v95_ccsnoise

sky130_fd_sc_hd__ff_n40C_1v95_ccsnoise.lib, 71.3 MB.

| Reader | Median wall time (s) | Range (s) | Peak memory (MiB) | Throughput (MB/s) | Salix parse time over this reader's |
|---|---|---|---|---|---|
| OpenSTA read_liberty | 2.55 | 2.17 to 3.01 | 50 | 27.9 | 3.30 |
| Yosys read_liberty -lib | 0.89 | 0.84 to 0.96 | 159 | 80.4 | 9.49 |
| Salix parse | 8.41 | 6.25 to 12.17 | 402 | 8.5 |  |
| Salix parse and write | 9.21 | 8.15 to 10.12 | 443 | 7.7 |  |

Inside the Salix process, parsing took 7.01 s and writing 1.72 s (medians), so writing is 20% of a parse and write. Salix parsed the file in 3.30 times OpenSTA's time and 9.49 times Yosys's.

## Run

| Item | Value |
|---|---|
| Command | `build/venv/bin/python reports/study/liberty_speed.py --output reports/liberty_speed.md` |
| Date | 2026-12-20 14:45 UTC |
| Cores | 8 in the machine, 2 open to the run |
| Load average (1 min) at start and end | 2.24 and 2.19 |
| Salix | 60bd73c |
| OpenSTA | 3.1.0 |
| Yosys | 0.69+post |
| Python | 3.11.7 |
| lark | 1.3.1 |

This page is written by reports/study/liberty_speed.py. Run it again rather than editing the figures.
