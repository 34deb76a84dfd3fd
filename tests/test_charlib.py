import importlib.util
import json
import re
import shutil
import sys
from dataclasses import asdict
from pathlib import Path

import pytest

from conftest import CASES
from salix import cli
from salix.kit import Kit
from salix.liberty.header import read_header
from salix.liberty.parser import parse_file
from salix.pincap import charlib
from salix.pincap.build import DEFAULT_CELLS, Build
from salix.pincap.capacitance import Point
from salix.pincap.charlib import NOT_INPUT, CharlibError, Row, compare, extremes, read_charlib, read_library
from salix.pincap.classes import read_values

ROOT = Path(__file__).resolve().parent.parent
RUN = CASES / "charlib" / "tt_025C_1v80"
SHIPPED = CASES / "classes" / "shipped.lib"
KIT = Kit("sky130_fd_sc_hd", CASES)
CORNER = "tt_025C_1v80"
CELLS = ["mux2i_1", "ebufn_4", "fa_2"]
FF = 1e-15

# Salix's rise and fall in fF, capacitance their mean as pin_capacitances gives it
SALIX = {
    "mux2i_1": {"A0": (3.0, 1.0), "A1": (0.5, 1.5), "S": (4.0, 2.0)},
    "ebufn_4": {"A": (1.2, 0.8), "TE_B": (7.0, 5.0), "Z": (4.5, 5.5)},
    "fa_2": {"A": (8.0, 4.0), "B": (2.5, 5.0), "CIN": (3.0, 3.0)},
}

FACTS = {
    "command": "salix charlib --corner tt_025C_1v80 --cells mux2i_1,ebufn_4,fa_2",
    "date": "2000-01-02",
    "ngspice": "ngspice-test",
    "results": "build/pincap/tt_025C_1v80/plain",
    "kit_file": "$PDK_ROOT/kit.lib",
    "counts": {"processes": 3, "transients": 300, "cached_runs": 0},
}


def one_line_error(call, *arguments):
    with pytest.raises(CharlibError) as raised:
        call(*arguments)
    message = str(raised.value)
    assert message and "\n" not in message
    return message


def copied_run(tmp_path):
    target = tmp_path / "charlib" / CORNER
    shutil.copytree(RUN, target)
    return target


def variant(path, old, new):
    text = path.read_text()
    assert text.count(old) == 1
    path.write_text(text.replace(old, new))
    return path


def salix_values():
    return {short: {pin: {"rise_capacitance": rise * FF, "fall_capacitance": fall * FF,
                          "capacitance": (rise + fall) / 2 * FF} for pin, (rise, fall) in pins.items()}
            for short, pins in SALIX.items()}


def compared(folder=RUN.parent, salix=None):
    facts, outcomes, measured = read_charlib(folder, CORNER, CELLS, KIT)
    library = parse_file(SHIPPED)
    rows = compare(CELLS, outcomes, measured, salix or salix_values(), library, SHIPPED,
                   read_header(library, str(SHIPPED)), KIT)
    return facts, outcomes, measured, rows


def by_pin(rows):
    return {(row.short, row.pin): row for row in rows}


# CharLib's library

def test_library_values_in_farads_by_pin():
    found = read_library(RUN / "mux2i_1" / "results" / "charlib_mux2i_1.lib", "sky130_fd_sc_hd__mux2i_1")
    assert list(found) == ["S", "A1", "A0"]
    assert found["A0"]["capacitance"] == pytest.approx(4.0 * FF)
    assert found["S"]["capacitance"] == pytest.approx(3.0 * FF)
    assert found["A1"]["rise_capacitance"] == 0 and found["A1"]["fall_capacitance"] == 0


def test_library_in_liberty_unit_form_reads_the_same(tmp_path):
    path = tmp_path / "charlib_mux2i_1.lib"
    shutil.copy(RUN / "mux2i_1" / "results" / "charlib_mux2i_1.lib", path)
    variant(path, 'capacitive_load_unit : "1pF";', "capacitive_load_unit (1, pf);")
    assert read_library(path, "sky130_fd_sc_hd__mux2i_1")["A0"]["capacitance"] == pytest.approx(4.0 * FF)


def test_missing_library_fails_with_one_line(tmp_path):
    message = one_line_error(read_library, tmp_path / "charlib_mux2i_1.lib", "sky130_fd_sc_hd__mux2i_1")
    assert "charlib_mux2i_1.lib is missing" in message


