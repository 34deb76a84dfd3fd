import shutil

import pytest

from conftest import CASES
from salix import cli
from salix.kit import Kit
from salix.pincap import classes
from salix.pincap.classes import ClassesError, compare, summary, write_histograms

MEASURED = CASES / "classes" / "measured.lib"
SHIPPED = CASES / "classes" / "shipped.lib"
KIT = Kit("sky130_fd_sc_hd", CASES)
KIT_FILE = "sky130A/libs.ref/sky130_fd_sc_hd/lib/sky130_fd_sc_hd__tt_025C_1v80.lib"


def variant(tmp_path, source, old, new):
    text = source.read_text()
    assert text.count(old) == 1
    path = tmp_path / source.name
    path.write_text(text.replace(old, new))
    return path


def ratios(pins):
    return {(pin.short, pin.pin): tuple(pin.ratio(attribute) for attribute in classes.ATTRIBUTES) for pin in pins}


# summaries

@pytest.mark.parametrize("values", [[0.5, 2.0, 1.0], [1.0, 2.0, 0.5]])
def test_summary_of_unequal_ratios_in_either_order(values):
    found = summary(values)
    assert (found.count, found.median, found.least, found.greatest) == (3, 1.0, 0.5, 2.0)


@pytest.mark.parametrize("values", [[4.0, 1.0, 3.0, 2.0], [2.0, 3.0, 1.0, 4.0]])
def test_even_count_median_is_the_mean_of_the_middle_two(values):
    found = summary(values)
    assert (found.count, found.median, found.least, found.greatest) == (4, 2.5, 1.0, 4.0)


def test_summary_of_nothing_fails():
    with pytest.raises(ClassesError):
        summary([])


# ratios of a library pair with known values

def test_ratios_worked_out_across_units():
    # measured in 1pf, shipped in 1ff: A0 is 2 fF over 1 fF, 3 fF over 2 fF and 1.5 fF over 2 fF
    corner, pins = compare(MEASURED, SHIPPED, KIT)
    assert corner == "tt_025C_1v80"
    found = ratios(pins)
    assert found[("mux2i_1", "A0")] == pytest.approx((1.5, 0.75, 2.0), rel=1e-12)
    assert found[("ebufn_4", "Z")] == pytest.approx((0.9, 1.1, 1.0), rel=1e-12)
    assert found[("fa_2", "A")] == pytest.approx((2.0, 1.0, 4.0), rel=1e-12)
    assert set(found) == {("mux2i_1", "A0"), ("mux2i_1", "A1"), ("mux2i_1", "S"), ("ebufn_4", "A"),
                          ("ebufn_4", "TE_B"), ("ebufn_4", "Z"), ("fa_2", "A"), ("fa_2", "B"), ("fa_2", "CIN")}

    text = classes.report_text(corner, pins, "salix classes", "measured.lib", "kit.lib", "ngspice-test")
    # data: capacitance 2.0 1.0 0.5 4.0 1.25, rise 1.5 1.0 0.6 2.0 1.0, fall 0.75 1.0 0.4 1.0 2.0
    for row in ("| data | rise_capacitance | 5 | 1.000 | 0.600 | 2.000 |",
                "| data | fall_capacitance | 5 | 1.000 | 0.400 | 2.000 |",
                "| data | capacitance | 5 | 1.250 | 0.500 | 4.000 |",
                "| select | rise_capacitance | 1 | 2.000 | 2.000 | 2.000 |",
                "| enable | fall_capacitance | 1 | 1.250 | 1.250 | 1.250 |",
                "| carry | capacitance | 1 | 1.000 | 1.000 | 1.000 |",
                "| three-state output | rise_capacitance | 1 | 0.900 | 0.900 | 0.900 |",
                "| ebufn_4 | TE_B | enable | 1.750 | 1.250 | 1.500 |"):
        assert row in text.splitlines()


def test_class_without_pins_is_listed_and_drawn(tmp_path):
    text = MEASURED.read_text()
    path = tmp_path / "measured.lib"
    path.write_text(text[:text.index('    cell ("sky130_fd_sc_hd__ebufn_4")')] + "}\n")
    corner, pins = compare(path, SHIPPED, KIT)
    assert set(ratios(pins)) == {("mux2i_1", "A0"), ("mux2i_1", "A1"), ("mux2i_1", "S")}
    lines = classes.report_text(corner, pins, "salix classes", "measured.lib", "kit.lib", "ngspice-test").splitlines()
    assert "| carry | capacitance | 0 | - | - | - |" in lines
    images = write_histograms(pins, corner, tmp_path, "salix classes (ngspice-test)")
    assert all(path.stat().st_size > 0 for path in images) and len(images) == len(classes.KINDS)


