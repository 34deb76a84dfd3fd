import itertools

import pytest

from salix.pincap import capacitance
from salix.pincap.build import Build
from salix.pincap.decks import CLAMP, OPEN

pytestmark = pytest.mark.kit


# truth tables
def majority(a, b, c):
    return int(a + b + c >= 2)


TRUTH = {
    "fa_2": {
        "COUT": lambda levels: majority(levels["A"], levels["B"], levels["CIN"]),
        "SUM": lambda levels: levels["A"] ^ levels["B"] ^ levels["CIN"],
    },
    "xnor3_1": {
        "X": lambda levels: 1 - (levels["A"] ^ levels["B"] ^ levels["C"]),
    },
}
INPUTS = {"fa_2": ["A", "B", "CIN"], "xnor3_1": ["A", "B", "C"]}


@pytest.fixture(scope="module")
def build():
    return Build("tt_025C_1v80", list(TRUTH), netlist="plain")


def side_states(short, pin):
    others = [name for name in INPUTS[short] if name != pin]
    return [dict(zip(others, values)) for values in itertools.product((0, 1), repeat=len(others))]


def sorted_items(state):
    return tuple(sorted(state.items()))


def expected_changes(short, pin, side):
    low, high = dict(side, **{pin: 0}), dict(side, **{pin: 1})
    return {output: (table(low), table(high)) for output, table in TRUTH[short].items() if table(low) != table(high)}


@pytest.mark.parametrize("short", list(TRUTH))
def test_pins_and_side_states_match_the_truth_table(build, short):
    cell = build.cell(short)
    assert cell.inputs == INPUTS[short]
    assert sorted(output.name for output in cell.outputs) == sorted(TRUTH[short])
    for pin in INPUTS[short]:
        states = side_states(short, pin)
        assert sorted(map(sorted_items, cell.side_states(pin))) == sorted(map(sorted_items, states))
        for side in states:
            changes = expected_changes(short, pin, side)
            assert cell.changes(pin, side) == changes, (pin, side)
            assert cell.sensitising(pin, side) == bool(changes), (pin, side)


def test_xnor3_has_no_held_state(build):
    cell = build.cell("xnor3_1")
    for pin in INPUTS["xnor3_1"]:
        for side in cell.side_states(pin):
            assert cell.sensitising(pin, side), (pin, side)
            assert set(cell.changes(pin, side)) == {"X"}


def test_fa_2_moves_sum_always_and_cout_in_two_states(build):
    cell = build.cell("fa_2")
    for pin in INPUTS["fa_2"]:
        states = cell.side_states(pin)
        assert len(states) == 4
        for side in states:
            assert cell.sensitising(pin, side), (pin, side)
            assert "SUM" in cell.changes(pin, side), (pin, side)
        carry = [side for side in states if "COUT" in cell.changes(pin, side)]
        # a pin decides the carry only when the other two inputs disagree
        assert len(carry) == 2, pin
        assert all(len(set(side.values())) == 2 for side in carry), (pin, carry)


def test_fa_2_plan_clamps_both_outputs(build):
    cell = build.cell("fa_2")
    points, runs = capacitance.plan(cell, build.corner, build.setting)
    assert len(points) == len(runs)
    assert {point.kind for point in points} == {"switching", "clamped"}

    found = {}
    for point, run in zip(points, runs):
        found.setdefault((point.pin, sorted_items(point.state), point.edge, point.history), {})[point.kind] = run
    wanted = {(pin, sorted_items(side), edge, history)
              for pin in INPUTS["fa_2"] for side in side_states("fa_2", pin)
              for edge in ("rise", "fall") for history in ("op", "prior_edge")}
    assert set(found) == wanted
    assert len(points) == 2 * len(wanted)

    vdd = build.corner.vdd
    for (pin, side, edge, history), kinds in found.items():
        assert set(kinds) == {"switching", "clamped"}, (pin, side, edge, history)
        before = dict(side, **{pin: 0 if edge == "rise" else 1})
        for output, table in TRUTH["fa_2"].items():
            assert kinds["switching"].params[f"r_{output}"] == OPEN
            assert kinds["clamped"].params[f"r_{output}"] == CLAMP
            # the clamp holds the level the output has just before the measured edge
            assert kinds["clamped"].params[f"v0_{output}"] == table(before) * vdd
            assert kinds["clamped"].params[f"v1_{output}"] == table(before) * vdd
