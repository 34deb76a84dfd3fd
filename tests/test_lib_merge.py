import os
import re
from pathlib import Path

import pytest

from salix.cli import main
from salix.liberty import LibertyError
from salix.liberty.edit import edit
from salix.liberty.merge import merge
from salix.liberty.parser import parse_file, parse_text
from salix.liberty.subset import subset

ROOT = Path(__file__).parent.parent
CASES = Path(__file__).parent / "cases" / "liberty"
THREE = CASES / "three_cells.lib"


def kit_lib(corner):
    return Path(os.environ["PDK_ROOT"]) / "sky130A/libs.ref/sky130_fd_sc_hd/lib" / f"sky130_fd_sc_hd__{corner}.lib"


def other_text(*changes):
    """three_cells.lib with its cells renamed, so that a merge has no cell in both, and with changes made."""
    text = THREE.read_text().replace("salix_three", "salix_other")
    for old, new in changes:
        assert old in text, old
        text = text.replace(old, new)
    return text


def both_orders(first_text, second_text):
    first, second = parse_text(first_text, "a.lib"), parse_text(second_text, "b.lib")
    yield first, "a.lib", second, "b.lib"
    yield second, "b.lib", first, "a.lib"


REFUSALS = [
    ("time unit", [('time_unit : "1ns"', 'time_unit : "1ps"')], "time_unit ({0}, {1})", ("1ns", "1ps")),
    ("capacitance unit", [('capacitive_load_unit(1.0000000000, "pf")', 'capacitive_load_unit(1.0000000000, "ff")')],
     "capacitive_load_unit ({0}, {1})", ("1pf", "1ff")),
    ("current unit", [('current_unit : "1mA"', 'current_unit : "1uA"')], "current_unit ({0}, {1})", ("1mA", "1uA")),
    ("input threshold", [("input_threshold_pct_rise : 50.000000000", "input_threshold_pct_rise : 40")],
     "input_threshold_pct_rise ({0}, {1})", ("50", "40")),
    ("slew threshold", [("slew_upper_threshold_pct_fall : 80.000000000", "slew_upper_threshold_pct_fall : 70")],
     "slew_upper_threshold_pct_fall ({0}, {1})", ("80", "70")),
    ("derate", [("slew_derate_from_library : 1.0000000000", "slew_derate_from_library : 0.5")],
     "slew_derate_from_library ({0}, {1})", ("1", "0.5")),
    ("nominal voltage", [("nom_voltage : 1.8000000000", "nom_voltage : 1.6")], "nom_voltage ({0}, {1})",
     ("1.8", "1.6")),
    ("voltage", [("        voltage : 1.8000000000;", "        voltage : 1.6;")],
     "operating conditions voltage ({0}, {1})", ("1.8", "1.6")),
    ("nominal temperature", [("nom_temperature : 25.000000000", "nom_temperature : 100")],
     "nom_temperature ({0}, {1})", ("25", "100")),
    ("temperature", [("        temperature : 25.000000000;", "        temperature : 100;")],
     "operating conditions temperature ({0}, {1})", ("25", "100")),
    ("process corner", [('"tt_025C_1v80"', '"ss_025C_1v80"')], "process corner ({0}, {1})", ("tt", "ss")),
]


@pytest.mark.parametrize("changes, message, values", [case[1:] for case in REFUSALS],
                         ids=[case[0] for case in REFUSALS])
def test_merge_refuses_a_difference_in_both_orders(changes, message, values):
    orders = both_orders(THREE.read_text(), other_text(*changes))
    for order, (first, first_source, second, second_source) in enumerate(orders):
        shown = values if order == 0 else values[::-1]
        expected = re.escape(f"cannot merge {second_source} into {first_source}: they differ in "
                             + message.format(*shown))
        with pytest.raises(LibertyError, match=rf"^{expected}$"):
            merge(first, first_source, second, second_source)


def test_merge_lists_every_difference():
    text = other_text(("nom_voltage : 1.8000000000", "nom_voltage : 1.6"), ('"tt_025C_1v80"', '"ff_025C_1v80"'))
    with pytest.raises(LibertyError, match=r"differ in nom_voltage \(1\.8, 1\.6\), process corner \(tt, ff\)$"):
        merge(parse_file(THREE), str(THREE), parse_text(text, "b.lib"), "b.lib")


def test_merge_refuses_a_corner_it_cannot_tell():
    text = other_text(('"tt_025C_1v80"', '"typical"'))
    for first, first_source, second, second_source in both_orders(THREE.read_text(), text):
        with pytest.raises(LibertyError, match=r"b\.lib: the process corner cannot be told from operating "
                                               r"conditions typical"):
            merge(first, first_source, second, second_source)


def test_merge_refuses_a_cell_in_both_in_either_order():
    text = THREE.read_text().replace("salix_three_tt", "salix_copy_tt")
    for first, first_source, second, second_source in both_orders(THREE.read_text(), text):
        message = (rf"{second_source}: cell salix_three__inv_1, salix_three__buf_1, salix_three__nand2_1 is in "
                   rf"{first_source} too; give --replace")
        with pytest.raises(LibertyError, match=message):
            merge(first, first_source, second, second_source)


