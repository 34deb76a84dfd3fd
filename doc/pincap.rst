Measured pin capacitance and timing tables
==========================================

Salix measures each cell at one corner from the kit's SPICE netlist, read by ``salix/netlist.py`` and written
into the run folder, with the kit's combined model library (``libs.tech/combined/sky130.lib.spice``, the section
of the corner's process). Supply, temperature, units, thresholds and slew derate are read from the kit Liberty
file of the corner and are never typed into the code. The library is written to
``build/lib/salix_pincap_CORNER.lib`` and a copy is committed under ``libs/``.

The command is ``salix pincap --corner tt_025C_1v80`` (``python -m salix`` from the project folder).
``--only capacitance``, ``--only tables`` and ``--only write`` measure or write one part, taking the other from
``build/pincap/CORNER/CELL/``.

States
------

The function of each output, and its ``three_state`` condition, is read from the kit Liberty file. For an input
pin, a state of the other inputs is sensitising when toggling the pin changes an output, counting a change
between a driven level and the high-impedance state. Every other state is held. Every state of every input is
measured on both edges, so the held states set the low end of the ranges. A three-state output is measured in
every state that disables it.

========================  ========================  ==========================
Pin                       Sensitising states        Held states
========================  ========================  ==========================
mux2i_1 A0                S=0, A1 either            S=1, A1 either
mux2i_1 A1                S=1, A0 either            S=0, A0 either
mux2i_1 S                 A0 differs from A1        A0 equals A1
ebufn_4 A                 TE_B=0                    TE_B=1
ebufn_4 TE_B              A either                  none
ebufn_4 Z (driver off)    none                      TE_B=1, A either
========================  ========================  ==========================

Capacitance
-----------

The pin is driven by an ideal straight ramp whose time between the slew thresholds is the measurement slew. The
current into the pin is integrated between the times at which the ramp crosses the lower and the upper slew
threshold of the kit header (20% and 80% of VDD at every shipped corner), and the capacitance is that charge
divided by the voltage between the thresholds. Each output is loaded with the measurement load. A three-state
output that floats at the start of a run begins at the rail opposite to the level it will be driven to. The
output Z of ebufn_4 is measured with the driver off by ramping Z itself through 1 mOhm from an ideal source.

==================  ===========  ===========
Corner              Slew         Load
==================  ===========  ===========
tt_025C_1v80        0.1 ns       5 fF
==================  ===========  ===========

The written attributes are:

``rise_capacitance``, ``fall_capacitance``
    The greatest value over the sensitising states for that edge of the pin, with the output switching. A pin
    with no sensitising state (Z of ebufn_4) takes the greatest value over its measured states.

``rise_capacitance_range``, ``fall_capacitance_range``
    The least and greatest value over every measured state of that edge, sensitising and held.

``capacitance``
    The mean of ``rise_capacitance`` and ``fall_capacitance``, as the kit writes it.

``salix_miller_rise_capacitance``, ``salix_miller_fall_capacitance``
    The Miller part in the state that sets the edge capacitance. It is the capacitance with the output switching
    less the capacitance in the same state and edge with each output clamped at its starting level, through
    1 mOhm from an ideal source. The clamp exists in every state, so XOR-type pins have a Miller part too. The
    attributes are declared with ``define``. They can be slightly negative where the output's move lowers the
    gate charge (mux2i_1 S, falling).

The capacitance bench of each cell (``[[bench]]`` mux2i_1 and ebufn_4 in ``signoff/pincap.toml``) repeats these
runs from signoff's own header and netlist, without Salix's netlist reader, recomputes each written figure, and
prints ``cap_error_share``: the largest difference as a share of 5% of the direct value or 0.05 fF, whichever is
larger. The locked specification holds it at 1 or less.

Timing tables
-------------

Each timing group holds ``cell_rise``, ``cell_fall``, ``rise_transition`` and ``fall_transition`` on the grid of
``salix/pincap/grids/CORNER.toml``. The input is a straight ramp whose time between the slew thresholds is the
index value, divided by ``slew_derate_from_library``. Delay runs from the input's crossing of its input threshold
to the output's crossing of its output threshold, and transition is the output's time between the slew
thresholds divided by the derate. Arcs follow the kit's form: mux2i_1 S has one negative-unate and one
positive-unate group.

A delay table holds, at each grid point, the slowest sensitising side state of its group, and the transition
table takes the transition of that same state. mux2i_1 has at most two side states per group, so every side state
is run at every point and no screening pass is needed.

``three_state_enable`` is measured with the output starting at the rail opposite to the level it is driven to.
``three_state_disable`` is measured with the output held at VDD/2 by an ideal source through 1 mOhm, so no load
charge enters it. Its delay runs from the input threshold crossing to the time when the current that the driver
supplies into the output has fallen to 10% of its value before the edge. ``cell_rise`` is the output leaving low
(A=0) and ``cell_fall`` the output leaving high (A=1). The table depends on the input slew alone, and it can be
negative at slow slews, because the driver turns off before the enable input reaches its threshold. The
transitions of the disable group are the scalar 0, because a disabled output drives no edge.

Grids
-----

The grids were chosen so that bilinear interpolation between points stays within 5% or 2 ps of ngspice. The
check runs ``salix midpoints`` outside CI. It runs the midpoint of every interval in each axis and the centre of
every grid cell, in every sensitising side state, takes the slowest state, and compares it with the table. Its
last output is committed as ``reports/midpoints_tt_025C_1v80.md``. A grid that missed was refined by adding an
index point and checked again. A normal build uses the committed grids and runs no midpoints.

Simulation
----------

Decks are rendered from the templates in ``salix/spice/``. One ngspice process measures one cell at one corner
for one kind of measurement (capacitance or tables). Its deck holds one circuit whose sources, loads and clamps
are parameters, and a ``.control`` loop that sets them with ``alterparam``, runs ``reset`` and ``tran``, and
prints each run's measures on one tagged line. Each run also echoes what the circuit used: the threshold-to-
threshold time of the moving input, the level of every held input, the load or clamp value. A run whose echo
differs from its request is an error, as are a failed measure, an ngspice error line, a missing tagged line, a
value that does not parse and a non-zero exit. No default replaces a failed run. The print step is 1/50 of the
ramp, between 0.2 ps and 5 ps.

Every process runs with one thread, in its own folder under ``build/runs/CORNER/CELL/``, and the number of
parallel processes is ``--jobs``. Results are cached under ``build/cache/`` by the SHA-256 of the ngspice version,
the deck text and the content of every file that the deck reads through ``.lib`` and ``.include``, the subcircuit
included. A cached entry whose content does not match its hash is discarded and run again. Result files are
written to a temporary file and renamed.