GARBLED = [
    ("    pin (A0) {", "    pin (A0) ", "unexpected"),
    ("  }\n}", "  }\n", "missing '}'"),
    ("capacitance : 0.004000;", "capacitance : 0.004OOO;", "is not a number"),
    ("capacitance : 0.004000;", "capacitance (0.004000);", "has no capacitance"),
    ('capacitive_load_unit : "1pF";', 'capacitive_load_unit : "1";', "not a known unit"),
    ('capacitive_load_unit : "1pF";', "", "no capacitive_load_unit"),
    ("cell (SKY130_FD_SC_HD__MUX2I_1)", "cell (SKY130_FD_SC_HD__MUX2_1)", "not sky130_fd_sc_hd__mux2i_1 alone"),
    ("library (charlib_mux2i_1)", "cell (charlib_mux2i_1)", "not library"),
]


@pytest.mark.parametrize("old, new, words", GARBLED)
def test_garbled_library_fails_with_one_line(tmp_path, old, new, words):
    path = tmp_path / "charlib_mux2i_1.lib"
    shutil.copy(RUN / "mux2i_1" / "results" / "charlib_mux2i_1.lib", path)
    variant(path, old, new)
    assert words in one_line_error(read_library, path, "sky130_fd_sc_hd__mux2i_1")


def test_library_without_input_pin_fails(tmp_path):
    path = tmp_path / "charlib_mux2i_1.lib"
    path.write_text((RUN / "mux2i_1" / "results" / "charlib_mux2i_1.lib").read_text()
                    .replace("direction : input;", "direction : output;"))
    assert "has no input pin" in one_line_error(read_library, path, "sky130_fd_sc_hd__mux2i_1")


def test_empty_and_binary_libraries_fail_with_one_line(tmp_path):
    path = tmp_path / "charlib_mux2i_1.lib"
    for data in (b"", b"\xff\xfe\x00library"):
        path.write_bytes(data)
        one_line_error(read_library, path, "sky130_fd_sc_hd__mux2i_1")


# outcomes and the run record

def test_missing_run_record_fails_with_one_line(tmp_path):
    folder = copied_run(tmp_path)
    (folder / "run.json").unlink()
    assert "run.json is missing; run make charlib" in one_line_error(read_charlib, folder.parent, CORNER, CELLS, KIT)


@pytest.mark.parametrize("name", ["run.json", "mux2i_1/outcome.json"])
def test_garbled_json_fails_with_one_line(tmp_path, name):
    folder = copied_run(tmp_path)
    (folder / name).write_text('{"cell": ')
    assert "not a CharLib" in one_line_error(read_charlib, folder.parent, CORNER, CELLS, KIT)


def test_missing_outcome_fails(tmp_path):
    folder = copied_run(tmp_path)
    (folder / "ebufn_4" / "outcome.json").unlink()
    assert "outcome.json is missing" in one_line_error(read_charlib, folder.parent, CORNER, CELLS, KIT)


def test_missing_library_of_a_run_without_error_fails(tmp_path):
    folder = copied_run(tmp_path)
    (folder / "ebufn_4" / "results" / "charlib_ebufn_4.lib").unlink()
    assert "charlib_ebufn_4.lib is missing" in one_line_error(read_charlib, folder.parent, CORNER, CELLS, KIT)


@pytest.mark.parametrize("old, new, words", [
    ('"cell": "mux2i_1"', '"cell": "fa_2"', "not mux2i_1"),
    ('"liberty": "results/charlib_mux2i_1.lib"', '"liberty": null', "neither an error nor a Liberty file"),
    ('"error": null', '"error": "IndexError: prop_in_out"', "without a Liberty file"),
    ('"error": null', '"error": "  "', "not one line of text"),
    ('"seconds": 61.5', '"seconds": "61.5"', "no seconds"),
])
def test_inconsistent_outcome_fails(tmp_path, old, new, words):
    folder = copied_run(tmp_path)
    variant(folder / "mux2i_1" / "outcome.json", old, new)
    assert words in one_line_error(read_charlib, folder.parent, CORNER, CELLS, KIT)


def test_run_record_without_versions_fails(tmp_path):
    folder = copied_run(tmp_path)
    variant(folder / "run.json", '"c4m-pyspice": "1.4.3.post1",', "")
    assert "no c4m-pyspice" in one_line_error(read_charlib, folder.parent, CORNER, CELLS, KIT)


