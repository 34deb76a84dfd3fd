# Salix

Salix (Switch-Aware Liberty eXchange) reads, edits and writes Liberty files for the sky130_fd_sc_hd cells, and
measures input pin capacitance and timing tables with ngspice on the kit's transistor netlists. Every number that
it writes comes from its own ngspice runs. The library holds six cells of sky130_fd_sc_hd at tt_025C_1v80: mux2i_1,
mux4_2, xnor3_1, fa_2, a311oi_1 and ebufn_4.

## Set-up

`PDK_ROOT` must name the folder that contains `sky130A`. Kit files are read there and never copied into the
repository. The Makefile needs python3 (3.11) with its venv module, and installs lark, numpy, scipy, matplotlib
and pytest into build/venv from requirements.txt.

    make lib     # installs what is missing into build/venv, then builds build/lib/salix_pincap_lib_tt_025C_1v80.lib
    make test    # runs the tests, builds both libraries and signs them off with every signoff/NAME.toml

`make test` is the project's test command, and `.ci/run` calls it. Outside CI, `make refine` adds index points
where interpolation misses and rewrites the grids and the midpoint report, `make midpoints` runs the midpoint
check alone, and `make classes` compares measured and shipped capacitance per pin class.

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
| build/reports/ | histograms of measured over shipped capacitance per pin class |

Each cell at each corner has three decks (capacitance, whole tables with the screening runs, then the tables of
the states that the screen kept), and a deck of more than 800 runs is split among several processes. Each ngspice
process has one thread, and no more run at once than `--jobs`. `salix pincap` reports its progress on stderr and
prints its process and transient counts per cell when it finishes. On 2 cores (`taskset -c 0,1`), a fresh clone's
`.ci/run` built the six-cell library from 7,877 transients in 707 s and took 936 s in all, tests and both signoff
runs included (run of 20 December 2026 on commit b5f2610).

## Sign-off

`signoff` is a tool that the project needs: `signoff run signoff/pincap_lib.toml` judges the six-cell library, and
`signoff run signoff/pincap.toml` the CI sample of mux2i_1 and ebufn_4 with its planted faults, each against fresh
ngspice runs, the kit's tables and the capacitance benches. Only a last line of SIGNOFF PASS is signed off. Open
items stand in signoff/pending, which CI prints on every run. CI also fails when a signoff/NAME.limits.toml is not
included by a signoff/NAME.toml.

## Layout

| Path | Contents |
|---|---|
| salix/liberty/ | lark grammar, tree, writer, header reader, table lookup |
| salix/spice/ | deck templates and the ngspice runner with its cache |
| salix/netlist.py | subcircuit reader for the kit's SPICE |
| salix/pincap/ | states, arcs, capacitance and table measurement, screening, refinement, library writer, capacitance bench, class comparison, grids |
| signoff/ | sign-off configuration, locked limits, open items |
| tests/ | pytest; own inputs in tests/cases, planted faults in tests/faults |
| doc/ | reference manual |
| reports/ | short committed reports |
| libs/ | committed libraries that signoff compares with a fresh build |
