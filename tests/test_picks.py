import pytest

from salix.pincap.bench import direct_figures
from salix.pincap.capacitance import Point
from salix.pincap.library import LibraryError, pin_capacitances
from salix.pincap.tables import TableError, slowest

FF = 1e-15


def points(first, second, held=1.0):
    """A pin with two sensitising states and one held state, rise edge only, then fall mirrored."""
    found = []
    for edge in ("rise", "fall"):
        for name, value in (("a", first), ("b", second)):
            found.append(Point("P", {"X": name}, edge, "switching", True, value * FF))
            found.append(Point("P", {"X": name}, edge, "clamped", True, (value - 0.25) * FF))
        found.append(Point("P", {"X": "held"}, edge, "held", False, held * FF))
    return found


@pytest.mark.parametrize("first, second", [(2.0, 3.0), (3.0, 2.0)])
def test_greatest_sensitising_state_sets_the_edge_capacitance(first, second):
    values = pin_capacitances(points(first, second))
    assert values["rise_capacitance"] == pytest.approx(3.0 * FF)
    assert values["salix_miller_rise_capacitance"] == pytest.approx(0.25 * FF)
    assert values["capacitance"] == pytest.approx(3.0 * FF)


@pytest.mark.parametrize("held", [0.5, 4.0])
def test_range_spans_held_and_sensitising_states(held):
    values = pin_capacitances(points(2.0, 3.0, held))
    assert values["rise_capacitance_range"] == pytest.approx((min(held, 2.0) * FF, max(held, 3.0) * FF))
    # a held state never sets the edge capacitance of a sensitising pin
    assert values["rise_capacitance"] == pytest.approx(3.0 * FF)


@pytest.mark.parametrize("first, second", [(1.0, 1.5), (1.5, 1.0)])
def test_pin_without_sensitising_state_takes_its_greatest(first, second):
    found = [Point("Z", {"A": level}, edge, "disabled", False, value * FF)
             for edge in ("rise", "fall") for level, value in ((0, first), (1, second))]
    values = pin_capacitances(found)
    assert values["fall_capacitance"] == pytest.approx(1.5 * FF)
    assert values["fall_capacitance_range"] == pytest.approx((1.0 * FF, 1.5 * FF))
    assert "salix_miller_fall_capacitance" not in values


def test_missing_edge_fails():
    with pytest.raises(LibraryError, match="no fall measurement"):
        pin_capacitances([point for point in points(2.0, 3.0) if point.edge == "rise"])


@pytest.mark.parametrize("first, second", [(2.0, 3.0), (3.0, 2.0)])
def test_bench_picks_as_the_definition_says(first, second):
    figures = direct_figures(points(first, second))["P"]
    assert figures["rise_capacitance"] == pytest.approx(3.0 * FF)
    assert figures["rise_capacitance_range"] == pytest.approx((1.0 * FF, 3.0 * FF))


@pytest.mark.parametrize("order", [0, 1])
def test_slowest_side_state_per_point(order):
    slow = [[5.0, 1.0], [2.0, 9.0]]
    fast = [[4.0, 3.0], [2.5, 1.0]]
    slow_slew = [[50.0, 10.0], [20.0, 90.0]]
    fast_slew = [[40.0, 30.0], [25.0, 10.0]]
    delays, slews = ([slow, fast], [slow_slew, fast_slew]) if order == 0 else ([fast, slow], [fast_slew, slow_slew])
    delay, transition, chosen = slowest(delays, slews)
    assert delay == [[5.0, 3.0], [2.5, 9.0]]
    assert transition == [[50.0, 30.0], [25.0, 90.0]]
    assert chosen[0][0] == (0 if order == 0 else 1)


def test_slowest_of_nothing_fails():
    with pytest.raises(TableError):
        slowest([], None)
