import pytest

from conftest import CASES
from salix.pincap import capacitance
from salix.pincap.decks import make_deck
from salix.spice.runner import Runner

SETTING = {"slew_s": 100e-12, "load_f": 5e-15}
FF = 1e-15


@pytest.mark.ngspice
def test_floating_node_charge_in_each_history(tmp_path, corner, inverter_cell):
    cell = inverter_cell("floatcell")
    points, runs = capacitance.plan(cell, corner, SETTING)
    deck = make_deck("history", tmp_path / "run", cell, corner, None, None, runs,
                     preamble=f'.include "{CASES / "spice" / "floating.spice"}"')
    capacitance.collect(cell, points, runs, Runner(tmp_path, cache=False).run(deck))
    values = {(point.edge, point.history): point.value_f for point in points if point.kind == "switching"}

    # from the operating point F sits at 0 V and the diode holds it there while A falls, so A sees c1 alone;
    # after a prior rising edge F starts at 0.9 V, never reaches ground inside the window, and A sees c1 in
    # series with c2
    assert values["fall", "op"] / FF == pytest.approx(2, rel=0.02)
    assert values["fall", "prior_edge"] / FF == pytest.approx(1, rel=0.02)
    # a rising A lifts F off the diode in both histories
    assert values["rise", "op"] / FF == pytest.approx(1, rel=0.02)
    assert values["rise", "prior_edge"] / FF == pytest.approx(1, rel=0.02)


def test_output_levels_in_each_history(three_state_cell):
    cell = three_state_cell
    # A rises while the driver is on: Z follows from 0
    assert capacitance.output_levels(cell, {"EN_B": 0}, "A", "rise") == {"Z": (0, 0)}
    assert capacitance.output_levels(cell, {"EN_B": 0}, "A", "rise", "prior_edge") == {"Z": (1, 0)}
    # EN_B falls, enabling Z at the level of A: Z starts at the other rail
    assert capacitance.output_levels(cell, {"A": 1}, "EN_B", "fall") == {"Z": (0, 0)}
    # EN_B rises, disabling Z: before the prior edge the driver is off, so Z starts opposite its next level
    assert capacitance.output_levels(cell, {"A": 1}, "EN_B", "rise", "prior_edge") == {"Z": (0, 1)}
    # EN_B falls after a prior disable: Z keeps the level it was driven to, so the edge does not move it
    found = capacitance.output_levels(cell, {"A": 1}, "EN_B", "fall", "prior_edge")
    assert found == {"Z": (1, 1)}
    assert not capacitance.moves(cell, {"A": 1}, "EN_B", "fall", found)
    assert capacitance.moves(cell, {"A": 1}, "EN_B", "fall", capacitance.output_levels(cell, {"A": 1}, "EN_B", "fall"))
    assert capacitance.moves(cell, {"A": 1}, "EN_B", "rise", capacitance.output_levels(cell, {"A": 1}, "EN_B", "rise"))


def test_output_off_throughout_is_measured_at_both_rails(three_state_cell):
    cell = three_state_cell
    assert capacitance.floating_choices(cell, {"EN_B": 1}, "A") == [{"Z": 0}, {"Z": 1}]
    assert capacitance.floating_choices(cell, {"EN_B": 0}, "A") == [{}]
    assert capacitance.output_levels(cell, {"EN_B": 1}, "A", "fall", "prior_edge", {"Z": 1}) == {"Z": (1, 1)}


def test_output_off_throughout_without_a_level_fails(three_state_cell):
    with pytest.raises(capacitance.CapacitanceError, match="Z is off before and after the rise of A"):
        capacitance.output_levels(three_state_cell, {"EN_B": 1}, "A", "rise")


def test_plan_counts_both_histories_and_rails(corner, three_state_cell):
    points, runs = capacitance.plan(three_state_cell, corner, SETTING)
    assert len(points) == len(runs)
    held = [point for point in points if point.pin == "A" and point.kind == "held"]
    # EN_B=1: two edges, two histories, Z at either rail
    assert len(held) == 8
    assert {(point.history, point.floating["Z"]) for point in held} == {
        ("op", 0), ("op", 1), ("prior_edge", 0), ("prior_edge", 1)}
    clamped = [point for point in points if point.kind == "clamped"]
    assert {point.variant() for point in clamped} == {
        point.variant() for point in points if point.kind == "switching"}
    # the enable edge after a prior disable moves nothing, so it is a held run of a sensitising state
    enable = [point for point in points if point.pin == "EN_B" and point.edge == "fall" and point.history == "prior_edge"]
    assert {point.kind for point in enable} == {"held"} and all(point.sensitising for point in enable)
