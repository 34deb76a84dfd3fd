Measured pin capacitance and timing tables
==========================================

Salix measures each cell at one corner from a transistor netlist of the cell, read by ``salix/netlist.py`` and
written into the run folder, with the kit's combined model library (``libs.tech/combined/sky130.lib.spice``, the
section of the corner's process). Supply, temperature, units, thresholds and slew derate are read from the kit
Liberty file of the corner and are never typed into the code. The cells are mux2i_1, mux4_2, xnor3_1, fa_2,
a311oi_1 and ebufn_4 of sky130_fd_sc_hd. Their library is measured on Magic's C-only extractions of the kit
layouts and written to ``build/lib/salix_pincap_lib_CORNER.lib`` by ``make lib``, and a copy is committed under
``libs/``. The CI sample of ``signoff/pincap.toml`` (mux2i_1 and ebufn_4) is measured on the kit's SPICE
netlists and written to ``build/lib/salix_pincap_CORNER.lib`` by ``make sample``.

The command is ``salix pincap --corner tt_025C_1v80`` (``build/venv/bin/salix``, or ``python -m salix`` from the
project folder), with ``--cells`` and ``--library`` to write another set of cells under another name, and
``--netlist plain`` to measure on the kit's SPICE instead of the extractions. A set other than the six must be
given a library name, and a library that holds other cells is written over only with ``--replace``. Every cell's
subcircuit, grid and extraction are looked up before the kit Liberty file is read, so an unknown cell is refused
at once. ``--only capacitance``, ``--only tables`` and ``--only write`` measure or write one part, taking the
other from ``build/pincap/CORNER/NETLIST/CELL/``. While ngspice runs, the command prints on stderr, per cell and
kind of run, the runs done of those planned, every 50 runs and at the end, and the runs served from the cache.

Netlists
--------

The kit's SPICE netlists hold the transistors without junction areas and without wiring, so a library measured
on them cannot serve sign-off. Their pin capacitances are 0.78 of the shipped values (median over 23 pins, in the
plain build of the six cells at tt_025C_1v80 that made the committed per-class report of step 2) and their delays
are faster than the kit's tables. The written library is therefore measured on C-only extractions of the kit
layouts, and the plain netlists keep two roles: the CI sample of ``signoff/pincap.toml``, where the planted
netlist-reader fault lives, and the plain side of the per-class comparison.

``salix extract --cells CELLS`` (``make extract``, part of ``make lib``) reads each cell's layout from the kit
(``libs.ref/sky130_fd_sc_hd/mag/CELL.mag``) into Magic with the sky130A technology and writes
``build/magic/CELL.spice``. ``build/extracted/`` is left to ``signoff extract``. The Magic script,
``salix/magic/extract.tcl``, extracts with capacitance and coupling and without resistance, and writes SPICE with
``ext2spice lvs``, ``ext2spice cthresh 0`` and ``ext2spice subcircuit top on``, in that order, because ``ext2spice
lvs`` resets the threshold and would otherwise drop every capacitor. Magic's .ext files go to
``build/magic/work/CELL/``, never beside the kit layout, and one Magic process runs per cell.

The written subcircuit has the port order of the kit SPICE. Salix writes only the ``.subckt`` line and two comment
lines, which record the Magic version and the command. Transistor lines are copied as Magic wrote them. Magic
names the coupling capacitors in an order that changes from run to run (11 different files from 12 runs of
mux2i_1 on this machine), so the capacitor lines are sorted by the text after the instance name and renumbered
from C0. Two extractions of a cell therefore give the same file, and the deck cache keeps its runs.

An extraction is refused, with the cell's name, when its transistors differ from the kit SPICE in terminal nets
(source and drain taken as a pair), model, W, L or count, when its ports differ, when it holds an element that is
neither a transistor nor a capacitor, or when it holds no capacitor of nonzero value. A capacitance measured on
such a netlist would look like a finding. A missing layout or ``magic`` command fails with one line, and so does
a Magic run that exits with an error, prints on stderr or writes no netlist.

==========  ===========  ==========================  ============
Cell        Transistors  Capacitors (nonzero / all)  Total, fF
==========  ===========  ==========================  ============
mux2i_1     10           63 / 71                     5.07
mux4_2      28           122 / 141                   13.69
xnor3_1     22           82 / 97                     12.31
fa_2        32           94 / 116                    13.34
a311oi_1    10           55 / 66                     4.04
ebufn_4     20           50 / 51                     8.54
==========  ===========  ==========================  ============

