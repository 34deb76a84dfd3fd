Design review
=============

Design review of the Salix architecture records a round on the first plan, in which three readers each looked
for one kind of failure: ordinary operation, limits and errors, and budgets. DR-11 came from a planning run after
that round. DR-12 to DR-17 are the cases of a second reading of the plan, each run as the shortest simulation or
header read that shows it (``reports/review/second_review_cases.md``). DR-18 to DR-22 come from the round
"Review of the change that builds all six cells in CI", in which one reader read the changed plan, ran one
ngspice case and one lock case, and recomputed the budget. The table also holds DR-23 to DR-27 from
the round "Review of the pass-transistor model after its feasibility run" in the same document, in which one
reader re-ran the feasibility data and one ngspice case and applied the switch rule to all 437 hd cells. DR-28
to DR-32 come from the round "Review of the change that builds the library on extracted netlists", in which one
reader extracted all six cells with Magic 8.3.629 and ran signoff's validate, reference and extract commands on a
scratch project and one ngspice deck. DR-33 to DR-35 come from the round "Review of the load convention of a
three-state output", in which one reader read the changed plan and signoff's handling of pending rows and timed the
written library in OpenSTA 3.1.0. The table gives each finding, its fix, and the test or run that covers it. A row whose part belongs to a later step
says plainly that it is not covered yet, and that part stands in ``signoff/pending``.