# comparison per pin

def test_values_are_taken_by_pin_name_not_by_order():
    # CharLib lists mux2i_1's pins as S, A1, A0 with unequal values; the kit lists A0, A1, S
    rows = by_pin(compared()[3])
    assert rows[("mux2i_1", "A0")].charlib_f == pytest.approx(4.0 * FF)
    assert rows[("mux2i_1", "A1")].charlib_f == pytest.approx(1.0 * FF)
    assert rows[("mux2i_1", "S")].charlib_f == pytest.approx(3.0 * FF)
    assert rows[("mux2i_1", "A0")].ratio("salix") == pytest.approx(4.0 / 2.0)
    assert rows[("mux2i_1", "A1")].ratio("salix") == pytest.approx(1.0 / 1.0)
    assert rows[("mux2i_1", "A0")].ratio("kit") == pytest.approx(4.0 / 1.0)
    assert rows[("mux2i_1", "S")].ratio("kit") == pytest.approx(3.0 / 2.0)
    assert rows[("mux2i_1", "A1")].salix_f["rise_capacitance"] == pytest.approx(0.5 * FF)
    assert rows[("mux2i_1", "A1")].salix_f["fall_capacitance"] == pytest.approx(1.5 * FF)
    assert rows[("mux2i_1", "A0")].kit_f["rise_capacitance"] == pytest.approx(2.0 * FF)


def point(pin, edge, kind, value_f, state, sensitising=True):
    return Point(pin, state, edge, kind, sensitising, value_f)


@pytest.mark.parametrize("order", [1, -1])
def test_salix_values_are_the_library_writers_in_either_order(tmp_path, order):
    # two sensitising states with unequal switching values per edge, the greater one first and then last
    points = [
        point("A0", "rise", "switching", 3e-15, {"S": 0}), point("A0", "rise", "clamped", 2e-15, {"S": 0}),
        point("A0", "rise", "switching", 5e-15, {"S": 1}), point("A0", "rise", "clamped", 4e-15, {"S": 1}),
        point("A0", "fall", "switching", 2.5e-15, {"S": 0}), point("A0", "fall", "clamped", 1e-15, {"S": 0}),
        point("A0", "fall", "switching", 1.5e-15, {"S": 1}), point("A0", "fall", "clamped", 1e-15, {"S": 1}),
    ][::order]
    path = tmp_path / "capacitance.json"
    path.write_text(json.dumps([asdict(item) for item in points]))
    found = read_values(path)["A0"]
    assert (found["rise_capacitance"], found["fall_capacitance"]) == (5e-15, 2.5e-15)
    assert found["capacitance"] == pytest.approx(3.75e-15)


def test_three_state_output_has_no_charlib_value_and_no_ratio():
    row = by_pin(compared()[3])[("ebufn_4", "Z")]
    assert row.charlib_f is None and row.note == NOT_INPUT
    assert row.ratio("salix") is None and row.ratio("kit") is None


def test_failed_cell_keeps_its_error_on_every_pin():
    rows = [row for row in compared()[3] if row.short == "fa_2"]
    assert [row.pin for row in rows] == ["A", "B", "CIN"]
    for row in rows:
        assert row.charlib_f is None and row.note == "CharLib failed: IndexError: prop_in_out"


def test_zero_written_by_charlib_is_no_value(tmp_path):
    folder = copied_run(tmp_path)
    variant(folder / "mux2i_1" / "results" / "charlib_mux2i_1.lib", "capacitance : 0.001000;",
            "capacitance : 0.000000;")
    row = by_pin(compared(folder.parent)[3])[("mux2i_1", "A1")]
    assert row.charlib_f is None and "CharLib wrote capacitance 0 F" in row.note


def test_charlib_pin_unknown_to_the_kit_fails(tmp_path):
    folder = copied_run(tmp_path)
    variant(folder / "ebufn_4" / "results" / "charlib_ebufn_4.lib", "pin (TE_B)", "pin (TE)")
    assert "has a pin TE, which the kit cell lacks" in one_line_error(compared, folder.parent)


def test_salix_results_lacking_a_pin_fail():
    salix = salix_values()
    del salix["fa_2"]["CIN"]
    assert "Salix's results of fa_2 have no pin CIN" in one_line_error(compared, RUN.parent, salix)