The counts are those of ``salix extract --cells mux2i_1,mux4_2,xnor3_1,fa_2,a311oi_1,ebufn_4 --jobs 4`` with
Magic 8.3.629 on 20 December 2026, which took 2.3 s in all. ``signoff extract`` on the same cells wrote the same
transistors and the same nonzero capacitors, to float round-off, with its own net and instance names.

Results and runs are kept under ``build/pincap/CORNER/NETLIST/CELL/`` and ``build/runs/CORNER/NETLIST/CELL/``,
where NETLIST is ``extracted`` or ``plain``, because mux2i_1 and ebufn_4 are measured on both.
``signoff/pincap_lib.toml`` sets ``parasitics = "c"``, so signoff extracts the kit layouts itself and simulates
its own extraction against Salix's library, and its capacitance benches build their decks from that extraction.
A fault in Salix's extraction or netlist reader therefore shows as a difference.

States
------

The function of each output, and its ``three_state`` condition, is read from the kit Liberty file. For an input
pin, a state of the other inputs is sensitising when toggling the pin changes an output, counting a change
between a driven level and the high-impedance state. Every other state is held. Every state of every input is
measured on both edges, so the held states set the low end of the ranges. A three-state output is measured in
every state that disables it.

======================  ===================================  ===================
Pin                     Sensitising states                   Held states
======================  ===================================  ===================
mux2i_1 A0              2: S=0, A1 either                    2: S=1, A1 either
mux2i_1 A1              2: S=1, A0 either                    2: S=0, A0 either
mux2i_1 S               2: A0 differs from A1                2: A0 equals A1
mux4_2 A0 to A3         8: S0 and S1 select the pin          24
mux4_2 S0, S1           16: the two data inputs between      16
                        which the pin chooses differ
xnor3_1 A, B, C         4: every state                       none
fa_2 A, B, CIN          4: every state moves SUM, and the    none
                        two where the other inputs differ
                        move COUT too
a311oi_1 A1, A2, A3     1: the other A inputs at 1, B1=0,    15
                        C1=0
a311oi_1 B1, C1         7: the other of B1 and C1 at 0, and  9
                        not every A input at 1
ebufn_4 A               1: TE_B=0                            1: TE_B=1
ebufn_4 TE_B            2: A either                          none
ebufn_4 Z (driver off)  none                                 2: TE_B=1, A either
======================  ===================================  ===================

A state of fa_2 is sensitising when the pin moves either output, and its clamped run holds both COUT and SUM.

Capacitance
-----------

The pin is driven by an ideal straight ramp of the measurement slew (its time between the slew thresholds is the
slew times ``slew_derate_from_library``). The current into the pin is integrated between the times at which the
ramp crosses the lower and the upper slew threshold of the kit header (20% and 80% of VDD at every shipped
corner), and the capacitance is that charge divided by the voltage between the thresholds. Each output is loaded
with the measurement load. The output Z of ebufn_4 is measured with the driver off by ramping Z itself through
1 mOhm from an ideal source.

==================  ===========  ===========
Corner              Slew         Load
==================  ===========  ===========
tt_025C_1v80        0.1 ns       5 fF
==================  ===========  ===========

Histories
~~~~~~~~~

In a held state, a node inside the cell can be cut off from both supplies and from every driven net. Such a
node keeps the voltage that the previous edge left on it, and the charge that the pin draws depends on that
voltage. Every state and edge is therefore measured twice:

``op``
    From the DC operating point with the pin at its starting level, where the leakage of the off devices sets
    each floating node.

``prior_edge``
    The pin first makes the opposite edge, at the same slew, 0.5 ns before the measured edge. Each floating node
    then holds what the cell left on it with the pin at its other level.

Each run echoes the pin's level before any edge, so a run that missed its history fails. Both histories are run
for every cell. The floating nodes of the six cells are listed below. Those of mux2i_1 and ebufn_4 were found by
reading their kit netlists. Those of the other four were found by a switch-level pass over every static input
state of each kit netlist, with each device taken as an ideal switch, and each node was then confirmed by reading
its devices' records. xnor3_1 has none, because one device of each of its transmission-gate pairs is on in every
state. The pass does not give the voltage that a node holds.

