import pytest

from salix.pincap.bench import direct_figures
from salix.pincap.capacitance import Point
from salix.pincap.library import LibraryError, pin_capacitances

FF = 1e-15
FALL_SHIFT = 0.1


def femtofarads(*values):
    # pytest.approx also takes anything within 1e-12 unless abs is given, and that is 1000 fF
    scaled = tuple(value * FF for value in values)
    return pytest.approx(scaled if len(scaled) > 1 else scaled[0], rel=1e-9, abs=0.0)


def points(first, second, held=1.0, offsets=(0.25, 1.5)):
    """A pin with two sensitising states a and b and one held state; clamped runs sit offsets below switching."""
    found = []
    for edge, shift in (("rise", 0.0), ("fall", FALL_SHIFT)):
        for name, value, offset in (("a", first, offsets[0]), ("b", second, offsets[1])):
            found.append(Point("P", {"X": name}, edge, "switching", True, value * FF))
            found.append(Point("P", {"X": name}, edge, "clamped", True, (value - offset - shift) * FF))
        found.append(Point("P", {"X": "held"}, edge, "held", False, held * FF))
    return found


def variants(entries):
    """entries: state, starting conditions, switching and clamped value (fF), the same on both edges."""
    found = []
    for edge in ("rise", "fall"):
        for state, start, switching, clamped in entries:
            found.append(Point("P", {"X": state}, edge, "switching", True, switching * FF, **start))
            if clamped is not None:
                found.append(Point("P", {"X": state}, edge, "clamped", True, clamped * FF, **start))
    return found


@pytest.mark.parametrize("first, second, offsets, miller", [
    (2.0, 3.0, (0.25, 1.5), 1.5),
    (3.0, 2.0, (0.25, 1.5), 0.25),
    (2.0, 3.0, (1.5, 0.25), 0.25),
    (3.0, 2.0, (1.5, 0.25), 1.5),
])
def test_greatest_sensitising_state_sets_the_edge_capacitance(first, second, offsets, miller):
    values = pin_capacitances(points(first, second, offsets=offsets))
    assert values["rise_capacitance"] == femtofarads(3.0)
    assert values["salix_miller_rise_capacitance"] == femtofarads(miller)
    assert values["salix_miller_fall_capacitance"] == femtofarads(miller + FALL_SHIFT)
    assert values["capacitance"] == femtofarads(3.0)


@pytest.mark.parametrize("held", [0.5, 4.0])
def test_range_spans_held_and_sensitising_states(held):
    values = pin_capacitances(points(2.0, 3.0, held))
    assert values["rise_capacitance_range"] == femtofarads(min(held, 2.0), max(held, 3.0))
    # a held state never sets the edge capacitance of a sensitising pin
    assert values["rise_capacitance"] == femtofarads(3.0)


STARTS = [
    ({"history": "op"}, {"history": "prior_edge"}),
    ({"history": "prior_edge"}, {"history": "op"}),
    ({"floating": {"Z": 0}}, {"floating": {"Z": 1}}),
    ({"floating": {"Z": 1}}, {"floating": {"Z": 0}}),
]


def two_starts(greater, lesser, order, clamped=2.5):
    entries = [
        ("a", lesser, 2.0, 1.75),
        ("a", greater, 3.2, clamped),
        ("b", greater, 1.8, 1.3),
        ("b", lesser, 2.5, 2.1),
    ]
    return variants(entries[::order])


@pytest.mark.parametrize("order", [1, -1])
@pytest.mark.parametrize("greater, lesser", STARTS)
def test_both_starts_of_a_state_count_and_miller_uses_the_chosen_one(greater, lesser, order):
    values = pin_capacitances(two_starts(greater, lesser, order))
    for edge in ("rise", "fall"):
        assert values[f"{edge}_capacitance"] == femtofarads(3.2)
        assert values[f"{edge}_capacitance_range"] == femtofarads(1.8, 3.2)
        assert values[f"salix_miller_{edge}_capacitance"] == femtofarads(0.7)


@pytest.mark.parametrize("order", [1, -1])
@pytest.mark.parametrize("greater, lesser", STARTS)
def test_clamped_run_of_another_start_is_not_used(greater, lesser, order):
    with pytest.raises(LibraryError, match="no clamped run"):
        pin_capacitances(two_starts(greater, lesser, order, clamped=None))


@pytest.mark.parametrize("first, second", [(1.0, 1.5), (1.5, 1.0)])
def test_pin_without_sensitising_state_takes_its_greatest(first, second):
    found = [Point("Z", {"A": level}, edge, "disabled", False, value * FF)
             for edge in ("rise", "fall") for level, value in ((0, first), (1, second))]
    values = pin_capacitances(found)
    assert values["fall_capacitance"] == femtofarads(1.5)
    assert values["fall_capacitance_range"] == femtofarads(1.0, 1.5)
    assert "salix_miller_fall_capacitance" not in values


def test_missing_edge_fails():
    with pytest.raises(LibraryError, match="no fall measurement"):
        pin_capacitances([point for point in points(2.0, 3.0) if point.edge == "rise"])


@pytest.mark.parametrize("first, second", [(2.0, 3.0), (3.0, 2.0)])
def test_bench_picks_as_the_definition_says(first, second):
    figures = direct_figures(points(first, second))["P"]
    assert figures["rise_capacitance"] == femtofarads(3.0)
    assert figures["rise_capacitance_range"] == femtofarads(1.0, 3.0)


@pytest.mark.parametrize("order", [1, -1])
@pytest.mark.parametrize("greater, lesser", STARTS)
def test_bench_picks_over_both_starts(greater, lesser, order):
    found = two_starts(greater, lesser, order)
    figures, values = direct_figures(found)["P"], pin_capacitances(found)
    for edge in ("rise", "fall"):
        assert figures[f"{edge}_capacitance"] == femtofarads(3.2)
        assert figures[f"{edge}_capacitance_range"] == femtofarads(1.8, 3.2)
        assert figures[f"{edge}_capacitance"] == values[f"{edge}_capacitance"]
        assert figures[f"{edge}_capacitance_range"] == values[f"{edge}_capacitance_range"]