def row(short, pin, charlib_ff, salix_ff, kit_ff):
    values = lambda value: {"rise_capacitance": value * FF, "fall_capacitance": value * FF, "capacitance": value * FF}
    return Row(short, pin, charlib_ff * FF, None, values(salix_ff), values(kit_ff))


@pytest.mark.parametrize("order", [1, -1])
def test_least_and_greatest_ratio_in_either_order(order):
    rows = [row("mux2i_1", "A0", 1.0, 2.0, 1.0), row("mux2i_1", "S", 3.0, 2.0, 6.0),
            row("fa_2", "B", 2.0, 2.0, 1.0)][::order]
    median, least, greatest = extremes(rows, "salix")
    assert median == pytest.approx(1.0)
    assert (least.pin, greatest.pin) == ("A0", "S")
    median, least, greatest = extremes(rows, "kit")
    assert median == pytest.approx(1.0)
    assert (least.pin, greatest.pin) == ("S", "B")


def test_extremes_skip_pins_without_charlib_value():
    rows = [row("mux2i_1", "A0", 1.0, 2.0, 1.0), Row("ebufn_4", "Z", None, NOT_INPUT, {"capacitance": FF},
                                                      {"capacitance": FF})]
    median, least, greatest = extremes(rows, "salix")
    assert median == pytest.approx(0.5) and least is greatest
    assert extremes(rows[1:], "salix") is None


# report

def report():
    facts, outcomes, measured, rows = compared()
    return charlib.report_text(CORNER, rows, outcomes, measured, {**FACTS, "charlib_run": facts})


def table_rows(text, short):
    return [line.split(" | ") for line in text.splitlines() if line.startswith(f"| {short} | ")]


def test_report_names_both_runs():
    text = report()
    assert "CharLib 1.0.0 with c4m-pyspice 1.4.3.post1 and ngspice-test (libngspice.so) was run on 2000-01-01" in text
    assert "by `charlib/run.py --cells mux2i_1,ebufn_4,fa_2 --corner tt_025C_1v80 --jobs 3`, one process" in text
    assert "section tt" in text
    assert "by `salix charlib --corner tt_025C_1v80 --cells mux2i_1,ebufn_4,fa_2` on 2000-01-02" in text
    assert "$PDK_ROOT/kit.lib" in text
    assert "leaves out the other states of the side inputs" in text and "Miller charge" in text


def test_report_rows_hold_each_pins_values():
    pins = {cells[1]: cells for cells in table_rows(report(), "mux2i_1") if len(cells) == 11}
    assert pins["A0"][2:] == ["4.000", "3.000", "1.000", "2.000", "2.000", "2.000", "1.000", "2.000", "4.000 |"]
    assert pins["A1"][2:] == ["1.000", "0.500", "1.500", "1.000", "0.500", "0.500", "0.500", "1.000", "2.000 |"]
    assert pins["S"][2:] == ["3.000", "4.000", "2.000", "3.000", "2.000", "2.000", "2.000", "1.000", "1.500 |"]


def test_failed_cell_is_in_the_report_with_its_error_never_as_zero():
    text = report()
    outcome = [cells for cells in table_rows(text, "fa_2") if len(cells) == 5]
    assert outcome == [["| fa_2", "A, B, CIN", "3", "2220", "failed: `IndexError: prop_in_out` |"]]
    pins = [cells for cells in table_rows(text, "fa_2") if len(cells) == 11]
    assert [cells[1] for cells in pins] == ["A", "B", "CIN"]
    note = re.search(r"^\((\d)\) CharLib failed: IndexError: prop_in_out\.$", text, re.M)
    assert note
    for cells in pins:
        assert cells[2] == f"no value ({note[1]})"
        assert cells[-2:] == ["-", "- |"]
        assert "0.000" not in cells[2]
    assert "CharLib ran on 2 of 3 cells." in text


def test_report_gives_the_median_and_extremes():
    text = report()
    # CharLib over Salix: mux2i_1 2.0, 1.0, 1.0, ebufn_4 A 6/1, TE_B 2/6; over the kit 4.0, 2.0, 1.5, 3.0, 0.5
    assert ("Over the 5 pins that CharLib measured, its capacitance is 1.000 of Salix's (median), from 0.333 "
            "(ebufn_4 TE_B) to 6.000 (ebufn_4 A), and 2.000 of the kit's (median), from 0.500 (ebufn_4 TE_B) to "
            "4.000 (mux2i_1 A0).") in text
    assert "CharLib writes rise_capacitance and fall_capacitance as 0 on every pin" in text