=========  ============  ================================================  ============================
Cell       Node          Position                                          Floats when
=========  ============  ================================================  ============================
mux2i_1    a_27_297#     between the S and A0 pMOS of the A0 branch        S=1, A0=1
mux2i_1    a_27_47#      between the A0 and the inverted-S nMOS            S=1, A0=0
mux2i_1    a_204_297#    between the inverted-S and A1 pMOS                S=0, A1=1
mux2i_1    a_193_47#     between the A1 and S nMOS                         S=0, A1=0
ebufn_4    a_320_309#    between the TE_B pMOS and the data pMOS           TE_B=1, A=0
ebufn_4    a_393_47#     between the data nMOS and the enable nMOS         TE_B=1, A=1
mux4_2     a_1279_413#   between the A0 and S0 pMOS of the A0 branch       S0=1, A0=1
mux4_2     a_1281_47#    between the A0 and the inverted-S0 nMOS           S0=1, A0=0
mux4_2     a_1060_369#   between the A1 and inverted-S0 pMOS               S0=0, A1=1
mux4_2     a_1064_47#    between the A1 and S0 nMOS                        S0=0, A1=0
mux4_2     a_193_369#    between the A2 and S0 pMOS                        S0=1, A2=1
mux4_2     a_193_47#     between the A2 and inverted-S0 nMOS               S0=1, A2=0
mux4_2     a_372_413#    between the A3 and inverted-S0 pMOS               S0=0, A3=1
mux4_2     a_397_47#     between the A3 and S0 nMOS                        S0=0, A3=0
fa_2       a_289_371#    between the series A and B pMOS of the carry      A=1, B=1
fa_2       a_294_47#     between the series A and B nMOS of the carry      A=0, B=0
fa_2       a_473_371#    between the parallel A, B pMOS and the CIN pMOS   A=1, B=1, CIN=1
fa_2       a_473_47#     between the parallel A, B nMOS and the CIN nMOS   A=0, B=0, CIN=0
fa_2       a_1266_371#   between the series A and B pMOS of the sum        A=1 with B=1 or CIN=1
fa_2       a_1171_369#   between the series B and CIN pMOS of the sum      CIN=1 with A=1 or B=1
fa_2       a_1266_47#    between the series A and B nMOS of the sum        A=0 with B=0 or CIN=0
fa_2       a_1194_47#    between the series B and CIN nMOS of the sum      CIN=0 with A=0 or B=0
a311oi_1   a_109_297#    between the parallel A pMOS and the B1 pMOS       A1=A2=A3=1 with B1=1 or C1=1
a311oi_1   a_376_297#    between the B1 and C1 pMOS                        C1=1 with B1=1 or A1=A2=A3=1
a311oi_1   a_109_47#     between the A3 and A2 nMOS                        A3=0 with A1=0 or A2=0
a311oi_1   a_194_47#     between the A2 and A1 nMOS                        A1=0 with A2=0 or A3=0
=========  ============  ================================================  ============================

In the other level of the data input the node is joined to the output through one on device. An nMOS device
passes a high output only to a threshold below VDD, and a pMOS device a low output only to a threshold above
ground, so the node's starting voltage depends on the history there too.

Outputs
~~~~~~~

A driven output starts at the level that the cell drives. From the operating point, a three-state output that is
off before the edge starts at the rail opposite to the level it will be driven to. After a prior edge, an output
that the prior edge turned off keeps the level it was driven to, so the enable edge that follows does not move it
and that run counts as held. An output that is off both before and after the edge (Z of ebufn_4 while A moves
with TE_B=1) has no level of its own, so each such run is made twice, with the output starting at 0 V and at
VDD. A state whose output is off throughout with no starting level given is refused.

Written attributes
~~~~~~~~~~~~~~~~~~

``rise_capacitance``, ``fall_capacitance``
    The greatest value over the sensitising states and both histories for that edge of the pin, with the output
    switching. A pin with no sensitising state (Z of ebufn_4) takes the greatest value over its measured states.

``rise_capacitance_range``, ``fall_capacitance_range``
    The least and greatest value over every measured state of that edge, sensitising and held, both histories
    and both starting levels of an output that is off.

``capacitance``
    The mean of ``rise_capacitance`` and ``fall_capacitance``, as the kit writes it.

``salix_miller_rise_capacitance``, ``salix_miller_fall_capacitance``
    The Miller part in the state and history that set the edge capacitance. It is the capacitance with the
    output switching less the capacitance in the same state, edge and history with each output clamped at its
    starting level, through 1 mOhm from an ideal source. In a prior-edge run the clamp source makes the prior
    edge as the cell would, so both runs start from the same internal levels. The clamp exists in every state,
    so XOR-type pins have a Miller part too. The attributes are declared with ``define``. They can be slightly
    negative where the output's move lowers the gate charge (mux2i_1 S, falling).

