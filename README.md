# Salix

Salix (Switch-Aware Liberty eXchange) reads, edits and writes Liberty files for the sky130_fd_sc_hd cells, and
measures input pin capacitance and timing tables with ngspice on the kit's transistor netlists. Every number that
it writes comes from its own ngspice runs. The first library holds sky130_fd_sc_hd__mux2i_1 and
sky130_fd_sc_hd__ebufn_4 at tt_025C_1v80.

## Set-up

    make lib     # installs what is missing into build/venv, then builds build/lib/salix_pincap_tt_025C_1v80.lib
    make test    # runs the tests, builds the library and signs it off with signoff/pincap.toml

`make test` is the project's test command, and `.ci/run` calls it. Both read the kit through `$PDK_ROOT`.

## Tools

| Tool | Used for |
|---|---|
| ngspice | every measurement, and the capacitance benches |
| OpenSTA (`sta`) | reading written Liberty files (through signoff today) |
| Yosys | mapping with written Liberty files (through signoff today) |
| Magic | C-only re-extraction of kit cells (not built yet) |
| signoff | the project's sign-off |

Python 3.11 with lark, numpy, scipy and pytest is installed into build/venv from requirements.txt.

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