# the command, with the runs replaced by made-up values

def fake_measure(calls):
    def measure(self, kinds=("capacitance", "tables"), cells=None):
        assert kinds == ("capacitance",) and self.netlist == "plain"
        calls.append(list(self.cells))
        for short in self.cells:
            path = self.results(short) / "capacitance.json"
            path.parent.mkdir(parents=True, exist_ok=True)
            made = [Point(pin, {}, edge, "disabled" if pin == "Z" else "held", False, 2e-15)
                    for pin in ("A", "TE_B", "Z") for edge in ("rise", "fall")]
            path.write_text(json.dumps([asdict(item) for item in made]))
    return measure


@pytest.fixture
def work(tmp_path, monkeypatch):
    monkeypatch.setattr(charlib, "ngspice_version", lambda: "ngspice-test")
    monkeypatch.chdir(tmp_path)
    return tmp_path


def place_run(work, old=None, new=None):
    folder = work / "build" / "charlib" / CORNER
    folder.mkdir(parents=True)
    shutil.copy(RUN / "run.json", folder)
    shutil.copytree(RUN / "ebufn_4", folder / "ebufn_4")
    if old:
        variant(folder / "run.json", old, new)


@pytest.mark.kit
def test_command_writes_the_report(work, monkeypatch, capsys):
    place_run(work)
    calls = []
    monkeypatch.setattr(Build, "measure", fake_measure(calls))
    assert cli.main(["charlib", "--cells", "ebufn_4", "--jobs", "2"]) == 0
    assert calls == [["ebufn_4"]]
    text = (work / "reports" / f"charlib_{CORNER}.md").read_text()
    assert "by `salix charlib --corner tt_025C_1v80 --cells ebufn_4 --jobs 2`" in text
    assert f"$PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd/lib/sky130_fd_sc_hd__{CORNER}.lib" in text
    assert str(work) not in text
    pins = {cells[1]: cells for cells in table_rows(text, "ebufn_4") if len(cells) == 11}
    assert pins["A"][2] == "6.000" and pins["A"][5] == "2.000" and pins["A"][9] == "3.000"
    assert pins["Z"][2] == "no value (1)"
    assert "ebufn_4: A 6.000 fF (3.000 of Salix), TE_B 2.000 fF (1.000 of Salix)" in capsys.readouterr().out


@pytest.mark.kit
def test_command_without_charlib_run_fails_before_any_run(work, monkeypatch, capsys):
    calls = []
    monkeypatch.setattr(Build, "measure", fake_measure(calls))
    assert cli.main(["charlib", "--cells", "ebufn_4"]) == 1
    lines = capsys.readouterr().err.strip().splitlines()
    assert len(lines) == 1 and "run.json is missing; run make charlib first" in lines[0]
    assert calls == [] and not (work / "reports").exists()


@pytest.mark.kit
@pytest.mark.parametrize("old, new, words", [
    ("sky130_fd_sc_hd.spice", "other.spice", "the netlist $PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd/spice/other.spice"),
    ("combined/sky130.lib.spice", "ngspice/sky130.lib.spice", "the models $PDK_ROOT/sky130A/libs.tech/ngspice/"),
    ('"section": "tt"', '"section": "ss"', "the section ss, Salix's plain runs with tt"),
])
def test_command_refuses_charlib_run_on_other_files(work, monkeypatch, capsys, old, new, words):
    place_run(work, old, new)
    calls = []
    monkeypatch.setattr(Build, "measure", fake_measure(calls))
    assert cli.main(["charlib", "--cells", "ebufn_4"]) == 1
    assert words in capsys.readouterr().err
    assert calls == [] and not (work / "reports").exists()


@pytest.mark.kit
def test_command_with_garbled_charlib_library_fails_with_one_line(work, monkeypatch, capsys):
    place_run(work)
    variant(work / "build" / "charlib" / CORNER / "ebufn_4" / "results" / "charlib_ebufn_4.lib",
            "capacitance : 0.006000;", "capacitance : six;")
    calls = []
    monkeypatch.setattr(Build, "measure", fake_measure(calls))
    assert cli.main(["charlib", "--cells", "ebufn_4"]) == 1
    lines = capsys.readouterr().err.strip().splitlines()
    assert len(lines) == 1 and "'six' is not a number" in lines[0]
    assert calls == [] and not (work / "reports").exists()


