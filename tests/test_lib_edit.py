import re
from pathlib import Path

import pytest

from salix.cli import main
from salix.liberty import LibertyError
from salix.liberty.edit import edit
from salix.liberty.parser import parse_file
from salix.liberty.tree import Value

CASES = Path(__file__).parent / "cases" / "liberty"
THREE = CASES / "three_cells.lib"


def library():
    return parse_file(THREE)


def pin(group, cell, name):
    return group.group("cell", cell).group("pin", name)


def test_set_simple_attribute_keeps_its_quoting():
    edited = library()
    edit(edited, str(THREE), [("set", "cell(salix_three__inv_1)/pin(A)/capacitance=0.005"),
                              ("set", "cell(salix_three__inv_1)/pin(Y)/function=(!A)&1")])

    assert pin(edited, "salix_three__inv_1", "A").attribute("capacitance").value == Value("0.005", False)
    assert pin(edited, "salix_three__inv_1", "Y").attribute("function").value == Value("(!A)&1", True)
    assert pin(edited, "salix_three__buf_1", "A").attribute("capacitance").value == Value("0.0017", False)


def test_set_with_a_star_changes_every_match():
    edited = library()
    [(_, _, count)] = edit(edited, str(THREE), [("set", "cell(salix_three__*)/area=4.5")])

    assert count == 3
    assert [cell.attribute("area").value.text for cell in edited.groups("cell")] == ["4.5"] * 3


def test_set_complex_attribute_takes_the_old_quoting():
    edited = library()
    edit(edited, str(THREE), [("set", "capacitive_load_unit=1,ff")])
    assert edited.complex("capacitive_load_unit").values == [Value("1"), Value("ff", True)]

    edit(edited, str(THREE), [("set", 'voltage_map(VPWR)="VPWR", 1.7')])
    assert [item.values for item in edited.items if getattr(item, "name", None) == "voltage_map"] == [
        [Value("VGND", True), Value("0")], [Value("VPWR", True), Value("1.7")]]


def test_rename_attribute_and_group():
    edited = library()
    edit(edited, str(THREE), [("rename", "cell(salix_three__inv_1)/drive_note=salix_note"),
                              ("rename", "cell(salix_three__buf_1)=salix_three__buf_2")])

    inverter = edited.group("cell", "salix_three__inv_1")
    assert inverter.attribute("drive_note") is None
    assert inverter.attribute("salix_note").value == Value("one finger", True)
    assert edited.group("cell", "salix_three__buf_1") is None
    assert edited.group("cell", "salix_three__buf_2").args == [Value("salix_three__buf_2", True)]


def test_delete_attribute_and_group():
    edited = library()
    edit(edited, str(THREE), [("delete", "cell(salix_three__nand2_1)/pin(Y)/timing()"),
                              ("delete", "cell(*)/pin(A)/capacitance")])

    assert pin(edited, "salix_three__nand2_1", "Y").groups("timing") == []
    assert all(cell.group("pin", "A").attribute("capacitance") is None for cell in edited.groups("cell"))
    assert pin(edited, "salix_three__inv_1", "Y").groups("timing") != []


def test_add_puts_the_attribute_before_the_first_group():
    edited = library()
    edit(edited, str(THREE), [("add", "cell(salix_three__buf_1)/dont_use=true")])

    cell = edited.group("cell", "salix_three__buf_1")
    assert [getattr(item, "name", None) for item in cell.items[:2]] == ["area", "dont_use"]
    with pytest.raises(LibertyError, match="already has dont_use"):
        edit(edited, str(THREE), [("add", "cell(salix_three__buf_1)/dont_use=false")])


@pytest.mark.parametrize("operation, text", [
    ("set", "cell(nokit)/area=1"),
    ("set", "cell(salix_three__inv_1)/pin(A)/capacitence=1"),
    ("rename", "cell(salix_three__inv_1)/pin(Z)/capacitance=c"),
    ("delete", "cell(salix_three__inv_1)/pin(Y)/timing()/cell_fall(del_2_2)"),
    ("delete", "wire_load(Small)"),
    ("add", "cell(nokit)/dont_use=true"),
])
def test_path_that_matches_nothing_fails(operation, text):
    with pytest.raises(LibertyError, match="matches no"):
        edit(library(), str(THREE), [(operation, text)])


@pytest.mark.parametrize("arguments, message", [
    (["--set", "cell(nokit)/area=1"], r"three_cells\.lib: path cell\(nokit\)/area matches nothing"),
    (["--delete", "cell(salix_three__inv_1)/area", "--delete", "cell(salix_three__inv_1)/area"],
     r"path cell\(salix_three__inv_1\)/area matches nothing"),
    (["--set", "cell(salix_three__inv_1)/pin(A)=1"], "a group has no value"),
    (["--set", "cell(salix_three__inv_1)/area=1 2"], "value cannot be read as Liberty"),
    (["--rename", "cell(salix_three__inv_1)/area=bad name"], "not a Liberty attribute name"),
    (["--set", "cell/area=1"], r"cell is not a group; write it as cell\(NAME\)"),
    ([], "give at least one"),
])
def test_refused_edit_writes_nothing(tmp_path, capsys, arguments, message):
    output = tmp_path / "edited.lib"
    status = main(["lib", "edit", str(THREE), "--output", str(output)] + arguments)

    assert status == 1
    error = capsys.readouterr().err
    assert error.startswith("salix: ") and error.count("\n") == 1
    assert re.search(message, error)
    assert list(tmp_path.iterdir()) == []


def test_edit_command_applies_operations_in_order(tmp_path):
    output = tmp_path / "edited.lib"
    status = main(["lib", "edit", str(THREE), "--output", str(output),
                   "--rename", "cell(salix_three__inv_1)/area=cell_area",
                   "--set", "cell(salix_three__inv_1)/cell_area=9"])
    assert status == 0
    assert parse_file(output).group("cell", "salix_three__inv_1").attribute("cell_area").value == Value("9")
