import os
from pathlib import Path

import numpy as np
import pytest

from salix.liberty import HeaderError, LibertyError
from salix.liberty.header import read_header
from salix.liberty.lookup import Table
from salix.liberty.parser import parse_file, parse_text
from salix.liberty.tree import Complex, Group, Value
from salix.liberty.writer import format_number, write_file, write_text

CASES = Path(__file__).parent / "cases" / "liberty"


def kit_lib(corner):
    return Path(os.environ["PDK_ROOT"]) / "sky130A/libs.ref/sky130_fd_sc_hd/lib" / f"sky130_fd_sc_hd__{corner}.lib"


def library_text(body):
    return parse_text(f"library (x) {{ {body} }}")


# parse and write


def test_small_file_reads_every_statement():
    library = parse_file(CASES / "small.lib")

    assert library.kind == "library"
    assert library.args == [Value("salix_small_tt_025C_1v80", True)]
    assert library.items[0].key() == Complex("define", [Value("drive_note"), Value("cell"), Value("string")]).key()
    assert library.attribute("default_wire_load_mode").value == Value("top", False)
    assert library.attribute("delay_model").value == Value("table_lookup", True)

    cell_rise = library.group("cell").group("pin", "Y").group("timing").group("cell_rise")
    rows = cell_rise.complex("values").values
    assert [row.text for row in rows] == [
        "0.0291000000, 0.0610000000, 0.3980000000",
        "0.0512000000, 0.0925000000, 0.4330000000",
        "0.2440000000, 0.3360000000, 0.7010000000",
    ]


def test_round_trip_gives_equal_tree(tmp_path):
    library = parse_file(CASES / "small.lib")

    assert parse_text(write_text(library)) == library

    written = tmp_path / "small_written.lib"
    write_file(library, written)
    assert parse_file(written) == library
    assert [path.name for path in tmp_path.iterdir()] == ["small_written.lib"]


def test_values_rows_written_one_per_line():
    table = Group("cell_rise", [Value("del_1_3_3", True)])
    table.add(Complex("values", [Value("1, 2", True), Value("3, 4", True)]))
    library = Group("library", [Value("x")], [table])

    assert write_text(library) == (
        "library (x) {\n"
        '    cell_rise ("del_1_3_3") {\n'
        '        values ("1, 2", \\\n'
        '            "3, 4") ;\n'
        "    }\n"
        "}\n"
    )


def test_format_number_reads_back():
    for number in (0.1, 1.0 / 3.0, 1e-12, -2.5e7, np.float64(0.0123)):
        assert float(format_number(number)) == float(number)
    assert format_number(0.1) == "0.1"
    assert format_number(np.float64(1e-09)) == "1e-09"


# structural equality


def test_equal_numbers_in_different_spelling():
    assert library_text("a : 1.0000000000 ;") == library_text("a : 1.0 ;")


def test_close_numbers_differ():
    assert library_text("a : 1.0 ;") != library_text("a : 1.0000001 ;")


def test_quoted_number_differs_from_unquoted():
    assert library_text('a : "1.0" ;') != library_text("a : 1.0 ;")


def test_values_carry_file_and_line_outside_equality():
    path = CASES / "small.lib"
    library = parse_file(path)
    moved = parse_text("\n\n" + path.read_text(), "moved.lib")

    capacitance = library.group("cell").group("pin", "A").attribute("capacitance").value
    assert capacitance.place() == f"{path}:43"
    assert moved.group("cell").group("pin", "A").attribute("capacitance").value.place() == "moved.lib:45"
    rows = moved.group("cell").group("pin", "Y").group("timing").group("cell_rise").complex("values").values
    assert [row.place() for row in rows] == ["moved.lib:56", "moved.lib:57", "moved.lib:58"]

    assert moved == library
    assert hash(moved) == hash(library)
    assert Value("1.0", line=3, source="a.lib") == Value("1.00", line=9, source="b.lib")


def test_attribute_order_matters():
    assert library_text("a : 1 ; b : 2 ;") != library_text("b : 2 ; a : 1 ;")