The capacitance bench of each cell (the ``[[bench]]`` entries of ``signoff/pincap_lib.toml``, one per cell, and
mux2i_1 and ebufn_4 in ``signoff/pincap.toml``) repeats these
runs from signoff's own header and netlist, without Salix's netlist reader, recomputes each written figure, and
prints ``cap_error_share``: the largest difference as a share of 5% of the direct value or 0.05 fF, whichever is
larger. The locked specification holds it at 1 or less.

Stand-in check of the three-state tables
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

For a cell with a three-state output, the same bench also checks every table of that output, because signoff's
arcs check reads their load index as external load and skips the disable tables (see "Load of a three-state
output"). Its decks come from ``salix/spice/three_state_bench.sp`` with signoff's header and netlist, and none of
the table builder's code or templates. Each A to Z and enable table is run again at the middle slew index and
the least load index, at the midpoint of the slew interval below that slew, and at the midpoint of the first
load interval, each at the index less the own capacitance of its edge as the written library gives it. A disable
table is run at the middle slew index and at the midpoint below it. Every point runs in each side state in which
the arc acts and keeps the slowest, the tables' lookup between grid points is bilinear, and the measurement
definitions are those of the tables. The bench prints ``three_state_table_share``, the worst error as a share of
5% or 2 ps, whichever is larger, and writes each point to ``three_state.md`` in its run folder. The locked row
``ebufn_4_three_state_tables`` holds the share at 1 or less in ``pincap_lib`` and ``pincap``. The tables are
read before the capacitance runs, so a library without an own capacitance, with a garbled number or with an
index below the own capacitance fails at once.

In the ``pincap_lib`` run of 20 December 2026 the worst share was 0.502, the disable ``cell_rise`` at 100 ps
(table 74.43 ps, ngspice 76.35 ps), where the table interpolates over its widest slew interval. The plain sample
of ``pincap`` gave 0.481.

Timing tables
-------------

Each timing group holds ``cell_rise``, ``cell_fall``, ``rise_transition`` and ``fall_transition`` on the grid of
``salix/pincap/grids/CORNER.toml``. The input is a straight ramp whose time between the slew thresholds is the
index value times ``slew_derate_from_library``, which is the attribute's Liberty meaning. Delay runs from the
input's crossing of its input threshold to the output's crossing of its output threshold, and transition is the
output's time between the slew thresholds divided by the derate. Arcs follow the kit's form. Where the function
makes a pin non-unate, the pin has one negative-unate and one positive-unate group (mux2i_1 S, mux4_2 S0 and S1,
every pin of xnor3_1, and A, B and CIN of fa_2 to SUM).

The tables set the design limits, so that no lookup under a limit leaves its table. Each output pin carries
``max_capacitance``, the greatest load index of its arcs, and ``max_transition``, the greatest slew index. Each
input pin carries ``max_transition``, the least over the arcs that it starts of their greatest slew index,
because OpenSTA applies ``default_max_transition`` to output pins only. The library's
``default_max_transition`` is the least greatest slew index over every arc. At tt_025C_1v80 every limit is
1.5 ns. Given the committed library, ``report_check_types -max_slew`` of OpenSTA 3.1.0 reports a 2.0 ns input
slew at mux2i_1 A0 as a violation and 1.49 ns at A1 as met.

A delay table holds, at each grid point, the slowest sensitising side state of its group, and each transition
table holds its own slowest state, which need not be the one of the delay. At mux2i_1 A0 to Y (fall, 0.32 ns,
1.1 fF) the state slowest in delay has the fastest edge.

A group and output edge with more than one sensitising side state (up to eight in mux4_2) is screened first.
Every side state is run at the four corners and the centre of the grid (the middle index point of each axis, the
upper one of an even count). At each of these points and for delay and transition apart, the slowest state is a
candidate. Candidates that agree within 1% at every screening point, in delay and in transition, count as one,
and the candidate that is slowest at more screening figures stands for them. The table is then run at every grid
point in each remaining candidate and keeps the greatest value point by point, and the screening runs at grid
points are reused. A state that is never the slowest at a screening point is not built. The midpoint check
(below) runs every side state, so a slower state that the screen missed shows there. The screening figures and
the states built are kept with the tables in ``build/pincap/CORNER/NETLIST/CELL/tables.json``.

``three_state_enable`` is measured with the output starting at the rail opposite to the level it is driven to.
``three_state_disable`` is measured with the output held at VDD/2 by an ideal source through 1 mOhm, so no load
charge enters it. Its delay runs from the input threshold crossing to the time when the current that the driver
supplies into the output has fallen to 10% of its value before the edge. ``cell_rise`` is the output leaving low
(A=0) and ``cell_fall`` the output leaving high (A=1). The table depends on the input slew alone, and it can be
negative at slow slews, because the driver turns off before the enable input reaches its threshold. The
transitions of the disable group are the scalar 0, because a disabled output drives no edge.

Load of a three-state output
~~~~~~~~~~~~~~~~~~~~~~~~~~~~

OpenSTA adds the capacitance of every pin on a net to the load that the net's driver looks up, the driver's own
pin included. An ordinary output carries no capacitance, but a three-state output carries the capacitance that it
shows with its driver off. With ``set_load 0.05`` on the port that ebufn_4 Z drives, ``report_dcalc -from u1/A -to
u1/Z`` of OpenSTA 3.1.0 looks the A to Z tables up at 0.05844 pF for a rising output and 0.05874 pF for a falling
one, which is 50 fF plus Z's written ``rise_capacitance`` and ``fall_capacitance``.

The tables of a three-state output are therefore indexed by the total capacitance of the net, the output's own
included, as the kit's ebufn_4 tables are (their load index starts at 5.7039 fF, which is 0.5 fF plus the kit's Z
capacitance of 5.204 fF). The index is the grid's external loads plus the larger of the output's
``rise_capacitance`` and ``fall_capacitance``, so at tt_025C_1v80 the extracted ebufn_4 index starts at
0.5 fF plus 8.741 fF. A run at index C drives C less ``rise_capacitance`` for ``cell_rise`` and
``rise_transition``, and C less ``fall_capacitance`` for ``cell_fall`` and ``fall_transition``. These are the
maxima of the ranges, which OpenSTA adds in a max analysis. ``max_capacitance`` is the greatest index, so it
counts the own capacitance too. The rule covers the A to Z and enable tables of both netlist kinds. The disable
tables have no load axis and are not shifted, because their runs hold Z at VDD/2 through an ideal source.