# inputs that must stop the comparison

def test_cell_lacking_a_listed_pin_fails(tmp_path):
    pin = '''        pin ("CIN") {
            direction : input ;
            capacitance : 0.003 ;
            rise_capacitance : 0.003 ;
            fall_capacitance : 0.003 ;
        }
'''
    path = variant(tmp_path, MEASURED, pin, "")
    with pytest.raises(ClassesError, match="sky130_fd_sc_hd__fa_2 has no pin CIN"):
        compare(path, SHIPPED, KIT)


def test_pin_without_class_fails(tmp_path):
    extra = '''        pin ("D") {
            direction : input ;
            capacitance : 0.001 ;
            rise_capacitance : 0.001 ;
            fall_capacitance : 0.001 ;
        }
        pin ("Y") {'''
    path = variant(tmp_path, MEASURED, '        pin ("Y") {', extra)
    with pytest.raises(ClassesError, match="sky130_fd_sc_hd__mux2i_1 pin D has no class"):
        compare(path, SHIPPED, KIT)


def test_cell_without_class_fails(tmp_path):
    extra = '''    cell ("sky130_fd_sc_hd__inv_1") {
        pin ("A") {
            direction : input ;
            capacitance : 0.001 ;
            rise_capacitance : 0.001 ;
            fall_capacitance : 0.001 ;
        }
    }
    cell ("sky130_fd_sc_hd__fa_2") {'''
    path = variant(tmp_path, MEASURED, '    cell ("sky130_fd_sc_hd__fa_2") {', extra)
    with pytest.raises(ClassesError, match="sky130_fd_sc_hd__inv_1 pin A has no class"):
        compare(path, SHIPPED, KIT)


def test_cell_missing_from_kit_fails(tmp_path):
    text = SHIPPED.read_text()
    start = text.index('    cell ("sky130_fd_sc_hd__fa_2")')
    path = tmp_path / "shipped.lib"
    path.write_text(text[:start] + "}\n")
    with pytest.raises(ClassesError, match="no cell sky130_fd_sc_hd__fa_2, needed for pin A"):
        compare(MEASURED, path, KIT)


MEASURED_TE_B = '''            capacitance : 0.006 ;
            rise_capacitance : 0.007 ;
            fall_capacitance : 0.005 ;
'''
SHIPPED_Z = '''            capacitance : 5.0 ;
            rise_capacitance : 5.0 ;
            fall_capacitance : 5.0 ;
'''


def test_missing_measured_attribute_fails(tmp_path):
    path = variant(tmp_path, MEASURED, MEASURED_TE_B, MEASURED_TE_B.replace("            fall_capacitance : 0.005 ;\n", ""))
    with pytest.raises(ClassesError, match="sky130_fd_sc_hd__ebufn_4 pin TE_B has no fall_capacitance"):
        compare(path, SHIPPED, KIT)


def test_shipped_capacitance_alone_serves_both_edges(tmp_path):
    # the kit gives its three-state outputs capacitance alone, and Liberty reads it for both edges
    path = variant(tmp_path, SHIPPED, SHIPPED_Z, "            capacitance : 4.0 ;\n")
    pins = {pin.pin: pin for pin in compare(MEASURED, path, KIT)[1] if pin.short == "ebufn_4"}
    assert pins["Z"].shipped_f["rise_capacitance"] / 1e-15 == pytest.approx(4.0)
    assert pins["Z"].shipped_f["fall_capacitance"] / 1e-15 == pytest.approx(4.0)


def test_missing_shipped_edge_fails(tmp_path):
    # with one edge given, the other is not taken from capacitance
    path = variant(tmp_path, SHIPPED, SHIPPED_Z, "            capacitance : 5.0 ;\n            rise_capacitance : 5.0 ;\n")
    with pytest.raises(ClassesError, match="sky130_fd_sc_hd__ebufn_4 pin Z has no fall_capacitance"):
        compare(MEASURED, path, KIT)


