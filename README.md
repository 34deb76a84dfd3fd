# Salix

Salix (Switch-Aware Liberty eXchange) reads, edits and writes Liberty files for the sky130_fd_sc_hd cells, and
measures input pin capacitance and timing tables with ngspice on Magic's C-only extractions of the kit layouts.
Every number that it writes comes from its own ngspice runs. The library holds six cells of sky130_fd_sc_hd at
tt_025C_1v80: mux2i_1, mux4_2, xnor3_1, fa_2, a311oi_1 and ebufn_4. A sample of mux2i_1 and ebufn_4 is also
measured on the kit's SPICE netlists, where the planted faults of signoff/pincap.toml live.

## Set-up

`PDK_ROOT` must name the folder that contains `sky130A`. Kit files are read there and never copied into the
repository. The Makefile needs python3 (3.11) with its venv module. It installs lark, numpy, scipy, matplotlib
and pytest into build/venv from requirements.txt, puts this checkout on the venv's path and writes the `salix`
command into build/venv/bin.

    make lib     # extracts the six cells with Magic, then builds build/lib/salix_pincap_lib_tt_025C_1v80.lib
    make test    # runs the tests, builds both libraries and signs them off with every signoff/NAME.toml

| Variable | Meaning | Default |
|---|---|---|
| `JOBS` | ngspice processes at once, at least 1 | the number of cores (`nproc`) |
| `CORNER` | kit corner, as the kit names it; a corner needs a grid file in salix/pincap/grids/ | `tt_025C_1v80` |

For example `make lib JOBS=2`. `make lib` alone, in a fresh clone of commit a356f56 with an empty HOME, took
15 min 34 s on 2 cores (`taskset -c 0,1 make lib JOBS=2`, of which the build took 892 s) and 9 min 52 s on 8
cores (`make lib JOBS=8`, build 545 s), in runs of 20 December 2026 on this machine. Both include the venv and
its packages (about 40 s), and both ran 7,877 transients in 20 ngspice processes. On 8 cores the time is set by
the longest chain of one cell's decks (mux4_2's), which run one after another.

`make test` is the project's test command, and `.ci/run` calls it. Besides the tests and both signoff runs, it
runs `make built` (the tests that read the built library), `make paths` (the timed paths, below), `make liberty` (the round trip of the kit's 18 Liberty files, and a subset, merge and scale through
`salix lib`), `make sta` (every written file read by OpenSTA with no warning, and the round-tripped and scaled
copies timed against the originals) and `make synth` (small.v mapped and proven equal). The Liberty commands are
described in the reference manual, chapter "Liberty files". Outside CI, `make refine` adds index points
where interpolation misses and rewrites the grids and the midpoint report, `make midpoints` runs the midpoint
check alone, `make classes` compares plain, extracted and shipped capacitance per pin class, `make charlib` runs CharLib
1.0.0 in a venv of its own and puts its input capacitance beside Salix's, and `make histories` compares
the tables' two input histories.

## The salix command

After `make lib`, or `make build/venv/installed` alone, the command is `build/venv/bin/salix`, or `salix` once
the venv is activated:

    . build/venv/bin/activate
    salix pincap --help
    salix pincap --corner tt_025C_1v80 --jobs 4
    salix pincap --cells mux2i_1 --library my_mux2i

A run with other cells than the six must name its library with `--library`, and no run writes over a library
that holds other cells unless `--replace` is given. Unknown cells, and cells without a grid at the corner, are
refused before any ngspice run. Runs that finished stay in build/cache when a command fails or is stopped
(Ctrl-C or SIGTERM), and the command stops its ngspice processes before it exits.

## Using the library

Read `build/lib/salix_pincap_lib_tt_025C_1v80.lib`, or its committed copy in libs/, with `read_liberty` in OpenSTA.
It holds the six cells only, so a design that uses other kit cells needs the kit's Liberty file of the same corner
as well. ABC cannot map with the six cells alone, because they include no inverter and no two-input gate, so
synthesis reads them merged with kit cells that do (reference manual, chapter "Liberty files", Merge). OpenSTA,
given two libraries that hold the same cell, times that cell with the library read last, while `report_lib_cell`
names the first, and it warns of nothing. Read the kit's file first and Salix's last. This was seen with OpenSTA
3.1.0 on mux2i_1 A0 to Y at 0.1 ns and 10 fF, where the path took 0.2420 ns with the kit's file alone or read last
and 0.2411 ns with Salix's alone or read last.

## Tools

| Tool | Used for | Needed by |
|---|---|---|
| ngspice | every measurement, and the capacitance benches | `make lib`, `make test` |
| OpenSTA (`sta`) | reading every written Liberty file (sta/read_libs.tcl), comparing paths and arcs of a library with its round-tripped or scaled copy, the max-slew test, and the timed paths with their SDF | `make test` |
| Yosys and yosys-abc | mapping synth/designs/small.v with the six-cell library merged with the kit's inv_1, buf_1 and nand2_1, and proving the mapped netlist equal to it, and mapping with the kit's file and its round-tripped copy | `make test` |
| signoff | the project's sign-off | `make test` |
| Magic | C-only extraction of the kit layouts (`salix extract`, `make extract`) | `make lib`, `make test` |

## Build outputs

