import itertools

import pytest

from salix.pincap.arcs import arcs as cell_arcs
from salix.pincap.cells import Cell, Output
from salix.liberty.function import Function
from salix.pincap.tables import (TableError, choose, collect, first_plan, screen, screening_points, second_plan)

PS = 1e-12
GRID = {"slew_s": [10 * PS, 40 * PS, 160 * PS, 640 * PS], "load_f": [1e-15, 4e-15, 16e-15]}


@pytest.fixture
def mux():
    return Cell("mux", ["A0", "A1", "S", "VGND", "VNB", "VPB", "VPWR", "Y"], ["A0", "A1", "S"],
                [Output("Y", Function("(A0&!S) | (A1&S)"))])


def kept_names(figures, order):
    """screen() on the cases in the given order, answered by case name."""
    names = list(figures)
    ordered = [names[index] for index in order]
    return {ordered[index] for index in screen([figures[name] for name in ordered])}


@pytest.mark.parametrize("order", [(0, 1), (1, 0)])
def test_slowest_case_at_every_point_is_built(order):
    figures = {"slow": [120.0, 220.0, 80.0], "fast": [100.0, 200.0, 60.0]}
    assert kept_names(figures, order) == {"slow"}


@pytest.mark.parametrize("order", list(itertools.permutations(range(3))))
def test_each_case_slowest_somewhere_is_built(order):
    figures = {"first": [130.0, 200.0, 60.0], "second": [100.0, 260.0, 60.0], "third": [100.0, 200.0, 90.0],
               "never": [99.0, 199.0, 59.0]}
    assert kept_names(figures, list(order) + [3]) == {"first", "second", "third"}


@pytest.mark.parametrize("order", [(0, 1), (1, 0)])
def test_cases_just_inside_one_percent_count_as_one(order):
    # other wins the first point by 0.98% and loses the other two, so one table stands for both
    figures = {"one": [100.0, 200.0, 50.0], "other": [100.99, 199.0, 49.9]}
    assert kept_names(figures, order) == {"one"}


@pytest.mark.parametrize("order", [(0, 1), (1, 0)])
def test_cases_just_past_one_percent_are_both_built(order):
    figures = {"one": [100.0, 200.0, 50.0], "other": [101.02, 199.0, 49.9]}
    assert kept_names(figures, order) == {"one", "other"}


def test_apart_at_one_point_is_enough_to_keep_both():
    # within 1% wherever other is slowest, but 3% apart where one is: both are still built
    figures = [[100.0, 200.0, 50.0], [100.5, 194.0, 50.0]]
    assert screen(figures) == [0, 1]


def test_merged_case_is_the_one_slowest_at_more_points():
    figures = [[100.5, 200.0, 50.0, 70.0], [100.0, 200.4, 50.2, 70.1]]
    assert screen(figures) == [1]


@pytest.mark.parametrize("figures, message", [
    ([], "no screening figures"),
    ([[]], "no screening figures"),
    ([[1.0, 2.0], [1.0]], "differ in count"),
])
def test_garbled_screening_figures_fail(figures, message):
    with pytest.raises(TableError, match=message):
        screen(figures)


def test_screening_points_are_corners_and_centre():
    assert screening_points(7, 7) == [(0, 0), (0, 6), (6, 0), (6, 6), (3, 3)]
    assert screening_points(8, 7) == [(0, 0), (0, 6), (7, 0), (7, 6), (4, 3)]
    assert screening_points(7, 1) == [(0, 0), (6, 0), (3, 0)]


def fake_results(runs, delays_ps):
    """Results that give each run the delay of its case and a transition of twice that."""
    results = []
    for run, delay in zip(runs, delays_ps, strict=True):
        results.append({"t_out": run.t_in + delay * PS, "t_low": 0.0, "t_high": 2 * delay * PS})
    return results


def test_screening_builds_only_the_kept_cases(mux, corner):
    arcs = [arc for arc in cell_arcs(mux) if arc.related == "A0"]
    assert [len(arc.cases_for(edge)) for arc in arcs for edge in ("rise", "fall")] == [2, 2]
    first, first_runs = first_plan(mux, corner, GRID, arcs)
    # two cases per output edge, each at four corners and the centre
    assert len(first) == 2 * 2 * 5

    # A1=1 is slower on both edges, by far more than 1%
    def delay(job):
        arc, number, row, column = job
        return 100.0 + 10 * row + column + (50.0 if arc.cases[number].state["A1"] else 0.0)

    first_results = fake_results(first_runs, [delay(job) for job in first])
    kept, screened = choose(arcs, first, first_runs, first_results, corner)
    arc = arcs[0]
    for edge in ("rise", "fall"):
        assert [arc.cases[number].state["A1"] for number in kept[id(arc), edge]] == [1]
        assert len(screened[arc.name, edge]["cases"]) == 2

    second, second_runs = second_plan(mux, corner, GRID, arcs, kept, first)
    # the kept case of each edge gets the rest of its 4 by 3 grid
    assert len(second) == 2 * (12 - 5)
    assert not {(job[1], job[2], job[3]) for job in second} & {(job[1], job[2], job[3]) for job in first}
    results = first_results + fake_results(second_runs, [delay(job) for job in second])
    data = collect(mux, GRID, arcs, first + second, first_runs + second_runs, results, corner, kept, screened)
    table = data["arcs"][0]["edges"]["rise"]
    assert table["delay"][3][2] / PS == pytest.approx(100.0 + 32 + 50)
    assert table["transition"][0][0] / PS == pytest.approx(2 * 150.0)
    assert len(table["cases"]) == 1


def test_a_kept_case_without_its_whole_table_fails(mux, corner):
    arcs = [arc for arc in cell_arcs(mux) if arc.related == "A0"]
    first, first_runs = first_plan(mux, corner, GRID, arcs)
    results = fake_results(first_runs, [100.0] * len(first))
    kept, screened = choose(arcs, first, first_runs, results, corner)
    with pytest.raises(TableError, match="no run at some grid point"):
        collect(mux, GRID, arcs, first, first_runs, results, corner, kept, screened)


def test_single_case_edges_run_their_whole_table_first(mux, corner):
    arcs = [arc for arc in cell_arcs(mux) if arc.related == "S"]
    first, _ = first_plan(mux, corner, GRID, arcs)
    # S has one side state per sense and output edge
    assert len(first) == len(arcs) * 2 * 12