# parse errors


def test_garbled_file_names_file_and_line():
    with pytest.raises(LibertyError, match=r"garbled\.lib:5:20: unexpected '\{'"):
        parse_file(CASES / "garbled.lib")


def test_truncated_file_names_file_and_line():
    with pytest.raises(LibertyError, match=r"truncated\.lib:7:10: file ends inside group cell opened at line 3; missing '\}'"):
        parse_file(CASES / "truncated.lib")


def test_missing_file(tmp_path):
    missing = tmp_path / "absent.lib"
    with pytest.raises(LibertyError, match="absent.lib"):
        parse_file(missing)


# header


def test_header_without_slew_thresholds():
    path = CASES / "no_slew_thresholds.lib"
    with pytest.raises(HeaderError, match=r"no_slew_thresholds\.lib: slew_lower_threshold_pct_rise is missing"):
        read_header(parse_file(path), str(path))


def test_unknown_time_unit():
    path = CASES / "unknown_time_unit.lib"
    with pytest.raises(HeaderError, match=r"time_unit '1xs'"):
        read_header(parse_file(path), str(path))


def test_garbled_header_number_names_file_and_line():
    path = CASES / "garbled_header_number.lib"
    with pytest.raises(HeaderError, match=r"garbled_header_number\.lib:22: nom_voltage '1\.8\.0' is not a number"):
        read_header(parse_file(path), str(path))


@pytest.mark.parametrize("good, bad, message", [
    ("capacitive_load_unit(1.0000000000,", "capacitive_load_unit(1.0000O00000,", "capacitive_load_unit multiplier '1.0000O00000'"),
    ("        voltage : 1.8000000000;", "        voltage : 1.8e;", r"operating_conditions \(tt_025C_1v80\) voltage '1.8e'"),
    ("nom_process : 1.0000000000;", "nom_process : nan;", "nom_process 'nan'"),
])
def test_garbled_header_number_in_text(good, bad, message):
    text = (CASES / "small.lib").read_text()
    assert text.count(good) == 1
    line = text[: text.index(good)].count("\n") + 1
    library = parse_text(text.replace(good, bad), "edited.lib")
    with pytest.raises(HeaderError, match=rf"edited\.lib:{line}: {message} is not a number"):
        read_header(library, "edited.lib")


def test_small_file_header():
    path = CASES / "small.lib"
    header = read_header(parse_file(path), str(path))

    assert header.time_unit_s == 1e-9
    assert header.capacitance_unit_f == 1e-12
    assert header.voltage_unit_v == 1.0
    assert header.current_unit_a == 1e-3
    assert header.power_unit_w == 1e-9
    assert header.resistance_unit_ohm == 1e3
    assert header.capacitive_load_unit == (1.0, "pf")
    assert header.corner == "tt_025C_1v80"


@pytest.mark.kit
def test_kit_tt_header():
    path = kit_lib("tt_025C_1v80")
    header = read_header(parse_file(path), str(path))

    assert header.library == "sky130_fd_sc_hd__tt_025C_1v80"
    assert header.time_unit_s == 1e-9
    assert header.capacitance_unit_f == 1e-12
    assert header.slew_lower_threshold_pct_rise == 20.0
    assert header.slew_lower_threshold_pct_fall == 20.0
    assert header.slew_upper_threshold_pct_rise == 80.0
    assert header.slew_upper_threshold_pct_fall == 80.0
    assert header.corner == "tt_025C_1v80"
    assert header.process_corner == "tt"
    assert header.voltage == 1.8
    assert header.temperature == 25.0


# table lookup

INDEX_1 = [1.0, 2.0, 4.0]
INDEX_2 = [10.0, 20.0, 40.0]
VALUES = [
    [1.0, 3.0, 8.0],
    [2.0, 5.0, 11.0],
    [6.0, 10.0, 30.0],
]


def bilinear(dx, dy, y00, y10, y01, y11):
    return (1 - dx) * (1 - dy) * y00 + dx * (1 - dy) * y10 + dx * dy * y11 + (1 - dx) * dy * y01