def test_charlib_library_lacking_an_input_fails(tmp_path):
    folder = copied_run(tmp_path)
    path = folder / "mux2i_1" / "results" / "charlib_mux2i_1.lib"
    text = path.read_text()
    start = text.index("    pin (A1) {")
    path.write_text(text[:start] + text[text.index("    pin (A0) {"):])
    assert "CharLib's library of mux2i_1 has no input pin A1" in one_line_error(compared, folder.parent)


# charlib/run.py, which runs in CharLib's own environment and imports nothing of Salix

def load_runner():
    spec = importlib.util.spec_from_file_location("charlib_run", ROOT / "charlib" / "run.py")
    module = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(module)
    return module


runner = load_runner()


@pytest.mark.parametrize("corner, expected", [("tt_025C_1v80", ("tt", 25, "1.80")),
                                              ("ss_n40C_1v60", ("ss", -40, "1.60")),
                                              ("ff_100C_1v95", ("ff", 100, "1.95"))])
def test_corner_name_gives_section_temperature_and_supply(corner, expected):
    assert runner.conditions(corner) == expected


@pytest.mark.parametrize("corner", ["nokit", "tt_025C", "xx_025C_1v80"])
def test_unknown_corner_name_fails(corner):
    with pytest.raises(runner.RunError, match="is not a kit corner name"):
        runner.conditions(corner)


def test_committed_cells_are_the_six_with_their_inputs():
    cells = runner.read_cells(ROOT / "charlib" / "cells.toml", list(DEFAULT_CELLS))
    assert list(cells) == list(DEFAULT_CELLS)
    assert cells["ebufn_4"] == ["A", "TE_B"] and cells["mux4_2"] == ["A0", "A1", "A2", "A3", "S0", "S1"]


@pytest.mark.parametrize("text, words", [
    ('mux2i_1 = ["A0", "A1", "S"]\n', "has no cell fa_2"),
    ('mux2i_1 = ["A0", "A1", "S"]\nfa_2 = "A"\n', "not a list of pin names"),
    ('mux2i_1 = ["A0", "A1", "S"]\nfa_2 = []\n', "not a list of pin names"),
    ('mux2i_1 = ["A0", "A1", "S"]\nfa_2 = ["A", "B C"]\n', "not a list of pin names"),
    ('mux2i_1 = ["A0", "A1", "S"\n', "cells.toml: "),
])
def test_missing_or_garbled_cells_fail(tmp_path, text, words):
    path = tmp_path / "cells.toml"
    path.write_text(text)
    with pytest.raises(runner.RunError, match=re.escape(words)):
        runner.read_cells(path, ["mux2i_1", "fa_2"])


TRACEBACK = """\x1b[1;31mWARNING\x1b[0m - Unsupported Ngspice version 45
Traceback (most recent call last):
  File "charlib/characterizer/TestManager.py", line 357, in characterize
    prop_value = (result['prop_in_out'] @ u_s)
IndexError: prop_in_out
"""


@pytest.mark.parametrize("returncode, errors, analysed, written, expected", [
    (0, "", ["A0", "A1", "S"], True, None),
    (1, TRACEBACK, ["A0", "A1", "S"], False, "IndexError: prop_in_out"),
    (1, TRACEBACK + "Prefixed unit not found for 1e-15 J and power -15\n", ["A0"], False, "IndexError: prop_in_out"),
    (1, "\x1b[1;31mngspice stopped\x1b[0m\n", [], False, "ngspice stopped"),
    (2, "", [], False, "exit status 2"),
    (-9, "", ["A0"], False, "killed by signal 9"),
    (0, "", ["A0", "A1"], True, "CharLib ran 2 input capacitance analyses (A0, A1) for the inputs A0, A1, S"),
    (0, "", [], False, "CharLib ran 0 input capacitance analyses (none) for the inputs A0, A1, S"),
    (0, "", ["A0", "A1", "S"], False, "CharLib exited 0 and wrote no Liberty file"),
])
def test_outcome_of_a_charlib_process(tmp_path, returncode, errors, analysed, written, expected):
    liberty = tmp_path / "charlib_mux2i_1.lib"
    if written:
        liberty.write_text("library (charlib_mux2i_1) { }\n")
    assert runner.failure(returncode, errors, analysed, ["A0", "A1", "S"], liberty) == expected


