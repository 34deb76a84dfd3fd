from types import SimpleNamespace

import pytest

from salix.errors import SalixError
from salix.pincap.midpoints import built_arcs, measure, points, share, write

PS = 1e-12


def test_points_cover_every_interval_and_centre():
    found = points([1.0, 2.0, 4.0], [10.0, 20.0, 40.0])
    assert len(found) == 2 * 3 + 3 * 2 + 2 * 2
    assert (3.0, 30.0) in found and (1.0, 15.0) in found and (1.5, 40.0) in found
    assert points([1.0, 2.0, 4.0], [None]) == [(1.5, None), (3.0, None)]


@pytest.mark.parametrize("interpolated, direct, inside", [
    (104.9 * PS, 100 * PS, True), (105.1 * PS, 100 * PS, False),
    (95.1 * PS, 100 * PS, True), (94.9 * PS, 100 * PS, False),
    (11.9 * PS, 10 * PS, True), (12.1 * PS, 10 * PS, False),
])
def test_share_limits(interpolated, direct, inside):
    assert (share(interpolated, direct) <= 1) is inside


@pytest.mark.parametrize("order", [0, 1])
def test_report_keeps_the_worst_point(tmp_path, order):
    rows = [("mux2i_1", "A0_Y_negative", "fall", 0.4, "delay", 0.1e-9, 1e-15, 100 * PS, 102 * PS),
            ("mux2i_1", "A0_Y_negative", "fall", 0.9, "delay", 0.5e-9, 2e-15, 200 * PS, 209 * PS)]
    report = tmp_path / "midpoints.md"
    build = SimpleNamespace(corner=SimpleNamespace(name="tt"), cells=["mux2i_1"], netlist="extracted")
    worst = write(rows if order == 0 else rows[::-1], report, build)
    assert worst == 0.9
    assert "| mux2i_1 | A0_Y_negative | fall | delay | 0.900 | 0.5 | 0.002 | 200.00 | 209.00 | 2 |" in report.read_text()


def built(output, related="A", sense="positive_unate"):
    return {"related": related, "output": output, "timing_type": "combinational", "sense": sense, "tag": output}


@pytest.mark.parametrize("order", [0, 1])
def test_each_output_keeps_its_own_table(order):
    # fa_2's A to COUT and A to SUM are both positive_unate; keyed without the output, the SUM table stood for
    # COUT and the COUT tables seemed to miss by shares up to 7
    arcs = [built("COUT"), built("SUM"), built("SUM", sense="negative_unate")]
    found = built_arcs("fa_2", {"arcs": arcs if order == 0 else arcs[::-1]})
    assert found["A_COUT_positive"]["tag"] == "COUT"
    assert found["A_SUM_positive"]["tag"] == "SUM"
    assert sorted(found) == ["A_COUT_positive", "A_SUM_negative", "A_SUM_positive"]


def test_an_arc_built_twice_fails():
    with pytest.raises(SalixError, match="A_COUT_positive twice"):
        built_arcs("fa_2", {"arcs": [built("COUT"), built("COUT")]})


def test_garbled_built_tables_fail():
    with pytest.raises(KeyError):
        built_arcs("fa_2", {"arcs": [{"related": "A", "timing_type": "combinational", "sense": "positive_unate"}]})


def test_an_arc_without_a_built_table_fails(inverter_cell):
    # the built tables hold the arc to another output only, so the inverter's own arc has no table
    build = SimpleNamespace(cells=["inv"], cell=lambda short: inverter_cell("inv"),
                            load=lambda short, kind: {"arcs": [built("Z", sense="negative_unate")]})
    with pytest.raises(SalixError, match="inv: no built table for A_Y_negative"):
        measure(build)
