import pytest

from salix.errors import SalixError
from salix.pincap.arcs import arcs as cell_arcs
from salix.pincap.build import check_own
from salix.pincap.decks import make_deck
from salix.pincap.tables import OwnLoad, TableError, delay_run, loads_for, plan
from salix.spice.runner import content_key

FF, PS = 1e-15, 1e-12
# rise and fall differ, so that a shift that swaps them shows
OWN = OwnLoad(8.44 * FF, 8.74 * FF, 0.5 * FF)
GRID = {"slew_s": [10 * PS, 100 * PS, 1000 * PS], "load_f": [0.5 * FF, 3.8 * FF, 29 * FF], "own": {"Z": OWN}}


def arc_of(cell, timing_type):
    return next(arc for arc in cell_arcs(cell) if arc.timing_type == timing_type)


def test_the_index_starts_at_the_larger_own_capacitance_plus_the_least_external_load():
    assert OWN.index([0.5 * FF, 3.8 * FF]) == pytest.approx([9.24 * FF, 12.54 * FF])


@pytest.mark.parametrize("timing_type", ["combinational", "three_state_enable"])
def test_each_edge_drives_the_index_less_its_own_capacitance(corner, three_state_cell, timing_type):
    arc = arc_of(three_state_cell, timing_type)
    index = loads_for(arc, GRID)
    assert index == pytest.approx([9.24 * FF, 12.54 * FF, 37.74 * FF])
    own = {"rise": 8.44 * FF, "fall": 8.74 * FF}
    edges = set()
    for case in arc.cases:
        for load in index:
            run = delay_run(three_state_cell, corner, arc, case, 100 * PS, load, max(index), own=OWN)
            assert run.params["cl_Z"] == pytest.approx(load - own[case.output_edge], rel=1e-12)
            assert run.index == load
            edges.add(case.output_edge)
    assert edges == {"rise", "fall"}


def test_the_rise_and_fall_runs_differ_by_the_difference_of_the_own_capacitances(corner, three_state_cell):
    arc = arc_of(three_state_cell, "combinational")
    runs = {case.output_edge: delay_run(three_state_cell, corner, arc, case, 100 * PS, 9.24 * FF, 40 * FF, own=OWN)
            for case in arc.cases}
    assert runs["rise"].params["cl_Z"] - runs["fall"].params["cl_Z"] == pytest.approx(0.30 * FF, rel=1e-9)


def test_disable_tables_keep_their_slew_axis_alone(corner, three_state_cell):
    arc = arc_of(three_state_cell, "three_state_disable")
    assert loads_for(arc, GRID) == [None]
    jobs, runs = plan(three_state_cell, corner, GRID, [arc])
    assert runs and all(run.params["cl_Z"] == 0.0 for run in runs)


@pytest.mark.parametrize("index_ff, edge, refused", [
    (9.24, "fall", False),     # exactly the least external load
    (9.2399, "fall", True),
    (8.94, "rise", False),
    (8.9399, "rise", True),
    (5.0, "rise", True),       # negative external load
])
def test_an_index_below_the_own_capacitance_plus_the_least_external_load_is_refused(index_ff, edge, refused):
    if refused:
        with pytest.raises(TableError, match=rf"cell A_Z {edge} tables at slew 100 ps: index {index_ff:g} fF less "
                                             rf"the own {edge} capacitance .* below the grid's smallest external load"):
            OWN.external(index_ff * FF, edge, f"cell A_Z {edge} tables at slew 100 ps")
    else:
        assert OWN.external(index_ff * FF, edge, "here") >= 0.5 * FF * (1 - 1e-9)


def test_a_three_state_table_run_without_its_own_capacitance_is_refused(corner, three_state_cell):
    arc = arc_of(three_state_cell, "three_state_enable")
    with pytest.raises(TableError, match="Z is a three-state output, and its tables need its own capacitance"):
        delay_run(three_state_cell, corner, arc, arc.cases[0], 100 * PS, 10 * FF, 40 * FF)


def test_a_refused_run_names_the_table_and_point(corner, three_state_cell):
    arc = arc_of(three_state_cell, "combinational")
    case = next(case for case in arc.cases if case.output_edge == "fall")
    with pytest.raises(TableError, match=r"tri A_Z_positive fall tables at slew 100 ps: index 9 fF"):
        delay_run(three_state_cell, corner, arc, case, 100 * PS, 9 * FF, 40 * FF, own=OWN)


@pytest.mark.ngspice
def test_the_cache_key_follows_the_own_capacitance(tmp_path, corner, three_state_cell):
    arc = arc_of(three_state_cell, "combinational")
    case = arc.cases[0]

    def key(own):
        run = delay_run(three_state_cell, corner, arc, case, 100 * PS, 12 * FF, 40 * FF, own=own)
        deck = make_deck("tables", tmp_path, three_state_cell, corner, None, None, [run], preamble="* no models")
        return content_key(deck.text(), tmp_path)

    moved = OwnLoad(8.45 * FF, 8.75 * FF, 0.5 * FF)
    assert key(OWN) == key(OwnLoad(8.44 * FF, 8.74 * FF, 0.5 * FF))
    assert key(OWN) != key(moved)


def built(own):
    return {"arcs": [{"related": "A", "output": "Z", "timing_type": "combinational", "own_f": own},
                     {"related": "TE_B", "output": "Z", "timing_type": "three_state_disable", "own_f": None}]}


def test_tables_made_with_the_own_capacitance_measured_now_are_written():
    check_own("ebufn_4", built({"rise_f": 8.44 * FF, "fall_f": 8.74 * FF, "least_f": 0.5 * FF}), {"Z": OWN})


@pytest.mark.parametrize("own, message", [
    ({"rise_f": 8.44 * FF, "fall_f": 8.80 * FF, "least_f": 0.5 * FF}, "measure the tables again"),
    ({"rise_f": 8.74 * FF, "fall_f": 8.44 * FF, "least_f": 0.5 * FF}, "measure the tables again"),
    (None, "indexed by external load"),
])
def test_tables_made_with_another_own_capacitance_are_refused(own, message):
    with pytest.raises(SalixError, match=message):
        check_own("ebufn_4", built(own), {"Z": OWN})