The own capacitance comes from the capacitance runs of the same build, which run before the tables, and it is kept
with the tables in ``tables.json``. The external load of each run is part of its deck, so the cache key changes
with the own capacitance. The library is not written when the capacitance measured since the tables differs from
the one that their index was made from, and a run whose external load would come out below the grid's smallest
is refused with one line that names the table and point. A min analysis adds the range's minimum instead
(6.254 fF rising and 7.372 fF falling), so it looks a table up at most 2.2 fF lighter than the run that made the
value and reads slightly fast, which is the safe side for hold.

signoff's arcs check simulates each index value as external load, so it and OpenSTA cannot both be satisfied on
these tables. Its items on them stand in ``signoff/pending`` under rows whose reason starts with 'tool:', and the
ebufn_4 capacitance bench checks the three-state tables in their place (see "Stand-in check of the three-state
tables").

Input history
~~~~~~~~~~~~~

Every table run starts from the DC operating point, with the related pin already at its starting level, because
that is the edge that signoff simulates. An input that made the opposite edge shortly before can leave nodes inside
the cell at other voltages, and the edge that follows is then faster or slower. ``salix histories --corner
CORNER`` (``make histories``) runs every sensitising side state of every combinational arc at the screening points
of its grid in both histories. In the second, the related pin first makes the opposite edge at the same slew, and
the measured edge follows after the time that a table run leaves after its ramp, so that the output's opposite
transition has finished. Each such run echoes the pin's level before its first edge and the output's level when
the measured edge starts, and fails if either is off. The three-state arcs of ebufn_4 are not run, because after a
prior edge of TE_B the output keeps the level it was driven to, and the enable edge from the other rail does not
occur.

The report "Timing tables in both input histories" (``reports/table_histories_CORNER.md``) gives, per table, the
largest difference between the histories as a share of 5% or 2 ps, whichever is larger, and names every table
where the share passes 1. Those tables are findings of the library, and they keep the operating-point history. The
committed report was made on the extracted netlists of the library by ``salix histories --corner tt_025C_1v80
--jobs 4`` with ngspice-45, 2,360 transients in 327 s on 4 cores. 15 of the 132 tables pass 1, all at the
smallest load of the grid. The delays and the mux2i_1 transitions pass at the fastest slew, and the a311oi_1
transitions at the slowest. The largest is mux2i_1 A1 to Y, rise transition with A0=0 and S=1 at 10 ps and
0.5 fF: 101.89 ps from the operating point and 86.14 ps after a prior edge. An earlier run on the plain netlists,
with 0.5 ns after each ramp, found 20 tables past 1 (largest 2.640, fa_2 CIN to SUM).

========  ======  =========  =============
Cell      Tables  Past 1     Largest share
========  ======  =========  =============
mux2i_1   16      5          3.092
mux4_2    32      2          1.075
xnor3_1   24      0          0.072
fa_2      36      2          1.630
a311oi_1  20      6          2.013
ebufn_4   4       0          0.007
========  ======  =========  =============

Grids
-----

The index values of each cell are in ``salix/pincap/grids/CORNER.toml``. The starting grids have seven slews from
10 ps to 1.5 ns and seven loads from 0.5 fF up to about the kit's ``max_capacitance`` of the cell, spaced
evenly on a log scale and rounded to two digits. ``salix pincap --refine`` (``make refine``, outside CI) builds
the tables and runs the midpoint check. The check runs the midpoint of every interval in each axis and the
centre of every grid cell, in every sensitising side state, and compares each table with its own slowest state
there, at a bound of 5% or 2 ps, whichever is larger. Where a table misses, the coordinates of its worst midpoint
that lie between index points are added to the cell's grid, and the check runs again. A table adds at most three
points per axis. A table that still misses after that is named in the grid file's ``left_out`` list, left out of
the written library, and listed in the report with its worst share. The command rewrites the grid file and the
report ``reports/midpoints_CORNER.md``, which names the command and ngspice version. ``salix midpoints`` runs the
check alone. A normal build uses the committed grids and runs no midpoints. The check compares each arc with the
table of the same related pin, output, timing type and sense. The output must be part of that key, because fa_2
has two arcs from each input that share related pin, type and sense (to COUT and to SUM).

Refinement has added these points to the starting grids at tt_025C_1v80. The first three were added on the
kit's SPICE netlists and kept as the starting grids when the library moved to the extractions. The committed
report names the last run, which was made on the extractions and added the mux4_2 point.

When ebufn_4's tables moved to the index that includes Z's own capacitance, ``salix midpoints --cells ebufn_4``
ran again on the extractions: 972 comparisons, none outside the bound, with a worst share of 0.691 (disable
``cell_rise`` at 1.1 ns). The committed report keeps the earlier run.

========  =======================================  ========================================================
Cell      Added                                    Run
========  =======================================  ========================================================
mux2i_1   slew 1.05 ns                             refinement of step 1 on the plain netlist, commit a8c616e
a311oi_1  slews 0.51 ns and 1.1 ns, loads 0.8 fF   ``make refine`` runs on the plain netlist, stopped before
          and 1.65 fF                              their end, commits f68b190 and 72bdadc
fa_2      slew 0.51 ns                             ``make refine`` on the plain netlist, 20 December 2026
mux4_2    slew 0.51 ns                             ``make refine`` on the extractions, 20 December 2026, the
                                                   committed report
========  =======================================  ========================================================

The last run (``salix pincap --refine --corner tt_025C_1v80 --jobs 8``, 46 minutes on 8 cores, 52,081
transients) made 19,688 comparisons over the six cells, none outside the bound, with a worst share of 0.967
(xnor3_1 C to X, fall transition at 0.23 ns and 0.5 fF). Its first pass found a mux4_2 table past the bound at
the slew midpoint 0.51 ns, where signoff's check between grid points had found S1 to X (positive, fall
transition) at 510 ps and 1 fF 6.0% above ngspice. That report does not name the table, because the report
began to list the tables behind each added point only after the run.