@pytest.fixture
def table():
    return Table(INDEX_1, INDEX_2, VALUES)


def test_lookup_on_grid(table):
    assert table.lookup(4.0, 40.0) == 30.0
    assert table.lookup(1.0, 10.0) == 1.0


def test_lookup_off_grid_in_one_axis(table):
    # x = 3.5 in the last interval 2..4 on the y = 20 column, 5 and 10
    dx = (3.5 - 2.0) / (4.0 - 2.0)
    assert table.lookup(3.5, 20.0) == pytest.approx((1 - dx) * 5.0 + dx * 10.0)
    assert table.lookup(3.5, 20.0) != pytest.approx(dx * 5.0 + (1 - dx) * 10.0)

    # y = 25 in the last interval 20..40 on the x = 2 row, 5 and 11
    dy = (25.0 - 20.0) / (40.0 - 20.0)
    assert table.lookup(2.0, 25.0) == pytest.approx((1 - dy) * 5.0 + dy * 11.0)
    assert table.lookup(2.0, 25.0) != pytest.approx(dy * 5.0 + (1 - dy) * 11.0)


def test_lookup_off_grid_in_both_axes(table):
    dx = (2.5 - 2.0) / (4.0 - 2.0)
    dy = (32.0 - 20.0) / (40.0 - 20.0)
    expected = bilinear(dx, dy, y00=5.0, y10=10.0, y01=11.0, y11=30.0)
    assert expected == pytest.approx(11.95)
    assert table.lookup(2.5, 32.0) == pytest.approx(expected)


@pytest.mark.parametrize("x, x_interval, y, y_interval, corners", [
    (2.5, (2.0, 4.0), 32.0, (20.0, 40.0), {"y00": 5.0, "y10": 10.0, "y01": 11.0, "y11": 30.0}),
    (1.75, (1.0, 2.0), 12.0, (10.0, 20.0), {"y00": 1.0, "y10": 2.0, "y01": 3.0, "y11": 5.0}),
])
def test_lookup_tells_exchanged_weights_apart(table, x, x_interval, y, y_interval, corners):
    dx = (x - x_interval[0]) / (x_interval[1] - x_interval[0])
    dy = (y - y_interval[0]) / (y_interval[1] - y_interval[0])
    expected = bilinear(dx, dy, **corners)
    found = table.lookup(x, y)
    assert found == pytest.approx(expected)

    exchanged = [
        bilinear(1 - dx, dy, **corners),
        bilinear(dx, 1 - dy, **corners),
        bilinear(1 - dx, 1 - dy, **corners),
        bilinear(dy, dx, **corners),
    ]
    for wrong in exchanged:
        assert wrong != pytest.approx(expected)


def test_lookup_extrapolates_below_and_above_each_axis(table):
    # below index_1: the first interval 1..2 on the y = 20 column, 3 and 5
    dx = (0.0 - 1.0) / (2.0 - 1.0)
    assert table.lookup(0.0, 20.0) == pytest.approx((1 - dx) * 3.0 + dx * 5.0)

    # above index_1: the last interval 2..4 on the y = 20 column, 5 and 10
    dx = (6.0 - 2.0) / (4.0 - 2.0)
    assert table.lookup(6.0, 20.0) == pytest.approx((1 - dx) * 5.0 + dx * 10.0)

    # below index_2: the first interval 10..20 on the x = 2 row, 2 and 5
    dy = (0.0 - 10.0) / (20.0 - 10.0)
    assert table.lookup(2.0, 0.0) == pytest.approx((1 - dy) * 2.0 + dy * 5.0)

    # above index_2: the last interval 20..40 on the x = 2 row, 5 and 11
    dy = (50.0 - 20.0) / (40.0 - 20.0)
    assert table.lookup(2.0, 50.0) == pytest.approx((1 - dy) * 5.0 + dy * 11.0)