def test_missing_shipped_capacitance_fails(tmp_path):
    path = variant(tmp_path, SHIPPED, SHIPPED_Z, "")
    with pytest.raises(ClassesError, match="sky130_fd_sc_hd__ebufn_4 pin Z has no rise_capacitance"):
        compare(MEASURED, path, KIT)


@pytest.mark.parametrize("source", [MEASURED, SHIPPED])
def test_garbled_number_names_file_and_line(tmp_path, source):
    old = "            capacitance : 0.002 ;\n" if source == MEASURED else "            capacitance : 1.0 ;\n"
    path = variant(tmp_path, source, old, "            capacitance : 0.00x2 ;\n")
    line = path.read_text().splitlines().index("            capacitance : 0.00x2 ;") + 1
    with pytest.raises(ClassesError, match=rf"{path}:{line}: sky130_fd_sc_hd__mux2i_1 pin A0 capacitance '0.00x2'"):
        compare(MEASURED if source == SHIPPED else path, path if source == SHIPPED else SHIPPED, KIT)


def test_shipped_zero_fails(tmp_path):
    path = variant(tmp_path, SHIPPED, "            capacitance : 1.0 ;\n", "            capacitance : 0.0 ;\n")
    with pytest.raises(ClassesError, match="sky130_fd_sc_hd__mux2i_1 pin A0 capacitance is 0.0 in the kit file"):
        compare(MEASURED, path, KIT)


def test_shipped_value_just_above_zero_gives_a_ratio(tmp_path):
    path = variant(tmp_path, SHIPPED, "            capacitance : 1.0 ;\n", "            capacitance : 1e-9 ;\n")
    _, pins = compare(MEASURED, path, KIT)
    assert ratios(pins)[("mux2i_1", "A0")][2] == pytest.approx(2e9, rel=1e-12)


# outputs

@pytest.mark.parametrize("values", [[0.6, 1.0, 0.1 + 0.2, 1.24], [1.24, 0.1 + 0.2, 1.0, 0.6], [0.7, 0.8]])
def test_bins_hold_every_ratio(values):
    edges = classes.bin_edges(values)
    assert edges[0] <= min(values) and max(values) <= edges[-1]
    assert all(high - low == pytest.approx(classes.BIN_WIDTH) for low, high in zip(edges, edges[1:]))


def test_histograms_are_written(tmp_path):
    corner, pins = compare(MEASURED, SHIPPED, KIT)
    images = write_histograms(pins, corner, tmp_path, "salix classes (ngspice-test)")
    assert len(images) == len(classes.KINDS)
    for path in images:
        assert path.parent == tmp_path / "reports"
        assert path.stat().st_size > 0
        assert path.read_bytes().startswith(b"\x89PNG")


def kit_tree(tmp_path, monkeypatch, shipped=SHIPPED):
    kit_file = tmp_path / "pdk" / KIT_FILE
    kit_file.parent.mkdir(parents=True)
    shutil.copy(shipped, kit_file)
    monkeypatch.setenv("PDK_ROOT", str(tmp_path / "pdk"))
    monkeypatch.setattr(classes, "ngspice_version", lambda: "ngspice-test")
    work = tmp_path / "work"
    work.mkdir()
    monkeypatch.chdir(work)
    return work


def test_command_writes_report_and_figures(tmp_path, monkeypatch, capsys):
    work = kit_tree(tmp_path, monkeypatch)
    shutil.copy(MEASURED, work / "measured.lib")
    assert cli.main(["classes", "--library", "measured.lib"]) == 0

    text = (work / "reports" / "capacitance_classes_tt_025C_1v80.md").read_text()
    assert "`salix classes --corner tt_025C_1v80 --library measured.lib`" in text
    assert f"$PDK_ROOT/{KIT_FILE}" in text
    assert "ngspice-test" in text
    assert str(tmp_path) not in text
    assert len(list((work / "build" / "reports").glob("*.png"))) == len(classes.KINDS)
    assert "capacitance_classes_tt_025C_1v80.md" in capsys.readouterr().out


def test_failed_command_writes_nothing(tmp_path, monkeypatch, capsys):
    work = kit_tree(tmp_path, monkeypatch)
    variant(work, MEASURED, MEASURED_TE_B, MEASURED_TE_B.replace("            fall_capacitance : 0.005 ;\n", ""))
    assert cli.main(["classes", "--library", "measured.lib"]) == 1
    assert "TE_B has no fall_capacitance" in capsys.readouterr().err
    assert not (work / "reports").exists()
    assert not (work / "build").exists()
