Liberty files
=============

Salix reads a Liberty file into a tree of groups, simple attributes, complex attributes and ``define``
statements, kept in file order with each value in its original quoting. Every operation of ``salix lib`` reads
its inputs through that reader, changes the tree, and writes it through the Salix writer to a temporary file in
the output's folder, which is renamed over the output at the end. An operation that is refused prints one line
``salix: ...`` on stderr that names the file and line, or the path, that it stopped at, and exits with status 1.
It writes no output and leaves no temporary file. A usage error exits with status 2.

The commands run as ``salix lib OPERATION`` (``build/venv/bin/salix``, or ``python -m salix`` from the project
folder). In the examples, ``$LIB`` stands for ``$PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd/lib``.

Reading
-------

The reader is a lark LALR grammar fed by a lexer of its own, which hands the parser one token for a group that
holds only attributes (every table is one), one for each run of attributes, and one each for the opening and
closing of any other group. The parser of the kit's tt_025C_1v80 file therefore sees about 41,000 tokens instead
of 560,000. The tree keeps every statement in file order, with each value's quoting and the line it came from.

A file is refused, with its name, line and column, when it cannot be parsed, when it holds a NUL byte anywhere,
or when a table does not fit its index. Each table is checked as it is read: every value of every row must be a
number, and the counts of rows and of values in a row must match the table's own ``index_1`` to ``index_4``, or
where it has none those of the template that its argument names. A table on the ``scalar`` template holds one
value. The rows run over every index but the last, so a ccsnoise ``vector`` of three variables holds one row of
``index_3`` values.

The reader accepts a simple or complex attribute that ends without its semicolon, as OpenSTA and Yosys do. A
backslash right before a line break inside a quoted string joins the two lines and is dropped, as OpenSTA 3.1.0
reads it. A line break inside a quoted string without the backslash is refused, and the writer never writes one.
No kit file holds a backslash inside quotes. The writer writes ``define`` statements as the kit does
(``define(def_sim_opt,library,string);``), and every other statement one to a line in the form
``name : value ;``.

The report "Liberty reader speed" (``reports/liberty_speed.md``, made by ``reports/study/liberty_speed.py``)
times the reader beside OpenSTA's ``read_liberty`` and Yosys's ``read_liberty -lib`` on the same files. The
target is a parse of the tt_025C_1v80 file within 4 times OpenSTA's time in the same run.

Round trip
----------

::

    salix lib roundtrip FILE... --output-dir DIR [--jobs N] [--report PATH]

Each file is parsed, written to ``DIR/NAME.lib`` and parsed again, and the two trees are compared statement by
statement: group names and arguments, attribute names, values with their quoting, and order. Numbers compare by
the float that their text denotes, so ``1.0000000000`` equals ``1.0`` and ``1.0`` differs from ``1.0000001``.
The first difference is reported with its path in the tree and the line of the input.

Every file runs in a worker process of its own, forked from the command, with at most ``--jobs`` workers at
once (default: the cores available, at most 4). Files of more than 32 MB (the two ccsnoise files of the kit)
are started first and never run two at a time, because each needs more than 600 MiB. A worker that ends without a result counts as a
failure. The report (default ``reports/roundtrip.md``) gives one row per file:

======================================  ============================================================
Report column                           Meaning
======================================  ============================================================
Size                                    the input, in MB
Parse, Write, Parse again               wall time of each step in the worker
Peak memory                             the worker's maximum resident set size, which includes the
                                        memory of the command at the fork (about 20 MiB)
Result                                  ``equal``, ``differs:`` with the first difference, or
                                        ``failed:`` with the error
Lines                                   lines of the input
Lines differing                         lines of the input that have no identical line in the written
                                        file, matched as multisets of whole lines
Differing apart from white space        the same count with all white space removed from each line
======================================  ============================================================

The two line counts describe layout only and are not checked. The report names the command, the date, the
number of workers and cores, and the versions of Python and lark. It is written also when a file differs or
fails, and the command then exits with status 1. Refused before any worker starts: a missing input, two inputs
of the same name, and an output folder that is a file.

