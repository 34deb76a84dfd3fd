# Salix

Salix (Switch-Aware Liberty eXchange) reads, edits and writes Liberty files for the sky130_fd_sc_hd cells, and
measures input pin capacitance and timing tables with ngspice on the kit's transistor netlists. Every number that
it writes comes from its own ngspice runs. The first library holds sky130_fd_sc_hd__mux2i_1 and
sky130_fd_sc_hd__ebufn_4 at tt_025C_1v80.

## Set-up

`PDK_ROOT` must name the folder that contains `sky130A`. Kit files are read there and never copied into the
repository. The Makefile needs python3 (3.11) with its venv module, and installs lark, numpy, scipy and pytest
into build/venv from requirements.txt.

    make lib     # installs what is missing into build/venv, then builds build/lib/salix_pincap_tt_025C_1v80.lib
    make test    # runs the tests, builds the library and signs it off with signoff/pincap.toml

`make test` is the project's test command, and `.ci/run` calls it.

## Tools

| Tool | Used for | Needed by |
|---|---|---|
| ngspice | every measurement, and the capacitance benches | `make lib`, `make test` |
| OpenSTA (`sta`) | reading written Liberty files (through signoff), and the max-slew test | `make test` |
| Yosys | mapping with written Liberty files (through signoff today) | `make test` |
| signoff | the project's sign-off | `make test` |
| Magic | C-only re-extraction of kit cells (not built yet) | none yet |

## Build outputs

| Path | Contents |
|---|---|
| build/lib/ | written Liberty files |
| build/pincap/ | measured capacitances and tables per corner and cell, from which the library is written |
| build/runs/ | ngspice decks and their output per corner and cell |
| build/cache/ | ngspice results, keyed by the deck, every file that it reads and the ngspice version |
| build/signoff/ | signoff's run folder and report per configuration |

The build runs one ngspice process per cell and corner, each with one thread, so the two cells take two
processes. `salix pincap` reports its progress on stderr and prints its process and transient counts when it
finishes. On 2 cores (`taskset -c 0,1`), a fresh clone's `.ci/run` built the library from 992 transients in 144 s
and took 236 s in all, tests, signoff and its four faults included (run of 19 December 2026 on commit 636e8ef).

## Sign-off

`signoff run signoff/pincap.toml` judges the written library against fresh ngspice runs, the kit's tables, the
capacitance benches and the planted faults. Only a last line of SIGNOFF PASS is signed off. Open items stand in
signoff/pending, which CI prints on every run.

## Layout

| Path | Contents |
|---|---|
| salix/liberty/ | lark grammar, tree, writer, header reader, table lookup |
| salix/spice/ | deck templates and the ngspice runner with its cache |
| salix/netlist.py | subcircuit reader for the kit's SPICE |
| salix/pincap/ | states, arcs, capacitance and table measurement, library writer, capacitance bench, grids |
| signoff/ | sign-off configuration, locked limits, open items |
| tests/ | pytest; own inputs in tests/cases, planted faults in tests/faults |
| doc/ | reference manual |
| reports/ | short committed reports |
| libs/ | committed library that signoff compares with a fresh build |