Simulation
----------

Decks are rendered from the templates in ``salix/spice/``. Each cell at each corner has three decks: the
capacitance, then the whole tables of every group and edge with one side state together with the screening runs,
then the rest of the tables in the states that the screen kept. A deck of more than 800 runs is split into even
parts, each run by its own ngspice process, and every process loads the model library once. The cells run in
parallel, the largest first, and no more ngspice processes run at once than there are workers (``--jobs``). A
process in which no run finishes for 900 s is stopped, and that is an error. Each deck holds one
circuit whose sources, loads and clamps are parameters, and a ``.control`` loop that sets every parameter of
every run with ``alterparam`` (a parameter that a run does not use gets its default, because ``alterparam``
keeps the last value), runs ``reset`` and ``tran``, prints each run's measures on one tagged line, and then
deletes every plot with ``destroy all``. ngspice keeps each ``tran`` plot until it is deleted, and a process that
keeps them slows with every run. The 1,024-run capacitance bench deck of mux4_2, run on this machine on 20 December
2026, finished its first 81 runs in 10 s and 34 runs in its sixth 10 s while keeping its plots. It ran about 80
runs every 10 s throughout with ``destroy all``, and the first 573 results of the two runs were identical. Each run
also echoes what the circuit used: the threshold-to-threshold time of the moving input, the level of every held
input, the moving pin's level before any edge, the load or clamp value. A run whose echo differs from its request
is an error, as are a failed measure, an ngspice error line, a missing tagged line, a value that does not parse
and a non-zero exit. No default replaces a failed run. The print step is 1/50 of the ramp, between 0.2 ps and
5 ps. ngspice limits its own step to the print step unless told otherwise, which after a fast ramp wastes most of
a table run, so table runs allow steps up to 2 ps, or up to the print step where that is larger. A table run
lasts 1 ns after the input ramp, plus 4 ns times the load's share of the grid's greatest load. The greatest load
of each grid is near the kit's ``max_capacitance`` of the cell, where an output edge takes about 1.5 ns.
``reports/study/table_step.md`` compares both choices with runs limited to the print step, and gives the latest
80% crossing of the output after the ramp.