Example, the proof over the 18 files of the kit::

    salix lib roundtrip $LIB/*.lib --output-dir build/liberty/roundtrip --jobs 4

Edit
----

::

    salix lib edit IN --output OUT (--set PATH=VALUE | --add PATH=VALUE | --rename PATH=NEWNAME | --delete PATH)...

A path runs from the library group down, one segment per group written as ``kind(name)``, and ends in an
attribute name or in a group, for example ``cell(sky130_fd_sc_hd__inv_1)/pin(A)/capacitance``. A ``*`` in a
name matches any text (``cell(*)``, ``cell(sky130_fd_sc_hd__inv_*)``), and no other character is special, so
bus pins such as ``pin(D[0])`` are written as they are. A group without a name, such as ``timing ()``, is
matched by ``timing()`` or ``timing(*)``. A last segment ``name(value)`` also matches the complex attributes
called name whose first value matches, such as ``voltage_map(VPWR)``. The operations run in the order given, on
every statement that the path matches.

=============  ================================================================================
Operation      Effect
=============  ================================================================================
``--set``      gives matched simple or complex attributes a new value. An unquoted simple value
               keeps the quoting of the value it replaces. A complex value is read as a Liberty
               argument list, and when it has as many values as before, each unquoted one takes
               the quoting of the value it replaces (``capacitive_load_unit=1,ff`` writes
               ``(1, "ff")``). Attributes are not created by ``--set``.
``--add``      adds a simple attribute to every matched group, ahead of the group's first
               subgroup.
``--rename``   renames matched attributes, or changes the name of matched groups.
``--delete``   removes matched attributes or groups, with everything inside them.
=============  ================================================================================

Refused: a path that matches nothing, ``--add`` where the attribute is already present, ``--set`` on a path
that ends in a group, a value that cannot be read as one Liberty value, and a new attribute name that is not a
Liberty name. Each message names the option and its path. Example::

    salix lib edit $LIB/sky130_fd_sc_hd__tt_025C_1v80.lib --output build/liberty/edited.lib \
        --set 'cell(sky130_fd_sc_hd__inv_1)/pin(A)/capacitance=0.0025' \
        --add 'cell(sky130_fd_sc_hd__probe_*)/dont_use=true'

Subset
------

::

    salix lib subset IN --cells NAME,NAME... --output OUT

The written library holds the named cells (full kit names) in the order of the input, the whole header, and
exactly the templates that the kept cells and the header use. A template is used when a table in a kept cell,
or a table of the header such as ``normalized_driver_waveform``, names it. Refused: a cell that the library does
not hold, and a boolean expression (``function``, ``three_state``, ``when`` and the like) of a kept cell that
does not parse, with its file and line. Example, the kit subset that the synthesis flow reads with the six-cell
library::

    salix lib subset $LIB/sky130_fd_sc_hd__tt_025C_1v80.lib \
        --cells sky130_fd_sc_hd__inv_1,sky130_fd_sc_hd__buf_1,sky130_fd_sc_hd__nand2_1 \
        --output build/liberty/subset_inv_buf_nand2_tt_025C_1v80.lib

Merge
-----

::

    salix lib merge A B --output OUT [--replace]

The cells of B are added to library A after A's last cell, and the written library keeps A's name and header.
With ``--replace``, a cell that both hold is taken from B in A's place. Whatever B's cells need and A lacks is
copied from B: templates, the ``normalized_driver_waveform`` that they name, ``voltage_map`` entries of their
supplies, and ``define`` statements. B's cells must have boolean expressions that parse. Every difference that
refuses a merge is listed in one message:

======================================  ==============================================================
Compared                                Refused when
======================================  ==============================================================
units                                   any of time, capacitance, voltage, current, leakage power and
                                        pulling resistance differs in size (``1ns`` equals ``1000ps``)
thresholds                              any of the eight input, output and slew thresholds differs
``slew_derate_from_library``            differs
``nom_voltage``, ``nom_temperature``    differ
operating conditions                    the voltage or temperature of the default operating conditions
                                        differs
process corner                          the first two letters of the default operating conditions'
                                        name differ, or are not tt, ss, ff, sf or fs
cells                                   a cell is in both, without ``--replace``
templates, waveforms, voltage maps      one of the same name differs between A and B
======================================  ==============================================================

Note that the kit's ff_n40C_1v76 and ss_n40C_1v76 files have the same voltage and temperature, and are refused
for their process corner alone. Example, the six-cell library with the kit subset above::

    salix lib merge libs/salix_pincap_lib_tt_025C_1v80.lib build/liberty/subset_inv_buf_nand2_tt_025C_1v80.lib \
        --output build/liberty/merged_tt_025C_1v80.lib

Scale
-----

::

    salix lib scale IN --time UNIT --capacitance UNIT --output OUT [--keep ATTRIBUTE]...

The library is converted to the new units, and every value that carries time or capacitance is multiplied by
the ratio of the old unit to the new one, in decimal arithmetic, so ``0.0291`` ns is written as ``29.1`` ps.
Energy is capacitance times voltage squared, and the voltage unit stays, so internal power tables scale with
capacitance. The new units are the ones that OpenSTA reads: a multiplier of 1, 10 or 100 with ``fs``, ``ps``,
``ns``, ``us``, ``ms`` or ``s`` for time, and with ``fF`` or ``pF`` for capacitance.

==================  ==================================================================================
Scaled as           Statements
==================  ==================================================================================
new units           ``time_unit``, ``capacitive_load_unit``
capacitance         ``capacitance``, ``rise_capacitance``, ``fall_capacitance`` and their ``_range``,
                    ``max_capacitance``, ``min_capacitance``, ``salix_miller_rise_capacitance``,
                    ``salix_miller_fall_capacitance``, ``default_input_pin_cap``,
                    ``default_output_pin_cap``, ``default_inout_pin_cap``, ``default_max_capacitance``,
                    ``default_wire_load_capacitance``, and ``capacitance`` in ``wire_load``
time                ``max_transition``, ``min_transition``, ``min_pulse_width_high``,
                    ``min_pulse_width_low``, ``min_period``, ``default_max_transition``
index variable      ``index_1`` to ``index_4`` of templates and tables
time                ``values`` of ``cell_rise``, ``cell_fall``, ``rise_transition``, ``fall_transition``,
                    ``rise_constraint``, ``fall_constraint`` and ``normalized_driver_waveform``
energy              ``values`` of ``rise_power``, ``fall_power`` and ``power``
==================  ==================================================================================

Template variables carry time (``input_net_transition``, ``input_transition_time``, ``related_pin_transition``,
``constrained_pin_transition``, ``input_noise_width``, ``time``), capacitance
(``total_output_net_capacitance``, ``related_out_total_output_net_capacitance``, ``output_net_wire_cap``,
``output_net_pin_cap``) or neither (``normalized_voltage``, ``input_voltage``, ``output_voltage``,
``input_noise_height``, ``output_net_length``). Leakage power, voltages, resistances, areas, thresholds and the
attributes that hold names or expressions stay as they are.

Any other attribute, group, template variable or table stops the whole operation with its name, its place in
the tree and its line, and nothing is written, so no file is left half converted. This includes the attributes
that a file defines for itself with ``define``, whose unit scale cannot know. ``--keep`` names such an
attribute, to be copied as it is. Refused also: a table that names a template that the library does not
define, an index that its template gives no variable for, a value that is not a number, and a new unit outside
the list above.

Of the kit's files, the tt, ff and ss_n40C_1v76 NLDM files scale whole. The other seven ss NLDM files and the
ss ccsnoise file stop at ``clk_width``, a string attribute of their header (``"0.0000000400"``) whose unit the
files do not give. With ``--keep clk_width`` the ss NLDM files scale whole. Both ccsnoise files stop at their
first ``ccsn_first_stage`` group, whose noise tables scale does not convert. Example, the copy of the tt file
that OpenSTA compares with the original::

    salix lib scale $LIB/sky130_fd_sc_hd__tt_025C_1v80.lib --time 1ps --capacitance 1fF \
        --output build/liberty/scaled_tt_025C_1v80.lib

Lookup
------

::

    salix lib lookup IN --cell CELL --pin PIN --related-pin PIN --table TABLE --slew X --load Y
        [--timing-type T] [--sense S] [--when W]

The command prints the value of one table of one arc, in the library's units, with the slew and load also given
in the library's units. ``--pin`` is the arc's output, or its constrained pin for a constraint table. The timing
group is the one of that pin whose ``related_pin`` lists ``--related-pin`` and that holds the table
(``cell_rise``, ``cell_fall``, ``rise_transition``, ``fall_transition``, ``rise_constraint``,
``fall_constraint``). For ``rise_power``, ``fall_power`` and ``power`` it is the ``internal_power`` group of that
related pin. ``--timing-type``, ``--sense`` and ``--when`` choose among several such groups.

The slew and the load are placed on ``index_1`` and ``index_2`` by the variables of the table's template, never
by position. A slew variable is ``input_net_transition``, ``input_transition_time`` or
``related_pin_transition``, and the load variable is ``total_output_net_capacitance``. A table without its own
index takes the template's. The value follows OpenSTA's table model: bilinear interpolation between the four
neighbouring points, linear on a table of one axis or of one point on an axis, and outside the grid linear
extrapolation from the first or last interval, never clamped.

Refused: a missing cell, pin, arc or table, more than one arc that fits, a template variable that is neither a
slew nor a load (for example ``constrained_pin_transition``), and three-dimensional tables (a template with
``variable_3`` or a table with ``index_3``), which are named with their file and line. Example::

    salix lib lookup $LIB/sky130_fd_sc_hd__tt_025C_1v80.lib --cell sky130_fd_sc_hd__nand2_1 --pin Y \
        --related-pin A --table cell_fall --slew 0.13 --load 0.017