def test_replace_takes_the_cell_of_the_second_library():
    first = parse_file(THREE)
    second = parse_text(THREE.read_text().replace("area : 3.7536000000;", "area : 5.0;"), "b.lib")
    merged = merge(first, str(THREE), second, "b.lib", replace=True)

    assert [cell.name for cell in merged.groups("cell")] == [cell.name for cell in first.groups("cell")]
    assert [cell.get("area") for cell in merged.groups("cell")] == ["5.0"] * 3
    assert merged.name == first.name


def test_merge_adds_cells_and_what_they_need():
    first = subset(parse_file(THREE), str(THREE), ["salix_three__nand2_1"])
    edit(first, "a.lib", [("delete", "normalized_driver_waveform(*)"),
                          ("delete", "lu_table_template(driver_waveform_template)"),
                          ("delete", "voltage_map(VPWR)"), ("delete", "define(*)")])
    second = parse_text(other_text(), "b.lib")
    merged = merge(first, "a.lib", second, "b.lib")

    assert [cell.name for cell in merged.groups("cell")] == [
        "salix_three__nand2_1", "salix_other__inv_1", "salix_other__buf_1", "salix_other__nand2_1"]
    templates = [group.name for group in merged.groups() if group.kind.endswith("_template")]
    assert sorted(templates) == ["del_2_2", "driver_waveform_template", "load_first_3_2", "power_2"]
    assert merged.group("normalized_driver_waveform").get("driver_waveform_name") == "ramp"
    assert [item.values[0].text for item in merged.items if getattr(item, "name", None) == "voltage_map"] == [
        "VGND", "VPWR"]
    assert merged.complex("define").values[0].text == "drive_note"

    # a template goes before the first cell and ahead of the waveform that names it
    kinds = [group.kind for group in merged.groups()]
    assert kinds.index("normalized_driver_waveform") > max(
        position for position, kind in enumerate(kinds) if kind.endswith("_template"))
    assert kinds.index("cell") > kinds.index("normalized_driver_waveform")


def test_merge_refuses_a_template_that_differs():
    second = parse_text(other_text(('index_1("1, 2, 3");', 'index_1("1, 2, 4");')), "b.lib")
    with pytest.raises(LibertyError, match="b.lib: lu_table_template load_first_3_2 differs"):
        merge(parse_file(THREE), str(THREE), second, "b.lib")


@pytest.mark.parametrize("arguments", [[], ["--replace"]])
def test_merge_command(tmp_path, capsys, arguments):
    output = tmp_path / "merged.lib"
    status = main(["lib", "merge", str(THREE), str(THREE), "--output", str(output)] + arguments)
    if arguments:
        assert status == 0
        assert parse_file(output) == parse_file(THREE)
    else:
        assert status == 1
        assert "give --replace" in capsys.readouterr().err
        assert list(tmp_path.iterdir()) == []


def test_refused_merge_writes_nothing(tmp_path, capsys):
    second = tmp_path / "b.lib"
    second.write_text(other_text(('time_unit : "1ns"', 'time_unit : "1ps"')))
    output = tmp_path / "merged.lib"
    assert main(["lib", "merge", str(THREE), str(second), "--output", str(output)]) == 1
    assert "time_unit (1ns, 1ps)" in capsys.readouterr().err
    assert sorted(path.name for path in tmp_path.iterdir()) == ["b.lib"]


@pytest.fixture(scope="module")
def kit_pair():
    return {corner: parse_file(kit_lib(corner)) for corner in ("ff_n40C_1v76", "ss_n40C_1v76")}


@pytest.mark.kit
@pytest.mark.parametrize("first, second", [("ff_n40C_1v76", "ss_n40C_1v76"), ("ss_n40C_1v76", "ff_n40C_1v76")])
def test_kit_corners_of_one_voltage_and_temperature_are_refused(kit_pair, first, second):
    with pytest.raises(LibertyError) as refused:
        merge(kit_pair[first], str(kit_lib(first)), kit_pair[second], str(kit_lib(second)), replace=True)
    message = str(refused.value)
    assert message.endswith(f"they differ in process corner ({first[:2]}, {second[:2]})")
    assert "voltage" not in message.split("differ in")[1] and "temperature" not in message.split("differ in")[1]


@pytest.mark.kit
def test_six_cell_library_merges_with_a_kit_subset(tmp_path):
    kit = kit_lib("tt_025C_1v80")
    cells = ["sky130_fd_sc_hd__inv_1", "sky130_fd_sc_hd__buf_1", "sky130_fd_sc_hd__nand2_1"]
    part = tmp_path / "subset.lib"
    assert main(["lib", "subset", str(kit), "--cells", ",".join(cells), "--output", str(part)]) == 0

    six = ROOT / "libs" / "salix_pincap_lib_tt_025C_1v80.lib"
    output = tmp_path / "merged.lib"
    assert main(["lib", "merge", str(six), str(part), "--output", str(output)]) == 0
    names = [cell.name for cell in parse_file(output).groups("cell")]
    assert names == [cell.name for cell in parse_file(six).groups("cell")] + [
        cell.name for cell in parse_file(part).groups("cell")]
    assert sorted(names[6:]) == sorted(cells)