Every process runs with one thread, in its own folder under ``build/runs/CORNER/NETLIST/CELL/``, and the number of
parallel processes is ``--jobs``. Results are cached under ``build/cache/`` by the SHA-256 of the ngspice version,
the deck text and the content of every file that the deck reads through ``.lib`` and ``.include``, the subcircuit
included, so a change to either kind of run measures the whole cell again. A cached entry whose content does not
match its hash is discarded and run again. Result files are written to a temporary file and renamed.
Disable arc and the kit's table
-------------------------------

The table below holds the ``three_state_disable`` group of ebufn_4 (TE_B to Z) at the slew points of the written
library. The written values are the committed library of ``salix pincap --corner tt_025C_1v80``
(``libs/salix_pincap_tt_025C_1v80.lib``). The kit values are the kit Liberty file of the same corner
(``$PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd/lib/sky130_fd_sc_hd__tt_025C_1v80.lib``). Both were read with
``Table.lookup`` of ``salix.liberty.lookup``. The kit table also has a load axis. It is read at its least load
index (0.0057039 pF), because the written arc drives no load.

=========  ===================  ===================  ================  ================
Slew (ns)  Written rise (ps)    Written fall (ps)    Kit rise (ps)     Kit fall (ps)
=========  ===================  ===================  ================  ================
0.01       32.0                 35.2                 47.6              41.4
0.025      37.5                 30.7                 53.7              41.0
0.06       49.6                 27.9                 66.0              40.6
0.14       63.9                 16.5                 86.5              32.4
0.32       79.6                 -1.5                 111.3             13.8
0.7        88.3                 -36.1                136.2             -21.3
1.5        69.5                 -108.4               152.0             -94.4
=========  ===================  ===================  ================  ================

The written arc ends when the driver's current into the mid-rail source has fallen to 10% of its value before the
edge, so no load charge enters it. The kit's time does not come from charging the load either. Over its load axis
(0.0057 pF to 0.225 pF) its ``cell_rise`` moves by less than 1 ps and its ``cell_fall`` by at most 24 ps (at 1.5
ns), where a load-charging definition would grow with the load. The kit file does not state its end point. It is
later than the written one at every slew, by 6 ps to 16 ps on ``cell_fall`` and by 16 ps to 83 ps on ``cell_rise``.
``cell_fall`` has the same shape in both tables and turns negative at slow slews in both. The written ``cell_rise``
falls from 88 ps to 69 ps between 0.7 ns and 1.5 ns, while the kit's keeps rising, so the written disable of the
output leaving low is earlier than the kit's by the widest margin at slow slews.

Comparison with the kit
-----------------------

