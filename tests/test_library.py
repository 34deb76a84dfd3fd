import pytest

from conftest import CASES
from salix.liberty.header import read_header
from salix.liberty.lookup import Table
from salix.liberty.parser import parse_file, parse_text
from salix.liberty.writer import write_text
from salix.pincap.capacitance import Point
from salix.pincap.library import LibraryError, build_library

FF, PS = 1e-15, 1e-12


def points(pin, rise, fall):
    found = []
    for edge, value in (("rise", rise), ("fall", fall)):
        found.append(Point(pin, {"X": 0}, edge, "switching", True, value * FF))
        found.append(Point(pin, {"X": 0}, edge, "clamped", True, (value - 0.1) * FF))
        found.append(Point(pin, {"X": 1}, edge, "held", False, (value - 0.5) * FF))
    return found


def tables():
    delay = [[10 * PS, 20 * PS], [30 * PS, 50 * PS]]
    combinational = {"related": "A", "output": "Z", "timing_type": "combinational", "sense": "positive_unate",
                     "slew_s": [10 * PS, 100 * PS], "load_f": [1 * FF, 10 * FF],
                     "edges": {edge: {"delay": delay, "transition": delay} for edge in ("rise", "fall")}}
    disable = {"related": "EN_B", "output": "Z", "timing_type": "three_state_disable", "sense": "positive_unate",
               "slew_s": [10 * PS, 100 * PS], "load_f": [None],
               "edges": {"rise": {"delay": [[7 * PS], [9 * PS]], "transition": None},
                         "fall": {"delay": [[-3 * PS], [-5 * PS]], "transition": None}}}
    return {"arcs": [combinational, disable]}


def written(capacitance=None):
    kit = parse_file(CASES / "pincap" / "kit_like.lib")
    header = read_header(kit, "kit_like.lib")
    entry = {"short": "buf3", "kit_cell": kit.group("cell", "buf3"), "tables": tables(),
             "capacitance": capacitance or {"A": points("A", 2.0, 1.5), "EN_B": points("EN_B", 3.0, 3.0),
                                            "Z": points("Z", 4.0, 4.0)}}
    return build_library("salix_test", kit, header, [entry])


def test_written_library_reads_back_equal():
    library = written()
    assert parse_text(write_text(library)) == library


def test_capacitance_in_library_units():
    pin = written().group("cell", "buf3").group("pin", "A")
    assert float(pin.get("rise_capacitance")) == pytest.approx(0.002)
    assert float(pin.get("fall_capacitance")) == pytest.approx(0.0015)
    assert float(pin.get("capacitance")) == pytest.approx(0.00175)
    assert [float(value.text) for value in pin.complex("rise_capacitance_range").values] == pytest.approx([0.0015, 0.002])
    assert float(pin.get("salix_miller_rise_capacitance")) == pytest.approx(0.0001)


def test_tables_in_library_units_and_off_grid():
    pin = written().group("cell", "buf3").group("pin", "Z")
    timing = [group for group in pin.groups("timing") if group.get("timing_type") == "combinational"][0]
    table = Table.from_group(timing.group("cell_rise"))
    # hand calculation: at slew 0.055 ns and load 0.0055 pF both fractions are one half
    assert table.lookup(0.055, 0.0055) == pytest.approx((0.010 + 0.020 + 0.030 + 0.050) / 4)
    assert float(pin.get("max_capacitance")) == pytest.approx(0.01)


def test_disable_arc_is_one_dimensional_with_no_slew():
    pin = written().group("cell", "buf3").group("pin", "Z")
    timing = [group for group in pin.groups("timing") if group.get("timing_type") == "three_state_disable"][0]
    assert Table.from_group(timing.group("cell_fall")).lookup(0.01) == pytest.approx(-0.003)
    assert timing.group("rise_transition").args[0].text == "scalar"


def test_input_without_measurement_fails():
    with pytest.raises(LibraryError, match="EN_B has no measured capacitance"):
        written({"A": points("A", 2.0, 1.5), "Z": points("Z", 4.0, 4.0)})