| Path | Contents |
|---|---|
| build/lib/ | written Liberty files |
| build/magic/ | Magic's extractions of the six cells, checked against the kit SPICE, with Magic's work files |
| build/pincap/ | measured capacitances and tables per corner, netlist kind and cell, from which the library is written |
| build/runs/ | ngspice decks and their output per corner, netlist kind and cell |
| build/cache/ | ngspice results, keyed by the deck, every file that it reads and the ngspice version |
| build/signoff/ | signoff's run folder and report per configuration |
| build/reports/ | histograms of measured over shipped capacitance per pin class |
| build/liberty/ | the round trip of the kit's 18 Liberty files with its report, and the subset, merge and scale outputs |
| build/synth/ | mapped netlists and Yosys logs |

Each cell at each corner has three decks (capacitance, whole tables with the screening runs, then the tables of
the states that the screen kept), and a deck of more than 800 runs is split among several processes. Each ngspice
process has one thread, and no more run at once than `--jobs`. `salix pincap` reports its progress on stderr and
prints its process and transient counts per cell when it finishes. On 2 cores (`taskset -c 0,1`), a fresh clone's
`.ci/run` of commit 22b9e27 with an empty HOME took 2,126 s in all (run of 20 December 2026, with other work on
the machine's other cores). Of that, the tests took 291 s, the extracted six-cell library 7,918 transients in
1,109 s, the plain sample 992 transients in 144 s, the switch fits 48 s, the waveform validation 37 s and the timed
paths 35 s. The rest was the three signoff runs, the tests of the built library, the round trip of the 18 kit files
and the OpenSTA and Yosys checks.

## Timed paths

`salix paths` (`make paths`) times the netlist `sta/designs/paths.v` with OpenSTA through `sta/paths.tcl`, writes
its SDF and reads it back in a fresh session, and simulates the same netlist in ngspice from the extracted
netlists that the library was measured on, with the same input ramp and loads, no wire capacitance, and each
path's side inputs in their slowest state. The paths pass through every cell of the library, with a mux4_2
select path and the ebufn_4 enable among them, on both input edges. Each path's delay must agree with ngspice
within 10%, and a path past that fails the command and CI. The committed report is
`reports/timed_paths_tt_025C_1v80.md`.

## Switch devices

`salix passgate fit --corner tt_025C_1v80` (`make passgate`) sweeps the devices of the kit's switches in ngspice,
sky130_fd_pr__nfet_01v8 and sky130_fd_pr__pfet_01v8_hvt at the widths of the switches of mux4_2 and xnor3_1, and
fits the alpha-power law of the reference paper per bias region, a general current law, and the threshold line
V_TN = d1 Vout + d2. It writes build/passgate/CORNER/fits.json and the report `reports/passgate_fits_CORNER.md`.
`salix passgate validate` (part of `make passgate`) runs the waveform model's three variants against ngspice on
48 unseen points of the reference paper's Fig. 1 structure, writes `reports/passgate_validation_CORNER.md` and the
model's domain, and fails when a class of the numerical variant misses without a pending row or any final level
misses. The reference manual's chapter "Switch devices" defines each fit and variant. `signoff run
signoff/passgate.toml` judges the threshold line and the waveform on points of its own, records the fits' errors,
and plants the d1 fault.

## Sign-off

`signoff` is a tool that the project needs: `signoff run signoff/pincap_lib.toml` judges the six-cell library, and
`signoff run signoff/pincap.toml` the CI sample of mux2i_1 and ebufn_4 with its planted faults, each against fresh
ngspice runs, the kit's tables and the capacitance benches. Only a last line of SIGNOFF PASS is signed off. Open
items stand in signoff/pending, which CI prints on every run. CI also fails when a signoff/NAME.limits.toml is not
included by a signoff/NAME.toml.

Neither library is signed off today. Both configurations end in SIGNOFF OPEN, because signoff's arcs check
simulates each load index of a three-state output as external load, while OpenSTA adds the output's own pin
capacitance to the load that it looks up, and the library's ebufn_4 tables follow OpenSTA, as the kit's own do
(reference manual, "Load of a three-state output"). signoff's items on ebufn_4's A to Z and enable tables
therefore stand in signoff/pending under rows whose reason starts with 'tool:', and they stay open until signoff
reads a three-state index as OpenSTA does. In their place the ebufn_4 bench simulates every three-state table of
ebufn_4 again on signoff's netlist and prints `three_state_table_share`, which a locked specification row holds
at 1 or less, so a miss there fails CI.

## Layout

| Path | Contents |
|---|---|
| salix/paths.py, sta/paths.tcl, sta/designs/ | the timed paths in OpenSTA and ngspice |
| salix/passgate/ | sweeps and fits of the switch devices, and their benches |
| salix/liberty/ | lark grammar and lexer, tree, writer, header reader, table lookup, Boolean functions, and the `salix lib` operations: round trip, edit, subset, merge, scale |
| sta/ | OpenSTA scripts and the small netlist that they time |
| synth/ | Yosys scripts, the `$_TBUF_` map and synth/designs/small.v |
| salix/spice/ | deck templates and the ngspice runner with its cache |
| salix/netlist.py | subcircuit reader for the kit's SPICE and Magic's extractions |
| salix/extract.py, salix/magic/ | `salix extract` and its Magic script |
| salix/pincap/ | states, arcs, capacitance and table measurement, screening, refinement, library writer, capacitance bench and its three-state table check, class comparison, grids |
| signoff/ | sign-off configuration, locked limits, open items |
| tests/ | pytest; own inputs in tests/cases, planted faults in tests/faults |
| doc/ | reference manual |
| reports/ | short committed reports |
| libs/ | committed libraries that signoff compares with a fresh build |