.. list-table::
   :header-rows: 1
   :widths: 6 34 8 28 24

   * - ID
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - DR-1
     - Grid refinement inside CI needs about 9,800 transients for the six cells at one corner, 41 minutes on
       two cores, before extraction or other corners.
     - high
     - CI builds on committed grids (mux2i_1 and ebufn_4 in step 1, the six cells from step 2). The midpoint check
       runs outside CI in every sensitising side state and its report is committed.
     - ``salix pincap --refine`` (``make refine``) and ``reports/midpoints_tt_025C_1v80.md`` for the six cells,
       with ``tests/test_refine.py``.
   * - DR-2
     - One bench for all cells, run again for each of three capacitance faults, takes about 14 minutes.
     - high
     - One bench per cell, and the capacitance faults are planted on mux2i_1, so a fault runs one small bench.
     - ``signoff/pincap.toml``: benches mux2i_1 and ebufn_4 and four faults, timed in the whole signoff run.
   * - DR-3
     - A cache key of deck text and model file names misses a change in the subcircuit, so the select-length
       fault would be served stale results. A changed model file would be too.
     - high
     - The key hashes the ngspice version, the deck and the content of every file that the deck reads through
       ``.lib`` and ``.include``, the subcircuit included.
     - ``tests/test_runner.py`` (a copied model file is edited and the cache misses; a damaged entry is run
       again) and the ``long_select`` fault, whose build measures mux2i_1 again.
   * - DR-4
     - Signing off every shipped corner in CI exceeds the 60-minute limit many times over.
     - medium
     - The locked CI specification names tt_025C_1v80 only. The other corners of the whole library are to be
       signed off outside CI by the pincap_lib configuration.
     - ``signoff/pincap.limits.toml`` and ``signoff/pincap_lib.limits.toml``, both locked and naming
       tt_025C_1v80, included by ``signoff/pincap.toml`` and ``signoff/pincap_lib.toml``. The other corners are
       not built yet and stand in the pending row ``salix:other_corners``.
   * - DR-5
     - XOR-type pins have no held state, so a Miller split against a held state does not exist for them.
     - medium
     - The held case is the same state and edge with each output clamped at its starting level.
     - ``tests/test_capacitance.py`` (a known 1 fF coupling gives the Miller part within 2%) and
       ``tests/test_logic.py`` (every state of an XNOR3 pin is sensitising). No XOR-type kit cell is built yet.
   * - DR-6
     - The operating-point threshold puts the final level at 0.905 V where ngspice reaches 1.034 V, and d1 = 0
       came closer to ngspice, so the d1 fault could not be caught.
     - high
     - V_TN is the constant-current threshold at I_0 W/L, and the ngspice level is read at the same current.
     - Not covered yet: the device fit and threshold line are step 6.
   * - DR-7
     - Where the model's final level is below 50% of VDD and ngspice crosses 50% after 124 ns, a delay gate is
       undecided.
     - high
     - A delay is compared only where both cross 50%, a one-sided crossing fails, and points near 50% form a
       class judged on level and charge.
     - Not covered yet: validation is step 7.
   * - DR-8
     - Source and drain on signal nets counts series stacks as switches in 356 of 437 kit subcircuits.
     - high
     - A switch has neither end on a stack node.
     - Not covered yet: salix-check is step 8. DR-15 changes the stack-node rule.
   * - DR-9
     - Eq. 5 matched at tau/4 has no real solution in sky130 at 1.8 V, because conduction starts at 0.43 tau.
     - high
     - gamma is matched a quarter of the way from 1.3 t_n to tau.
     - Not covered yet: the waveform model is step 7.
   * - DR-10
     - One bench printing ``worst_error_share`` fails the locked rows, which read ``mux2i_1.cap_error_share`` and
       ``ebufn_4.cap_error_share``.
     - medium
     - Two benches named mux2i_1 and ebufn_4, each printing ``cap_error_share``.
     - ``signoff/pincap.toml`` spec rows and ``tests/test_bench.py`` (cases just inside and just past 5% and
       0.05 fF).
   * - DR-11
     - The paper's exponential tail gives 50% to 70% short delays on 11 points at tt_025C_1v80.
     - high
     - An ``exact`` variant solves eq. 3 once the input is at VDD, and only a variant that passes is used.
     - Not covered yet: the waveform model is step 7.
   * - DR-12
     - The model fits only the nfet, while the switches found in mux4_2 and xnor3_1 are transmission gates.
       With 10 fF at tt, an nMOS-only switch leaves the load at 1.045 V after 1 ns and delivers 36.6% less
       charge by 10 ns than a transmission gate, which reaches 1.8 V.
     - high
     - A pfet fit and a transmission-gate model for both edges, with the ramp on source or gate, validated in
       passgate before salix-check uses them. Until then such pins are reported as not judged.
     - ``reports/review/case1_transmission_gate.sp``. The model is not built yet. DR-23 names the pMOS device.
   * - DR-13
     - salix-check compares a select pin's capacitance with channel charge that another pin supplies. With a
       1 um switch and 10 fF, node A supplies 10.97 fC and the select pin 1.14 fC net, against 3.6 fC implied
       by 2 fF.
     - high
     - Channel charge is compared only for the pin that supplies it through a source or drain, and a gate pin
       on the charge into that gate.
     - ``reports/review/case2_select_pin_charge.sp``. salix-check is not built yet. DR-24 changes the rule for
       gate pins.
   * - DR-14
     - The plan allows a class of model points a bound up to twice the specification's, which eases a gate.
     - high
     - No bound is widened. A class that misses 5% or 2 ps is left out of the model's domain and listed with
       its measured error.
     - Not covered yet: validation is step 7. The rule stands in the pending row of the waveform model. DR-26
       keeps one row out of this rule.
   * - DR-15
     - Two nMOS pass transistors in series share an inner net that is no port, drives no gate and touches one
       polarity, so the plan's rule calls it a stack node and finds neither switch.
     - high
     - A net is a stack node only if it also reaches a supply through stack nodes. The two-transistor chain
       becomes a test.
     - Not covered yet: salix-check is step 8.
   * - DR-16
     - CI at three corners would exceed 60 minutes by the plan's budget of 16 minutes a corner.
     - medium
     - Before step 5 adds corners, the CI sample is sized by transient count for three corners.
     - Not covered yet. A fresh clone's ``.ci/run``, held to two cores with ``taskset``, built the plain sample
       at tt_025C_1v80 in 195 s (936 transients in 4 ngspice processes) and ran for 281 s in all, signoff and
       its four faults included.
   * - DR-17
     - A merge compares units, thresholds, voltage and temperature, but not process, and ff_n40C_1v76 and
       ss_n40C_1v76 agree in all of these and in the process value (1).
     - medium
     - A merge is also refused when the process corner of the operating conditions' name differs, tested with
       those two files.
     - ``reports/review/case6_read_headers.py``. Merge is not built yet.
   * - DR-18
     - A 5% near-tie rule in the screening pass builds every side state of mux4_2: the eight side states of A0
       to X agree within 0.06% at all five screening points, so all eight tables are built, 5,300 to 6,900
       transients in one serial process.
     - high
     - States that agree within 1% at every screening point, in delay and in transition, count as one. A table
       is built in each state that is slowest at one or more screening points. The midpoint check runs every
       state.
     - ``tests/test_screening.py`` (slowest state in both orders, a merge just inside 1%, both built just past
       it, every state that is slowest somewhere built). In the build of ``make refine`` of 20 December 2026 at
       tt_025C_1v80, each of A0 to A3 of mux4_2 was built in one of its eight side states per edge, S1 in one,
       and S0 in two or three. The midpoint check of that run ran every side state of mux4_2 at 120 points per
       table and found none outside 5% or 2 ps (``reports/midpoints_tt_025C_1v80.md``).
   * - DR-19
     - The CI budget through step 5 was never added up; from counts and step 1's rates it came to 40 to 58
       minutes of core time on two cores.
     - high
     - Each step measures its part on two cores, and step 5 shrinks its sample at the two new corners if the
       total would pass 40 minutes.
     - Measured for step 2. A fresh clone of commit b5f2610, held to two cores with ``taskset -c 0,1`` on an
       otherwise idle machine, ran ``.ci/run`` green in 936 s on 20 December 2026. The six-cell build took 707 s
       for 7,877 transients in 20 ngspice processes, and the rest is the tests and both signoff runs. An earlier
       run of the same kind on commit 968cd21, whose benches were split among the cores, took 835 s. Before
       each run's plot was deleted (``destroy all``), a process slowed with every run it held, and a run on
       commit f68b190 was stopped after 37 minutes with fa_2 unfinished. Step 5 still has to size its sample for
       two more corners.
   * - DR-20
     - "Left out and listed" cannot apply to a capacitance miss: dropping mux4_2 for a written 5.0 fF against a
       direct 5.4 fF makes its bench fail on a missing cell, and the locked row fails.
     - medium
     - A capacitance bench repeats the build's method, so its miss is a fault in the build and fails CI. Only
       tables and arcs are left out and listed. A kit median that misses at a corner that CI builds fails CI.
     - ``tests/test_capacitance_miss.py``: 5.0 fF against 5.4 fF gives a share of 1.48, a pending row that
       names the row of mux4_2 in the locked specification fails CI, and a library without the cell stops its
       bench.
   * - DR-21
     - ``signoff lock`` passes a copied limits file that no configuration includes, so six locked rows could go
       unjudged.
     - medium
     - ``.ci/run`` checks that each ``signoff/NAME.limits.toml`` is included by ``signoff/NAME.toml``, and
       ``make test`` runs every ``signoff/NAME.toml``. The pending row ``salix:limits_included`` records the gap
       in the tool.
     - ``tests/test_pending.py``: a limits file with no configuration fails, as does a configuration that
       includes another file or cannot be read.
   * - DR-22
     - The second configuration's decks cannot come from the cache, because signoff builds nothing and its
       benches run uncached in a folder that every run empties.
     - low
     - The demand was dropped. The benches of mux2i_1 and ebufn_4 run in both configurations.
     - Nothing to cover. The measured CI time of DR-19 includes both configurations.
   * - DR-23
     - The plan fitted pfet_01v8, which no kit switch uses. The switches of mux4_2 and xnor3_1 are built with
       pfet_01v8_hvt, found 260 times across the hd cells against none for pfet_01v8. At tt with W 0.54 um the
       hvt device carries 58.9 uA against 78.2 uA, and its threshold at I_0 W/L is 0.79 V against 0.64 V.
     - high
     - Every device model that the switch finder returns is fitted. Transmission gates are validated as
       nfet_01v8 with pfet_01v8_hvt.
     - Not covered yet: the device fit is step 6 and validation is step 7.
   * - DR-24
     - salix-check compared a gate pin on its switch gates alone. No hd input sits at a switch's source or drain,
       and the switch gates are only 48% to 63% of the pin's gate width (mux4_2 S1, xnor3_1 B and C), so every
       such pin would be a finding whatever the switch does.
     - high
     - A gate pin is compared on its whole charge, the model's gate charge of the switches plus the gate charge
       of the pin's other devices from the held-state run of Release 2. A gate-charge bench checks the sum
       against a direct run.
     - Not covered yet: salix-check and the gate-charge bench are step 8.
   * - DR-25
     - The feasibility run measured nMOS delays at half of the final level (0.51 V) instead of 50% of VDD. At
       0.9 V the numerical model misses 4 of 20 unseen points, for example -10.9% at W 1.22 um, 8.5 fF and
       11 ps, and -7.4% at W 0.99 um, 183 fF and 0.19 ns. With gate coupling it misses 3 of 20.
     - high
     - The plan's waveform table states the threshold that it used. The classes of points are drawn again from
       runs at 50% of VDD.
     - Not covered yet: validation is step 7.
   * - DR-26
     - The d1 fault could pass. With d1 = 0 the nMOS final level is 1.188 V against 1.034 V, so that class
       misses and is left out of the domain. No remaining class uses d1, because a transmission gate settles at
       VDD.
     - high
     - The final level of the nMOS gate-driven structure is a locked specification row that is never left out
       of the domain, and the d1 fault is aimed at it.
     - Not covered yet: the waveform model and the d1 fault are step 7.
   * - DR-27
     - Pins outside the model's domain vanished. The switch nodes of xnor3_1 carry under 6 fF, where the
       transmission-gate model misses, so salix-check would judge no pin of xnor3_1, write nothing and exit 0.
     - medium
     - Such a pin is written as not judged, with its class and the class's measured error, and the summary
       counts these pins. Validation loads include the switch's own diffusion.
     - Not covered yet: the validation loads are step 7 and salix-check is step 8.
   * - DR-28
     - signoff picks the reference bar from the simulated netlist: a file with any capacitor is judged at 10%, one
       with none at 25%. Given ``ext2spice cthresh 0`` before ``ext2spice lvs``, Magic writes mux2i_1 with its
       ports and devices and no capacitor. Under a ``netlist`` key signoff would simulate that file, agree with
       Salix everywhere and judge the median at 25%, so a plain library would be signed off as extracted.
     - high
     - ``signoff/pincap_lib.toml`` sets ``parasitics = "c"``, so signoff extracts the kit layouts itself and
       simulates its own file. ``salix extract`` refuses a subcircuit with no capacitor of nonzero value.
     - ``tests/test_extract.py`` runs the Magic script with the two commands swapped and expects the refusal,
       naming the cell. ``signoff run signoff/pincap_lib.toml`` on 20 December 2026 judged the reference as
       extracted: 4.40% over 7,372 entries, at most 10%.
   * - DR-29
     - With a ``netlist`` key signoff simulates the file that Salix's own reader wrote. The long-select fault
       applied to a copy made Magic's mux2i_1 come out with l=0.3 on the four S devices, and a check of the kit
       netlist against the extraction, reading both through the patched reader, found them equal.
     - medium
     - The same ``parasitics = "c"``. ``salix extract`` rewrites only the ``.subckt`` line and copies the device
       lines as Magic wrote them. The capacitor lines keep Magic's text after the instance name (see DR-32).
     - ``tests/test_extract.py``: every transistor line of the written file equals a line of Magic's output, and
       every capacitor line equals one apart from its name. The capacitance benches of ``pincap_lib`` build
       their decks from signoff's own extraction, and the long-select fault stays on the plain sample of
       ``signoff/pincap.toml``, where it is caught.
   * - DR-30
     - The CI budget was understated. Step 3 left out the two ccsnoise files (139 of 344 MB), step 4's plain
       sample is about 207 s on its own, and step 9 carried the pass-transistor model at two more corners.
       Recomputed from the plan's lines: 43 to 52 minutes on two cores.
     - medium
     - The budget rows were corrected, the corner sample is capacitances and one arc per cell from the start,
       and the model at the other corners runs outside CI.
     - Measured for steps 3 and 4. A fresh clone of commit 60bd73c held to two cores ran ``.ci/run`` green in
       1,431 s, with the round trip of the 18 files in 92 s. A fresh clone of commit c863ca7, on the extracted
       library, ran it green in 1,846 s: tests 194 s, the extracted six-cell build 7,918 transients in 1,159 s,
       the plain sample 992 transients in 100 s, the round trip 78 s, then both signoff runs and the OpenSTA and
       Yosys checks. Both runs were on 20 December 2026, with ``taskset -c 0,1``. Step 9 is not built yet.
   * - DR-31
     - After the move to extracted netlists nothing built the plain side of the per-class comparison, and results
       kept by corner and cell alone would let mux2i_1 and ebufn_4 on the two netlist kinds overwrite each
       other.
     - medium
     - ``salix classes`` (``make classes``, outside CI) measures the six cells' capacitance on both kinds.
       Results and runs are kept under ``build/pincap/CORNER/NETLIST/CELL/`` and ``build/runs/CORNER/NETLIST/CELL/``.
     - ``tests/test_netlist_kinds.py``: measuring ebufn_4 on one kind leaves the other kind's results unchanged,
       in both orders, and a stand-in extraction with 1 fF added on A moves A alone, by 1 fF.
       ``tests/test_classes.py`` covers both kinds in the report.
   * - DR-32
     - Magic's order of capacitor lines changed between two identical runs, and the deck cache hashes the netlist
       text, so every re-extraction would discard the cell's cached runs.
     - low
     - ``salix extract`` writes the lines in one canonical order. The names do not only trade places: 12 runs
       of mux2i_1 on this machine gave 11 different files, and 4 runs under ``setarch -R`` (no address
       randomisation) gave 4 identical ones, so the order follows memory addresses. The capacitor lines are therefore sorted by the text after the
       instance name and renumbered from C0.
     - ``tests/test_extract.py``: two extractions of a cell give the same bytes and the same cache key.
   * - DR-33
     - The stand-in check of the three-state tables ran on Salix's own extraction through Salix's netlist reader.
       A reader fault that doubles L of ebufn_4's output transistors slows A to Z far past 5%, yet the tables, the
       stand-in and the timed path all agree with each other, and signoff's arcs miss stands open under its
       'tool:' row.
     - high
     - The stand-in runs inside the ebufn_4 bench of ``pincap_lib`` and ``pincap`` on signoff's netlist
       (``$SIGNOFF_NETLIST``), through decks of its own (``salix/spice/three_state_bench.sp``), and prints
       ``three_state_table_share``, which the locked row ``ebufn_4_three_state_tables`` holds at 1 or less.
     - ``tests/test_three_state_bench.py``. A run of the bench on a copy of signoff's C-only extraction of
       ebufn_4 with L doubled on the eight transistors whose drain or source is Z printed
       ``three_state_table_share = 12.0848`` (disable ``cell_fall`` at 140 ps, table 23.4 ps against 59.1 ps; A
       to Z ``cell_rise`` at 140 ps and 9.24 fF, table 134.7 ps against 194.3 ps), against 0.502 on the netlist
       as signoff extracted it. Both runs used the library of the change that moved the index, on 20 December
       2026.
   * - DR-34
     - The corner configuration of step 9 signs off one ebufn_4 arc, a table on Z with the new index, and rows
       keyed ``pincap`` do not cover ``pincap_corners``, so CI would fail at step 9.
     - medium
     - One set of 'tool:' rows and the stand-in row for each configuration that signs off ebufn_4.
     - ``signoff/pending`` holds the rows for ``pincap_lib`` and ``pincap``. ``pincap_corners`` is not built yet
       (step 9), and its rows and its locked stand-in row come with it.
   * - DR-35
     - The disable tables have a slew axis only, OpenSTA reads them with no load, and signoff's arcs and reference
       checks skip disable arcs, so no check covered the disable ``cell_fall``, which goes down to -0.103 ns at a
       1.5 ns slew.
     - low
     - Disable tables are not shifted, because their runs hold Z at VDD/2 through an ideal source, and the
       stand-in covers them at one grid point and one midpoint on the slew axis.
     - ``tests/test_three_state_index.py`` (a disable arc keeps no load axis). The stand-in's report on the
       ``pincap_lib`` run of 20 December 2026: disable ``cell_rise`` share 0.038 at 140 ps and 0.502 at 100 ps,
       ``cell_fall`` 0.045 and 0.051.