``salix classes --corner CORNER`` (``make classes``, outside CI) measures the pin capacitance of the six cells on
both netlist kinds and compares each with the kit Liberty file of the same corner. The plain side is measured on
the kit's SPICE and the extracted side on ``build/magic/``, through the capacitance runs of ``salix pincap``, so
after ``make lib`` the extracted runs come from the cache. Each pin's runs are reduced as the library writer
reduces them. For every input pin and every three-state output pin, each measured value is divided by the shipped
value for ``rise_capacitance``, ``fall_capacitance`` and ``capacitance``, the shipped one converted through the
``capacitive_load_unit`` of the kit file. The kit gives ebufn_4 Z ``capacitance`` alone, which Liberty applies to
both edges, so its edge ratios use that value. A fixed table places each pin in one of five classes.

==================  ==================================================================
Class               Pins
==================  ==================================================================
data                mux2i_1 A0, A1; mux4_2 A0 to A3; xnor3_1 A, B, C; fa_2 A, B;
                    a311oi_1 A1, A2, A3, B1, C1; ebufn_4 A
select              mux2i_1 S; mux4_2 S0, S1
enable              ebufn_4 TE_B
carry               fa_2 CIN
three-state output  ebufn_4 Z
==================  ==================================================================

The report ``reports/capacitance_classes_CORNER.md`` gives the count, median, least and greatest ratio of each
class, attribute and netlist kind, and the plain, extracted and shipped values of every pin. It names the run
(date, command, ngspice and Magic versions, transients and cache hits of each kind) and states what the two
medians of ``capacitance`` over all pins say about the shipped values. Agreement means within 10%, the kit median
bar of the extracted library, and every class whose extracted median lies further out is named. One histogram per
class and netlist kind is placed under ``build/reports/``, with both kinds of a class on the same bins. The
command stops before the report or any figure is written on a missing extraction, a missing or garbled
``capacitance.json``, a pin without a class, a pin that one side has and the other lacks, an unparsed number, or
a shipped value that is not positive.

Comparison with CharLib
-----------------------

``make charlib`` (outside CI) creates ``build/charlib/venv`` and installs charlib 1.0.0 and c4m-pyspice 1.4.3.post1
into it, the only CharLib that the package registry serves. charlib imports ``PySpice`` without declaring it, and
c4m-pyspice installs as ``c4m.PySpice``, so the venv also gets ``charlib/pyspice_alias.py`` and a
``pyspice_alias.pth`` file that loads it. It serves every ``PySpice`` module as the ``c4m.PySpice`` module of the
same name. Salix never imports CharLib and reads only the Liberty files that CharLib writes.

``charlib/run.py`` runs in that venv with one CharLib process per cell. Each configuration is made from
``charlib/library.yml`` with the input pins of ``charlib/cells.toml``, the kit's SPICE netlist, and the kit's
combined model library in the section of the corner. Cell names are given in upper case, because CharLib finds
the subcircuit in the upper-cased ``.subckt`` line. The configuration holds no outputs, because the delay runs of
CharLib 1.0.0 crash (``IndexError: prop_in_out`` after about 37 minutes on mux2i_1 in a planning run), so each
process runs exactly one AC analysis per input pin. The whole target is guarded by ``timeout 3600``, and a hang
past that fails it. Each cell's folder ``build/charlib/CORNER/CELL/`` holds the configuration, CharLib's output,
``results/charlib_CELL.lib`` and ``outcome.json``. A crash is recorded with the exception line of its traceback,
and a run whose analyses differ from the inputs, or that writes no Liberty file, counts as failed.

``salix charlib --corner CORNER`` reads these outcomes and Liberty files, takes Salix's capacitance on the kit's
SPICE from the capacitance runs of ``salix pincap`` (from the cache after ``make classes``), and writes
``reports/charlib_CORNER.md``. The report gives each cell's outcome and, for every input and three-state output
pin, CharLib's ``capacitance`` beside Salix's and the kit's rise, fall and capacitance values, with CharLib's
value divided by Salix's and by the kit's. A cell that CharLib could not run keeps its error on every pin and never
shows a value. CharLib's value is the slope of the pin admittance in an AC sweep at one bias point, with every port
except VPWR and VGND (the well pins included) tied to ground through 1 pF and 10 GOhm. It therefore leaves out the
side-input states, the difference between edges and the Miller charge of a switching output. CharLib writes rise
and fall capacitance as 0, and its values in pF with six decimals, because with fF it writes every value as 0.
The command stops with one line before it writes anything on a missing or garbled run record, outcome or CharLib
library, a run of another CharLib release, a run on other netlists, models or model section than Salix's, or a pin
that one side lacks.