STAND_IN = """#!{python}
import os, sys
from pathlib import Path
config = Path("config/library.yml").read_text()
Path("environment").write_text(os.environ["HOME"] + "\\n" + os.environ.get("SPICE_USERINIT_DIR", "unset"))
for pin in {pins!r}:
    print(f"Running input_capacitance for pin {{pin}} of cell SKY130_FD_SC_HD__MUX2I_1")
if {crash!r}:
    sys.stderr.write("Traceback (most recent call last):\\nIndexError: prop_in_out\\n")
    sys.exit(1)
Path("results").mkdir()
Path("results/charlib_mux2i_1.lib").write_text("library (charlib_mux2i_1) {{ }}\\n")
"""


def stand_in(tmp_path, pins, crash=False):
    path = tmp_path / "charlib"
    path.write_text(STAND_IN.format(python=sys.executable, pins=pins, crash=crash))
    path.chmod(0o755)
    return path


def test_cell_run_writes_its_configuration_and_outcome(tmp_path, monkeypatch):
    monkeypatch.setenv("SPICE_USERINIT_DIR", str(tmp_path))
    outcome = runner.run_cell("mux2i_1", ["A0", "A1", "S"], CORNER, tmp_path / "out", "/pdk",
                              stand_in(tmp_path, ["A0", "A1", "S"]))
    folder = tmp_path / "out" / CORNER / "mux2i_1"
    assert outcome["error"] is None and outcome["liberty"] == "results/charlib_mux2i_1.lib"
    assert json.loads((folder / "outcome.json").read_text()) == outcome
    config = (folder / "config" / "library.yml").read_text()
    assert "  SKY130_FD_SC_HD__MUX2I_1:\n" in config
    assert "      - /pdk/sky130A/libs.tech/combined/sky130.lib.spice tt\n" in config
    assert "    netlist: /pdk/sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice\n" in config
    assert "    inputs: [A0, A1, S]\n    outputs: []\n" in config
    assert "      voltage: 1.80\n" in config and "  temperature: 25\n" in config
    assert "$" not in config
    assert (folder / "environment").read_text() == f"{folder}\nunset"


def test_crashed_cell_run_keeps_the_error_and_no_liberty(tmp_path):
    outcome = runner.run_cell("mux2i_1", ["A0", "A1", "S"], CORNER, tmp_path / "out", "/pdk",
                              stand_in(tmp_path, ["A0", "A1", "S"], crash=True))
    assert outcome["error"] == "IndexError: prop_in_out" and outcome["liberty"] is None
    assert outcome["returncode"] == 1 and outcome["analyses"] == ["A0", "A1", "S"]


def test_cell_run_short_of_analyses_fails(tmp_path):
    outcome = runner.run_cell("mux2i_1", ["A0", "A1", "S"], CORNER, tmp_path / "out", "/pdk",
                              stand_in(tmp_path, ["A0"]))
    assert outcome["error"].startswith("CharLib ran 1 input capacitance analyses (A0)")
    assert outcome["liberty"] is None


def test_runner_without_kit_fails_with_one_line(monkeypatch, capsys):
    monkeypatch.delenv("PDK_ROOT", raising=False)
    assert runner.main(["--cells", "mux2i_1"]) == 1
    lines = capsys.readouterr().err.strip().splitlines()
    assert lines == ["charlib/run.py: PDK_ROOT is not set or holds no sky130A"]


def test_run_record_of_another_charlib_release_fails(tmp_path):
    folder = copied_run(tmp_path)
    variant(folder / "run.json", '"charlib": "1.0.0"', '"charlib": "1.0.1"')
    assert "made with CharLib 1.0.1" in one_line_error(read_charlib, folder.parent, CORNER, CELLS, KIT)


@pytest.mark.kit
def test_runner_outside_charlibs_environment_fails_with_one_line(capsys):
    # Salix's own venv has neither charlib nor PySpice
    assert runner.main(["--cells", "mux2i_1", "--output", "unused"]) == 1
    lines = capsys.readouterr().err.strip().splitlines()
    assert len(lines) == 1 and "run it with the python of CharLib's venv" in lines[0]
