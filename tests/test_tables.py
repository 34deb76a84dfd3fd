import pytest

from salix.pincap import capacitance
from salix.pincap.decks import make_deck
from salix.pincap.midpoints import compare
from salix.pincap.tables import OwnLoad, TableError, plan, slowest

PS = 1e-12
SETTING = {"slew_s": 100e-12, "load_f": 5e-15}


@pytest.mark.parametrize("order", [0, 1])
def test_each_table_takes_its_own_slowest_case_per_point(order):
    # case one is slowest in delay at two points, and there its edge is the faster, as at mux2i_1 A0 to Y fall
    one = [[5.0, 1.0], [2.0, 9.0]]
    two = [[4.0, 3.0], [2.5, 1.0]]
    one_edge = [[50.0, 10.0], [20.0, 70.0]]
    two_edge = [[60.0, 30.0], [25.0, 80.0]]
    delays, transitions = ([one, two], [one_edge, two_edge]) if order == 0 else ([two, one], [two_edge, one_edge])
    delay, transition, chosen = slowest(delays, transitions)
    assert delay == [[5.0, 3.0], [2.5, 9.0]]
    assert transition == [[60.0, 30.0], [25.0, 80.0]]
    first, second = (0, 1) if order == 0 else (1, 0)
    assert chosen == [[first, second], [second, first]]


def test_slowest_of_nothing_fails():
    with pytest.raises(TableError, match="no case"):
        slowest([], None)


def test_cases_of_another_shape_fail():
    with pytest.raises(TableError, match="differ in shape"):
        slowest([[[1.0, 2.0]], [[1.0]]], None)


@pytest.mark.parametrize("order", [0, 1])
def test_midpoints_compare_each_table_with_its_own_slowest_case(order):
    table = {"slew_s": [10 * PS, 30 * PS], "load_f": [1e-15, 3e-15],
             "edges": {"fall": {"delay": [[100 * PS, 140 * PS], [120 * PS, 160 * PS]],
                                "transition": [[50 * PS, 90 * PS], [70 * PS, 110 * PS]]}}}
    # at the cell centre the table gives 130 ps and 80 ps
    cases = [{(20 * PS, 2e-15): (130 * PS, 60 * PS)}, {(20 * PS, 2e-15): (120 * PS, 80 * PS)}]
    rows = compare("cell", "A_Y_negative", table, {"fall": dict(enumerate(cases[::-1] if order else cases))})
    shares = {row[4]: row[3] for row in rows}
    assert shares["delay"] == pytest.approx(0.0, abs=1e-9)
    assert shares["transition"] == pytest.approx(0.0, abs=1e-9)


def test_every_source_starts_at_its_own_level(tmp_path, corner, three_state_cell):
    # a source whose level before the prior edge is left at the default would step from 0 V at time zero
    grid = {"slew_s": [10 * PS, 100 * PS], "load_f": [1e-15, 4e-15], "own": {"Z": OwnLoad(2e-15, 3e-15, 1e-15)}}
    runs = plan(three_state_cell, corner, grid)[1] + [
        run for point, run in zip(*capacitance.plan(three_state_cell, corner, SETTING)) if point.history == "op"]
    deck = make_deck("levels", tmp_path, three_state_cell, corner, None, None, runs, preamble="* none")
    assert deck.runs
    for run in deck.runs:
        levels = {key[3:]: value for key, value in run.params.items() if key.startswith("v0_")}
        assert {key[3:]: value for key, value in run.params.items() if key.startswith("vp_")} == levels
        assert run.params["tpre"] < run.params["tstart"]


def test_runs_last_longer_with_the_load_share(corner, three_state_cell):
    from salix.pincap.arcs import arcs as cell_arcs
    from salix.pincap.tables import delay_run
    arc = [arc for arc in cell_arcs(three_state_cell) if arc.timing_type == "combinational"][0]
    case = arc.cases[0]
    own = OwnLoad(0.0, 0.0, 1e-15)
    small, large = (delay_run(three_state_cell, corner, arc, case, 10 * PS, load, 100e-15, own=own)
                    for load in (1e-15, 100e-15))
    assert (large.stop - small.stop) / PS == pytest.approx(4000 * 0.99)
    with pytest.raises(TableError, match="greatest load"):
        delay_run(three_state_cell, corner, arc, case, 10 * PS, 1e-15)
    with pytest.raises(TableError, match="greatest load"):
        delay_run(three_state_cell, corner, arc, case, 10 * PS, 2e-15, 1e-15)


def test_table_runs_limit_the_largest_step(corner, three_state_cell):
    from salix.pincap.arcs import arcs as cell_arcs
    from salix.pincap.tables import MAX_STEP_S, delay_run
    arc = [arc for arc in cell_arcs(three_state_cell) if arc.timing_type == "combinational"][0]

    def run(slew, load):
        return delay_run(three_state_cell, corner, arc, arc.cases[0], slew, load, 100e-15, own=OwnLoad(0.0, 0.0, 1e-15))

    # a fast ramp prints finely but may step up to 2 ps, however long the load makes the run
    for load in (1e-15, 100e-15):
        fast = run(10 * PS, load)
        assert fast.step < MAX_STEP_S == fast.max_step
    # a slow ramp keeps its print step
    slow = run(1000 * PS, 1e-15)
    assert slow.max_step == slow.step > MAX_STEP_S
