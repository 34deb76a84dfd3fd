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


def written(capacitance=None, left_out=()):
    kit = parse_file(CASES / "pincap" / "kit_like.lib")
    header = read_header(kit, "kit_like.lib")
    entry = {"short": "buf3", "kit_cell": kit.group("cell", "buf3"), "tables": tables(), "left_out": list(left_out),
             "capacitance": capacitance or {"A": points("A", 2.0, 1.5), "EN_B": points("EN_B", 3.0, 3.0),
                                            "Z": points("Z", 4.0, 4.0)}}
    return build_library("salix_test", kit, header, [entry])


def timing_tables(library):
    pin = library.group("cell", "buf3").group("pin", "Z")
    return {(group.get("related_pin"), group.get("timing_type")): [table.kind for table in group.groups()]
            for group in pin.groups("timing")}


def test_a_table_left_out_is_not_written():
    found = timing_tables(written(left_out=["A_Z_positive rise delay"]))
    assert found[("A", "combinational")] == ["rise_transition", "cell_fall", "fall_transition"]
    assert found[("EN_B", "three_state_disable")] == ["cell_rise", "cell_fall", "rise_transition", "fall_transition"]


def test_an_arc_with_every_table_left_out_is_not_written():
    names = [f"A_Z_positive {edge} {quantity}" for edge in ("rise", "fall") for quantity in ("delay", "transition")]
    assert ("A", "combinational") not in timing_tables(written(left_out=names))


def test_leaving_out_a_table_that_does_not_exist_fails():
    with pytest.raises(LibraryError, match="A_Z_negative rise delay to leave out does not exist"):
        written(left_out=["A_Z_negative rise delay"])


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

    def bilinear(dx, dy):
        return (1 - dx) * (1 - dy) * 0.010 + (1 - dx) * dy * 0.020 + dx * (1 - dy) * 0.030 + dx * dy * 0.050

    # slew 0.0325 ns and load 0.0064 pF
    dx = (0.0325 - 0.010) / (0.100 - 0.010)
    dy = (0.0064 - 0.001) / (0.010 - 0.001)
    assert table.lookup(0.0325, 0.0064) == pytest.approx(bilinear(dx, dy))
    assert bilinear(dy, dx) != pytest.approx(bilinear(dx, dy))
    assert bilinear(1 - dx, 1 - dy) != pytest.approx(bilinear(dx, dy))
    assert float(pin.get("max_capacitance")) == pytest.approx(0.01)


def test_disable_arc_is_one_dimensional_with_no_slew():
    pin = written().group("cell", "buf3").group("pin", "Z")
    timing = [group for group in pin.groups("timing") if group.get("timing_type") == "three_state_disable"][0]
    assert Table.from_group(timing.group("cell_fall")).lookup(0.01) == pytest.approx(-0.003)
    assert timing.group("rise_transition").args[0].text == "scalar"


def test_input_without_measurement_fails():
    with pytest.raises(LibraryError, match="EN_B has no measured capacitance"):
        written({"A": points("A", 2.0, 1.5), "Z": points("Z", 4.0, 4.0)})


def limited(*tops, output="Z", disable_related="EN_B"):
    kit = parse_file(CASES / "pincap" / "kit_like.lib")
    entries = []
    for number, (combinational_top, disable_top) in enumerate(tops):
        arcs = tables()["arcs"]
        for arc, top in zip(arcs, (combinational_top, disable_top)):
            arc["slew_s"] = [10 * PS, top * PS]
            arc["output"] = output
        arcs[1]["related"] = disable_related
        entries.append({"short": f"buf3_{number}", "kit_cell": kit.group("cell", "buf3"), "tables": {"arcs": arcs},
                        "capacitance": {"A": points("A", 2.0, 1.5), "EN_B": points("EN_B", 3.0, 3.0),
                                        "Z": points("Z", 4.0, 4.0)}})
    return build_library("salix_test", kit, read_header(kit, "kit_like.lib"), entries)


def limit(group):
    return float(group.get("max_transition"))


def test_transition_limits_in_library_units():
    library = written()
    cell = library.group("cell", "buf3")
    assert float(library.get("default_max_transition")) == pytest.approx(0.1)
    assert [limit(cell.group("pin", pin)) for pin in ("A", "EN_B", "Z")] == pytest.approx([0.1, 0.1, 0.1])


@pytest.mark.parametrize("tops", [((100, 200),), ((200, 100),)])
def test_output_limit_is_greatest_and_others_least_over_arcs(tops):
    library = limited(*tops, disable_related="A")
    cell = library.group("cell", "buf3")
    assert limit(cell.group("pin", "Z")) == pytest.approx(0.2)
    assert limit(cell.group("pin", "A")) == pytest.approx(0.1)
    assert float(library.get("default_max_transition")) == pytest.approx(0.1)


def test_input_without_arc_has_no_limit():
    cell = limited((100, 200), disable_related="A").group("cell", "buf3")
    assert cell.group("pin", "EN_B").get("max_transition") is None


@pytest.mark.parametrize("tops", [((150, 150), (120, 120)), ((120, 120), (150, 150))])
def test_library_limit_is_least_over_cells(tops):
    library = limited(*tops)
    assert float(library.get("default_max_transition")) == pytest.approx(0.12)
    assert sorted(limit(cell.group("pin", "Z")) for cell in library.groups("cell")) == pytest.approx([0.12, 0.15])


def test_output_without_arc_fails():
    with pytest.raises(LibraryError, match="buf3 Z has no timing arc"):
        limited((100, 100), output="Y")


def test_library_without_arc_fails():
    kit = parse_file(CASES / "pincap" / "kit_like.lib")
    entry = {"short": "buf3", "kit_cell": kit.group("cell", "buf3"), "tables": {"arcs": []},
             "capacitance": {"A": points("A", 2.0, 1.5), "EN_B": points("EN_B", 3.0, 3.0), "Z": points("Z", 4.0, 4.0)}}
    with pytest.raises(LibraryError, match="no timing arc to set default_max_transition"):
        build_library("salix_test", kit, read_header(kit, "kit_like.lib"), [entry])
