import tomllib
from types import SimpleNamespace

import pytest

from salix.errors import SalixError
from salix.pincap import refine as refine_module
from salix.pincap.grid import read_grids
from salix.pincap.midpoints import points, share
from salix.pincap.refine import additions, refine

PS, NS, PF = 1e-12, 1e-9, 1e-12
SLEWS = [0.01 * NS, 0.1 * NS, 1.0 * NS]
LOADS = [0.001 * PF, 0.01 * PF, 0.1 * PF]


def row(slew, load, lookup_ps, direct_ps, quantity="delay"):
    return ("cell", "A_Y_negative", "fall", share(lookup_ps * PS, direct_ps * PS), quantity, slew, load,
            lookup_ps * PS, direct_ps * PS)


def passing_rows(grid):
    return [row(slew, load, 100.0, 100.0) for slew, load in points(grid["slew_s"], grid["load_f"])]


@pytest.mark.parametrize("lookup_ps, direct_ps, adds", [
    (105.1, 100.0, True), (104.9, 100.0, False),
    (12.1, 10.0, True), (11.9, 10.0, False),
])
def test_a_point_is_added_just_past_the_allowance(lookup_ps, direct_ps, adds):
    grid = {"slew_s": list(SLEWS), "load_f": list(LOADS)}
    middle = (SLEWS[1] + SLEWS[2]) / 2
    rows = passing_rows(grid) + [row(middle, LOADS[0], lookup_ps, direct_ps)]
    slews, loads, stopped = additions(rows, grid, {})
    assert (slews, loads, stopped) == (([middle], [], []) if adds else ([], [], []))


def test_a_cell_centre_adds_both_coordinates():
    grid = {"slew_s": list(SLEWS), "load_f": list(LOADS)}
    slew, load = (SLEWS[0] + SLEWS[1]) / 2, (LOADS[1] + LOADS[2]) / 2
    slews, loads, _ = additions([row(slew, load, 90.0, 100.0)], grid, {})
    assert (slews, loads) == ([slew], [load])


@pytest.mark.parametrize("order", [0, 1])
def test_each_table_adds_its_worst_miss(order):
    grid = {"slew_s": list(SLEWS), "load_f": list(LOADS)}
    small, large = (SLEWS[0] + SLEWS[1]) / 2, (SLEWS[1] + SLEWS[2]) / 2
    rows = [row(small, LOADS[0], 107.0, 100.0), row(large, LOADS[0], 112.0, 100.0)]
    slews, _, _ = additions(rows if order == 0 else rows[::-1], grid, {})
    assert slews == [large]


class FakeBuild:
    def __init__(self, grids_folder):
        self.cells = ["cell"]
        self.netlist = "extracted"
        self.corner_name = "tt_025C_1v80"
        self.corner = SimpleNamespace(name=self.corner_name)
        self.setting = {"slew_s": 0.1 * NS, "load_f": 0.005 * PF}
        self.grids = {"cell": {"slew_s": list(SLEWS), "load_f": list(LOADS)}}
        self.left_out = {}
        self.measured = []

    def measure(self, kinds, cells):
        self.measured.append((kinds, list(cells)))

    def index_offsets(self, short):
        return {}


def run_refine(tmp_path, monkeypatch, planted):
    build = FakeBuild(tmp_path)
    monkeypatch.setattr(refine_module.midpoints, "measure", lambda build_, cells: planted(build_.grids["cell"]))
    report = tmp_path / "midpoints.md"
    worst, left_out = refine(build, report, "salix pincap --refine", grids=tmp_path)
    return build, worst, left_out, report.read_text()


def test_refine_adds_the_missing_point_and_stops(tmp_path, monkeypatch):
    middle = (SLEWS[1] + SLEWS[2]) / 2

    def planted(grid):
        rows = passing_rows(grid)
        if middle not in grid["slew_s"]:
            rows.append(row(middle, LOADS[1], 105.1, 100.0))
        return rows

    build, worst, left_out, report = run_refine(tmp_path, monkeypatch, planted)
    assert build.grids["cell"]["slew_s"] == [SLEWS[0], SLEWS[1], middle, SLEWS[2]]
    assert len(build.measured) == 2
    assert left_out == {"cell": {}}
    assert worst == pytest.approx(0.0)
    written = tomllib.loads((tmp_path / "tt_025C_1v80.toml").read_text())
    assert written["cells"]["cell"]["slew_ns"] == pytest.approx([0.01, 0.1, 0.55, 1.0])
    assert "left_out" not in written["cells"]["cell"]
    assert "- cell: slew 0.55 ns (where A_Y_negative fall delay 1.020 missed)." in report


def test_refine_adds_nothing_when_every_midpoint_passes(tmp_path, monkeypatch):
    build, worst, left_out, report = run_refine(tmp_path, monkeypatch, passing_rows)
    assert build.grids["cell"]["slew_s"] == SLEWS
    assert build.grids["cell"]["load_f"] == LOADS
    assert len(build.measured) == 1
    assert "every midpoint passed on the grid that this run started from" in report


def test_refine_stops_at_its_count_and_lists_the_table(tmp_path, monkeypatch):
    # the lowest slew interval always misses, however often it is split
    def planted(grid):
        rows = passing_rows(grid)
        rows.append(row((grid["slew_s"][0] + grid["slew_s"][1]) / 2, LOADS[0], 120.0, 100.0))
        return rows

    build, worst, left_out, report = run_refine(tmp_path, monkeypatch, planted)
    assert len(build.grids["cell"]["slew_s"]) == len(SLEWS) + refine_module.ADDED_PER_AXIS
    assert left_out == {"cell": {"A_Y_negative fall delay": pytest.approx(4.0)}}
    assert build.left_out["cell"] == ["A_Y_negative fall delay"]
    setting, grids, written_left_out = read_grids("tt_025C_1v80", tmp_path)
    assert written_left_out["cell"] == ["A_Y_negative fall delay"]
    assert "- cell A_Y_negative fall delay: worst share 4.000" in report


@pytest.mark.parametrize("text, message", [
    ("[capacitance]\nslew_ns = 0.1\n", "load_pf"),
    ("[capacitance]\nslew_ns = 0.1\nload_pf = 0.005\n", "cells"),
    ("[capacitance]\nslew_ns = 0.1\nload_pf = 0.005\n[cells.x]\nslew_ns = [0.1, 0.05]\nload_pf = [0.001, 0.01]\n",
     "rising"),
    ("[capacitance]\nslew_ns = 0.1\nload_pf = 0.005\n[cells.x]\nslew_ns = [0.1]\nload_pf = [0.001, 0.01]\n",
     "at least two"),
    ("[capacitance\n", "TOMLDecodeError"),
])
def test_garbled_grid_file_fails(tmp_path, text, message):
    (tmp_path / "tt_025C_1v80.toml").write_text(text)
    with pytest.raises(SalixError, match=message):
        read_grids("tt_025C_1v80", tmp_path)