def test_lookup_extrapolates_outside_both_axes(table):
    # x = 5 beyond the last interval 2..4, y = 5 before the first interval 10..20
    dx = (5.0 - 2.0) / (4.0 - 2.0)
    dy = (5.0 - 10.0) / (20.0 - 10.0)
    expected = bilinear(dx, dy, y00=2.0, y10=6.0, y01=5.0, y11=10.0)
    assert expected == pytest.approx(5.75)
    assert table.lookup(5.0, 5.0) == pytest.approx(expected)


def test_lookup_single_point_axis_uses_that_row():
    table = Table([1.0], INDEX_2, [VALUES[0]])
    dy = (35.0 - 20.0) / (40.0 - 20.0)
    assert table.lookup(100.0, 35.0) == pytest.approx((1 - dy) * 3.0 + dy * 8.0)


def test_lookup_one_dimensional():
    table = Table(INDEX_1, None, [10.0, 20.0, 60.0])

    assert table.lookup(2.0) == 20.0

    dx = (3.5 - 2.0) / (4.0 - 2.0)
    assert table.lookup(3.5) == pytest.approx((1 - dx) * 20.0 + dx * 60.0)
    assert table.lookup(3.5) != pytest.approx(dx * 20.0 + (1 - dx) * 60.0)

    dx = (0.5 - 1.0) / (2.0 - 1.0)
    assert table.lookup(0.5) == pytest.approx((1 - dx) * 10.0 + dx * 20.0)

    dx = (5.0 - 2.0) / (4.0 - 2.0)
    assert table.lookup(5.0) == pytest.approx((1 - dx) * 20.0 + dx * 60.0)


def test_table_from_group():
    library = parse_file(CASES / "small.lib")
    cell_rise = library.group("cell").group("pin", "Y").group("timing").group("cell_rise")
    table = Table.from_group(cell_rise)

    assert table.index_1.tolist() == [0.01, 0.1, 1.5]
    assert table.index_2.tolist() == [0.0005, 0.01, 0.1]
    assert table.lookup(0.1, 0.01) == 0.0925


def test_garbled_table_row_names_file_and_line():
    path = CASES / "garbled_table_row.lib"
    message = r"garbled_table_row\.lib:11: cell_rise \(del_1_3_3\) values row 2 '0\.09250O0000' is not a number"
    with pytest.raises(LibertyError, match=message):
        parse_file(path)


@pytest.mark.parametrize("index_2, bad", [("0.0005, 0.01x, 0.1", "0.01x"), ("0.0005, 0.01, ", ""), ("0.0005, 1_0, 0.1", "1_0")])
def test_garbled_index_names_line(index_2, bad):
    with pytest.raises(LibertyError, match=rf"<text>:4: cell_rise \(del\) index_2 '{bad}' is not a number"):
        parse_text(f'library (x) {{\n cell_rise ("del") {{\n index_1 ("1, 2") ;\n'
                   f' index_2 ("{index_2}") ;\n values ("1, 2, 3", "4, 5, 6") ;\n }}\n}}')


def test_scalar_table_from_group():
    library = library_text('cell_rise ("scalar") { values ("0.125") ; }')
    assert Table.from_group(library.group("cell_rise")).lookup(3.0) == 0.125


def test_values_shape_mismatch():
    with pytest.raises(LibertyError, match="2 rows for 3 index_1 points"):
        library_text('cell_rise ("del") { index_1 ("1, 2, 3") ; index_2 ("1, 2") ; values ("1, 2", "3, 4") ; }')

    with pytest.raises(LibertyError, match="shape"):
        Table(INDEX_1, INDEX_2, [[1.0, 2.0, 3.0], [4.0, 5.0, 6.0]])


def test_index_not_increasing():
    with pytest.raises(LibertyError, match="index_1 is not strictly increasing"):
        Table([1.0, 1.0, 2.0], None, [1.0, 2.0, 3.0])


@pytest.mark.parametrize("text", ["library (x) { a : : ; }", "library (x) { b : 1 2 3 ; }", "library (x) { c : d e ; }"])
def test_garbled_simple_value_fails(text):
    with pytest.raises(LibertyError, match="<text>:1:"):
        parse_text(text)
