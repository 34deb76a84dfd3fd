import json
import re
from dataclasses import asdict, replace

import pytest

from conftest import CASES
from salix import cli
from salix.kit import Kit
from salix.kit import kit as find_kit
from salix.liberty.parser import parse_file
from salix.netlist import read_subcircuit
from salix.pincap import classes
from salix.pincap.build import Build, extracted_path
from salix.pincap.capacitance import Point
from salix.pincap.capacitance import plan as capacitance_plan
from salix.pincap.classes import ClassesError, PinValues, compare, read_values, summary, verdict, write_histograms
from salix.pincap.library import pin_capacitances

SHIPPED = CASES / "classes" / "shipped.lib"
KIT = Kit("sky130_fd_sc_hd", CASES)
CORNER = "tt_025C_1v80"
CELLS = ["mux2i_1", "ebufn_4", "fa_2"]
FF = 1e-15

# measured rise and fall in fF; capacitance is their mean, as pin_capacitances gives it
PLAIN = {
    "mux2i_1": {"A0": (3.0, 1.5), "A1": (0.5, 0.5), "S": (4.0, 2.0)},
    "ebufn_4": {"A": (1.2, 0.8), "TE_B": (7.0, 5.0), "Z": (4.5, 5.5)},
    "fa_2": {"A": (8.0, 4.0), "B": (2.5, 5.0), "CIN": (3.0, 3.0)},
}
EXTRACTED_SCALE = 1.2

FACTS = {
    "command": "salix classes --corner tt_025C_1v80 --jobs 3",
    "date": "2000-01-01",
    "ngspice": "ngspice-test",
    "magic": "Magic 0.0 revision 0",
    "results": {"plain": "build/pincap/tt_025C_1v80/plain", "extracted": "build/pincap/tt_025C_1v80/extracted"},
    "extractions": "build/magic",
    "kit_file": "$PDK_ROOT/kit.lib",
    "counts": {"plain": {"processes": 4, "transients": 1200, "cached_runs": 0, "seconds": 42.4},
               "extracted": {"processes": 0, "transients": 0, "cached_runs": 1200, "seconds": 0.6}},
}


def values(rise, fall, scale=1.0):
    rise, fall = rise * scale * FF, fall * scale * FF
    return {"rise_capacitance": rise, "fall_capacitance": fall, "capacitance": (rise + fall) / 2}


def measured(cells=CELLS, plain=PLAIN, extracted_scale=EXTRACTED_SCALE):
    return {"plain": {short: {pin: values(*edges) for pin, edges in plain[short].items()} for short in cells},
            "extracted": {short: {pin: values(*edges, extracted_scale) for pin, edges in plain[short].items()}
                          for short in cells}}


def shipped(path=SHIPPED):
    return parse_file(str(path)), path


def compared(found=None, cells=CELLS, path=SHIPPED):
    return compare(CORNER, cells, found or measured(cells), *shipped(path), KIT)


def variant(tmp_path, source, old, new):
    text = source.read_text()
    assert text.count(old) == 1
    path = tmp_path / source.name
    path.write_text(text.replace(old, new))
    return path


def ratios(pins, netlist="plain"):
    return {(pin.short, pin.pin): tuple(pin.ratio(netlist, attribute) for attribute in classes.ATTRIBUTES)
            for pin in pins}


def rows(text):
    return text.splitlines()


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


# measured results

def point(pin, edge, kind, value_f, state=None, sensitising=True):
    return Point(pin, state or {"S": 0}, edge, kind, sensitising, value_f)


def write_points(path, points):
    path.parent.mkdir(parents=True, exist_ok=True)
    path.write_text(json.dumps([asdict(item) for item in points]))
    return path


POINTS = [
    point("A0", "rise", "switching", 3e-15), point("A0", "rise", "clamped", 2e-15),
    point("A0", "rise", "held", 5e-15, {"S": 1}, sensitising=False),
    point("A0", "fall", "switching", 2e-15), point("A0", "fall", "clamped", 1.5e-15),
    point("A0", "fall", "switching", 2.5e-15, {"S": 1}), point("A0", "fall", "clamped", 1.5e-15, {"S": 1}),
    point("Z", "rise", "disabled", 4e-15, sensitising=False), point("Z", "fall", "disabled", 6e-15, sensitising=False),
]


def test_measured_values_are_those_of_the_library_writer(tmp_path):
    path = write_points(tmp_path / "capacitance.json", POINTS)
    found = read_values(path)
    assert found["A0"] == {attribute: pin_capacitances(POINTS[:7])[attribute] for attribute in classes.ATTRIBUTES}
    # the held state's 5 fF is not sensitising, so the greatest switching rise value is taken
    assert found["A0"]["rise_capacitance"] == 3e-15
    assert found["A0"]["fall_capacitance"] == 2.5e-15
    assert found["Z"]["capacitance"] == pytest.approx(5e-15)


def test_missing_results_fail(tmp_path):
    with pytest.raises(ClassesError, match=r"capacitance.json is missing"):
        read_values(tmp_path / "capacitance.json")


@pytest.mark.parametrize("text", ["[{\"pin\": \"A0\"", "{}", "[1]", "[]",
                                  json.dumps([{**asdict(POINTS[0]), "colour": "red"}]),
                                  json.dumps([{**asdict(POINTS[0]), "edge": "up"}]),
                                  json.dumps([{**asdict(POINTS[0]), "state": [0]}])])
def test_garbled_results_fail(tmp_path, text):
    path = tmp_path / "capacitance.json"
    path.write_text(text)
    with pytest.raises(ClassesError, match=re.escape(str(path))):
        read_values(path)


@pytest.mark.parametrize("value", [0.0, -1e-15, "1e-15", None, True])
def test_unusable_value_fails(tmp_path, value):
    path = write_points(tmp_path / "capacitance.json", [replace(POINTS[0], value_f=value)] + POINTS[1:])
    with pytest.raises(ClassesError, match="pin A0 rise switching has the value"):
        read_values(path)


def test_pin_without_both_edges_fails(tmp_path):
    path = write_points(tmp_path / "capacitance.json", POINTS[:3])
    with pytest.raises(ClassesError, match=rf"{re.escape(str(path))}: pin A0 has no fall measurement"):
        read_values(path)


# ratios of known values

def test_ratios_worked_out():
    pins = compared()
    found = ratios(pins)
    assert found[("mux2i_1", "A0")] == pytest.approx((1.5, 0.75, 2.25), rel=1e-12)
    assert found[("ebufn_4", "Z")] == pytest.approx((0.9, 1.1, 1.0), rel=1e-12)
    assert found[("fa_2", "B")] == pytest.approx((1.0, 2.0, 1.875), rel=1e-12)
    assert set(found) == {("mux2i_1", "A0"), ("mux2i_1", "A1"), ("mux2i_1", "S"), ("ebufn_4", "A"),
                          ("ebufn_4", "TE_B"), ("ebufn_4", "Z"), ("fa_2", "A"), ("fa_2", "B"), ("fa_2", "CIN")}
    for key, plain in found.items():
        assert ratios(pins, "extracted")[key] == pytest.approx(tuple(EXTRACTED_SCALE * ratio for ratio in plain))


def test_shipped_values_go_through_their_own_unit(tmp_path):
    # the same kit values given in pF: every ratio stays as it was
    text = SHIPPED.read_text().replace('capacitive_load_unit (1, "ff")', 'capacitive_load_unit (1, "pf")')
    text = re.sub(r"(capacitance : )([0-9.]+)", lambda match: f"{match[1]}{float(match[2]) / 1000:g}", text)
    path = tmp_path / "shipped.lib"
    path.write_text(text)
    in_pf = ratios(compared(path=path))
    for key, ratio in ratios(compared()).items():
        assert in_pf[key] == pytest.approx(ratio, rel=1e-12)


def test_report_holds_both_netlist_kinds():
    pins = compared()
    lines = rows(classes.report_text(CORNER, pins, FACTS))
    # data rise 1.5 1.0 0.6 2.0 1.0, fall 0.75 1.0 0.4 1.0 2.0, capacitance 2.25 1.0 0.5 3.0 1.875
    for row in ("| data | rise_capacitance | plain | 5 | 1.000 | 0.600 | 2.000 |",
                "| data | rise_capacitance | extracted | 5 | 1.200 | 0.720 | 2.400 |",
                "| data | fall_capacitance | plain | 5 | 1.000 | 0.400 | 2.000 |",
                "| data | capacitance | plain | 5 | 1.875 | 0.500 | 3.000 |",
                "| data | capacitance | extracted | 5 | 2.250 | 0.600 | 3.600 |",
                "| select | rise_capacitance | plain | 1 | 2.000 | 2.000 | 2.000 |",
                "| enable | fall_capacitance | extracted | 1 | 1.500 | 1.500 | 1.500 |",
                "| carry | capacitance | plain | 1 | 1.000 | 1.000 | 1.000 |",
                "| three-state output | rise_capacitance | extracted | 1 | 1.080 | 1.080 | 1.080 |"):
        assert row in lines

    # every pin's plain, extracted and shipped values under each attribute
    for attribute in classes.ATTRIBUTES:
        assert f"## {attribute}" in lines
    assert "| ebufn_4 | TE_B | enable | 7.000 | 8.400 | 4.000 | 1.750 | 2.100 |" in lines
    assert "| ebufn_4 | TE_B | enable | 6.000 | 7.200 | 4.000 | 1.500 | 1.800 |" in lines
    assert sum(line.startswith("| ebufn_4 | Z |") for line in lines) == 3


@pytest.mark.parametrize("order", [[0.5, 2.0, 1.0, 4.0, 0.8], [0.8, 4.0, 1.0, 2.0, 0.5]])
def test_median_least_and_greatest_over_unequal_ratios_in_both_orders(order):
    # the plain side takes the ratios in one order over the data pins and the extracted side in the other
    data = [("mux2i_1", "A0"), ("mux2i_1", "A1"), ("ebufn_4", "A"), ("fa_2", "A"), ("fa_2", "B")]
    kit = {key: (pin.shipped_f["rise_capacitance"], pin.shipped_f["fall_capacitance"]) for pin in compared()
           for key in [(pin.short, pin.pin)]}
    found = measured()
    for netlist, ratios_in_order in (("plain", order), ("extracted", order[::-1])):
        for (short, pin), ratio in zip(data, ratios_in_order):
            rise, fall = kit[(short, pin)]
            found[netlist][short][pin] = values(ratio * rise / FF, ratio * fall / FF)
    lines = rows(classes.report_text(CORNER, compared(found), FACTS))
    for netlist in classes.NETLISTS:
        for attribute in ("rise_capacitance", "fall_capacitance"):
            assert f"| data | {attribute} | {netlist} | 5 | 1.000 | 0.500 | 4.000 |" in lines


def test_report_names_the_run():
    text = classes.report_text(CORNER, compared(), FACTS)
    assert "Made on 2000-01-01 by `salix classes --corner tt_025C_1v80 --jobs 3` with ngspice-test" in text
    assert "Magic 0.0 revision 0 in build/magic/" in text
    assert "build/pincap/tt_025C_1v80/plain/ (the kit's SPICE)" in text
    assert ("The measurement ran 1,200 transients in 4 ngspice processes on the plain netlists in 42 s (0 runs from "
            "the cache) and 0 transients in 0 ngspice processes on the extracted netlists in 1 s (1,200 runs from the "
            "cache)." in text)
    assert "$PDK_ROOT/kit.lib" in text
    assert f"{verdict(compared())} {classes.far_classes(compared())}" in rows(text)


def test_class_without_pins_is_listed_and_drawn(tmp_path):
    pins = compared(cells=["mux2i_1"])
    assert set(ratios(pins)) == {("mux2i_1", "A0"), ("mux2i_1", "A1"), ("mux2i_1", "S")}
    lines = rows(classes.report_text(CORNER, pins, FACTS))
    assert "| carry | capacitance | plain | 0 | - | - | - |" in lines
    assert "| carry | capacitance | extracted | 0 | - | - | - |" in lines
    images = write_histograms(pins, CORNER, tmp_path, "salix classes (ngspice-test)")
    assert all(path.stat().st_size > 0 for path in images)
    assert len(images) == len(classes.CLASSES) * len(classes.NETLISTS)


# what the two medians say

def pins_at(plain, extracted):
    shipped_f = values(1.0, 1.0)
    return [PinValues("mux2i_1", "A0", "data", {"plain": values(plain, plain), "extracted": values(extracted, extracted)},
                      shipped_f)]


@pytest.mark.parametrize("plain, extracted, words", [
    (0.78, 0.899, "lie more than 10% above even a C-only extraction"),
    (0.78, 0.901, "hold the wiring capacitance that the kit's SPICE leaves out, and agree with a C-only"),
    (0.78, 1.099, "hold the wiring capacitance that the kit's SPICE leaves out, and agree with a C-only"),
    (0.78, 1.101, "a C-only extraction of the kit layouts lies more than 10% above the shipped values"),
    (0.899, 0.95, "hold the wiring capacitance"),
    (0.901, 0.95, "agree within 10% with both netlists"),
])
def test_verdict_just_either_side_of_each_limit(plain, extracted, words):
    sentence = verdict(pins_at(plain, extracted))
    assert words in sentence
    assert f"is {plain:.3f} of the shipped value on the plain netlists and {extracted:.3f} on the extracted" in sentence


@pytest.mark.parametrize("order", [(0.899, 1.101), (1.101, 0.899)])
def test_classes_just_past_the_agreement_are_named(order):
    # data holds three pins, whose median is the middle one, and select one pin
    data = [("mux2i_1", "A0"), ("mux2i_1", "A1"), ("ebufn_4", "A")]
    ratios_by_pin = dict(zip(data, (order[0], 0.5, 1.2)))
    ratios_by_pin[("mux2i_1", "S")] = order[1]
    pins = [PinValues(short, pin, "select" if pin == "S" else "data",
                      {netlist: values(ratio, ratio) for netlist in classes.NETLISTS}, values(1.0, 1.0))
            for (short, pin), ratio in ratios_by_pin.items()]
    sentence = classes.far_classes(pins)
    assert sentence == (f"The extracted capacitance median lies more than 10% from the shipped values for data "
                        f"({order[0]:.3f}), select ({order[1]:.3f}).")


def test_classes_just_inside_the_agreement_are_not_named():
    pins = [PinValues("mux2i_1", pin, pin_class, {netlist: values(ratio, ratio) for netlist in classes.NETLISTS},
                      values(1.0, 1.0))
            for pin, pin_class, ratio in (("A0", "data", 0.901), ("S", "select", 1.099))]
    assert classes.far_classes(pins) == ("The extracted capacitance median of every class lies within 10% of the "
                                         "shipped values.")


# inputs that must stop the comparison

def test_cell_lacking_a_listed_pin_fails(tmp_path):
    pin = '''        pin ("CIN") {
            direction : "input" ;
            capacitance : 3.0 ;
            rise_capacitance : 3.0 ;
            fall_capacitance : 3.0 ;
        }
'''
    path = variant(tmp_path, SHIPPED, pin, "")
    with pytest.raises(ClassesError, match="sky130_fd_sc_hd__fa_2 has no input or three-state output pin CIN, "
                                           "which the class table lists"):
        compared(path=path)


def test_pin_without_class_fails(tmp_path):
    extra = '''        pin ("D") {
            direction : "input" ;
            capacitance : 1.0 ;
        }
        pin ("Y") {'''
    path = variant(tmp_path, SHIPPED, '        pin ("Y") {', extra)
    with pytest.raises(ClassesError, match="sky130_fd_sc_hd__mux2i_1 pin D has no class"):
        compared(path=path)


def test_cell_without_class_fails(tmp_path):
    extra = '''    cell ("sky130_fd_sc_hd__inv_1") {
        pin ("A") {
            direction : "input" ;
            capacitance : 1.0 ;
        }
    }
    cell ("sky130_fd_sc_hd__fa_2") {'''
    path = variant(tmp_path, SHIPPED, '    cell ("sky130_fd_sc_hd__fa_2") {', extra)
    found = measured()
    for netlist in classes.NETLISTS:
        found[netlist]["inv_1"] = {"A": values(1.0, 1.0)}
    with pytest.raises(ClassesError, match="sky130_fd_sc_hd__inv_1 pin A has no class"):
        compare(CORNER, CELLS + ["inv_1"], found, *shipped(path), KIT)


def test_cell_missing_from_kit_fails(tmp_path):
    text = SHIPPED.read_text()
    path = tmp_path / "shipped.lib"
    path.write_text(text[:text.index('    cell ("sky130_fd_sc_hd__fa_2")')] + "}\n")
    with pytest.raises(ClassesError, match="no cell sky130_fd_sc_hd__fa_2"):
        compared(path=path)


@pytest.mark.parametrize("netlist", classes.NETLISTS)
def test_measured_pin_missing_from_kit_fails(netlist):
    found = measured()
    found[netlist]["mux2i_1"]["D"] = values(1.0, 1.0)
    with pytest.raises(ClassesError, match=f"sky130_fd_sc_hd__mux2i_1 has no input or three-state output pin D, "
                                           f"which the {netlist} results hold"):
        compared(found)


@pytest.mark.parametrize("netlist", classes.NETLISTS)
def test_kit_pin_missing_from_results_fails(netlist):
    found = measured()
    del found[netlist]["ebufn_4"]["Z"]
    with pytest.raises(ClassesError, match=f"the {netlist} results of ebufn_4 have no pin Z"):
        compared(found)


@pytest.mark.parametrize("netlist", classes.NETLISTS)
def test_missing_kind_fails(netlist):
    found = measured()
    del found[netlist]
    with pytest.raises(ClassesError, match=f"no {netlist} results to compare"):
        compared(found)
    found = measured()
    del found[netlist]["fa_2"]
    with pytest.raises(ClassesError, match=f"no {netlist} results for fa_2"):
        compared(found)


def test_kit_file_of_another_corner_fails():
    with pytest.raises(ClassesError, match="describes tt_025C_1v80, not ss_100C_1v60"):
        compare("ss_100C_1v60", CELLS, measured(), *shipped(), KIT)


SHIPPED_Z = '''            capacitance : 5.0 ;
            rise_capacitance : 5.0 ;
            fall_capacitance : 5.0 ;
'''


def test_shipped_capacitance_alone_serves_both_edges(tmp_path):
    # the kit gives its three-state outputs capacitance alone, and Liberty reads it for both edges
    path = variant(tmp_path, SHIPPED, SHIPPED_Z, "            capacitance : 4.0 ;\n")
    pins = {pin.pin: pin for pin in compared(path=path) if pin.short == "ebufn_4"}
    assert pins["Z"].shipped_f["rise_capacitance"] / FF == pytest.approx(4.0)
    assert pins["Z"].shipped_f["fall_capacitance"] / FF == pytest.approx(4.0)


def test_missing_shipped_edge_fails(tmp_path):
    # with one edge given, the other is not taken from capacitance
    path = variant(tmp_path, SHIPPED, SHIPPED_Z, "            capacitance : 5.0 ;\n            rise_capacitance : 5.0 ;\n")
    with pytest.raises(ClassesError, match="sky130_fd_sc_hd__ebufn_4 pin Z has no fall_capacitance"):
        compared(path=path)


def test_missing_shipped_capacitance_fails(tmp_path):
    path = variant(tmp_path, SHIPPED, SHIPPED_Z, "")
    with pytest.raises(ClassesError, match="sky130_fd_sc_hd__ebufn_4 pin Z has no rise_capacitance"):
        compared(path=path)


def test_garbled_shipped_number_names_file_and_line(tmp_path):
    path = variant(tmp_path, SHIPPED, "            capacitance : 1.0 ;\n", "            capacitance : 1.x0 ;\n")
    line = rows(path.read_text()).index("            capacitance : 1.x0 ;") + 1
    with pytest.raises(ClassesError, match=rf"{path}:{line}: sky130_fd_sc_hd__mux2i_1 pin A0 capacitance '1.x0'"):
        compared(path=path)


def test_shipped_zero_fails(tmp_path):
    path = variant(tmp_path, SHIPPED, "            capacitance : 1.0 ;\n", "            capacitance : 0.0 ;\n")
    line = rows(path.read_text()).index("            capacitance : 0.0 ;") + 1
    with pytest.raises(ClassesError, match=rf"{path}:{line}.*sky130_fd_sc_hd__mux2i_1 pin A0 capacitance is 0.0 "
                                           rf"in the kit file"):
        compared(path=path)


def test_shipped_value_just_above_zero_gives_a_ratio(tmp_path):
    path = variant(tmp_path, SHIPPED, "            capacitance : 1.0 ;\n", "            capacitance : 1e-9 ;\n")
    assert ratios(compared(path=path))[("mux2i_1", "A0")][2] == pytest.approx(2.25e9, rel=1e-12)


# outputs

@pytest.mark.parametrize("values", [[0.6, 1.0, 0.1 + 0.2, 1.24], [1.24, 0.1 + 0.2, 1.0, 0.6], [0.7, 0.8]])
def test_bins_hold_every_ratio(values):
    edges = classes.bin_edges(values)
    assert edges[0] <= min(values) and max(values) <= edges[-1]
    assert all(high - low == pytest.approx(classes.BIN_WIDTH) for low, high in zip(edges, edges[1:]))


@pytest.mark.parametrize("values", [[0.9, 0.5, 0.91, 0.5], [0.5, 0.91, 0.5, 0.9]])
def test_filled_bins_count_every_ratio_in_either_order(values):
    edges = [0.5, 0.6, 0.7, 0.8, 0.9]
    # 0.9 is the last edge, which closes the last bin, and 0.91 lies beyond it
    with pytest.raises(ClassesError, match="1 of 4 ratios fall outside the bins"):
        classes.filled_bins(values, edges)
    inside = [value for value in values if value != 0.91]
    assert classes.filled_bins(inside, edges) == [(0.5, 2), (0.8, 1)]


def test_histograms_are_written_per_class_and_kind(tmp_path):
    images = write_histograms(compared(), CORNER, tmp_path, "salix classes (ngspice-test)")
    assert {path.name for path in images} == {f"capacitance_classes_{CORNER}_{netlist}_{name}.png"
                                              for netlist in ("plain", "extracted")
                                              for name in ("data", "select", "enable", "carry", "three_state_output")}
    for path in images:
        assert path.parent == tmp_path / "reports"
        assert path.read_bytes().startswith(b"\x89PNG")


def test_magic_versions_that_differ_are_both_named(tmp_path):
    for short, revision in (("mux2i_1", "1"), ("ebufn_4", "2"), ("fa_2", "1")):
        path = extracted_path(tmp_path, KIT.cell(short))
        path.parent.mkdir(exist_ok=True)
        path.write_text(f"* extracted by Magic 8.3 revision {revision} with extract.tcl\n.subckt x A\n.ends\n")
    assert classes.magic_version(tmp_path, KIT, CELLS) == "Magic 8.3 revision 1 and Magic 8.3 revision 2"

    # a version named past the comment lines at the top is not taken
    path = extracted_path(tmp_path, KIT.cell("fa_2"))
    path.write_text(".subckt x A\n* extracted by Magic 8.3 revision 1 with extract.tcl\n.ends\n")
    with pytest.raises(ClassesError, match="fa_2.spice records no Magic version"):
        classes.magic_version(tmp_path, KIT, CELLS)


# the command, on the kit's ebufn_4 with a stand-in extraction and the runs replaced by made-up values

STAND_IN_HEADER = "* extracted by Magic 0.0 revision 0 with a stand-in of tests/test_classes.py\n"
SCALES = {"plain": 1.0, "extracted": 1.25}


def stand_in(build):
    name = "sky130_fd_sc_hd__ebufn_4"
    path = extracted_path(build, name)
    path.parent.mkdir(parents=True)
    path.write_text(STAND_IN_HEADER + read_subcircuit(find_kit().spice(), name).text())


def fake_measure(calls, spoil=None):
    def measure(self, kinds=("capacitance", "tables"), cells=None):
        assert kinds == ("capacitance",)
        calls.append(self.netlist)
        for short in self.cells:
            path = self.results(short) / "capacitance.json"
            if spoil == "missing" and self.netlist == "extracted":
                continue
            path.parent.mkdir(parents=True, exist_ok=True)
            if spoil == "garbled" and self.netlist == "extracted":
                path.write_text('[{"pin": ')
                continue
            points, _ = capacitance_plan(self.cell(short), self.corner, self.setting)
            scale = SCALES[self.netlist] * FF
            made = [replace(item, value_f=scale * (2.0 if item.kind == "switching" else 1.0)) for item in points]
            path.write_text(json.dumps([asdict(item) for item in made]))
    return measure


@pytest.fixture
def work(tmp_path, monkeypatch):
    monkeypatch.setattr(classes, "ngspice_version", lambda: "ngspice-test")
    monkeypatch.chdir(tmp_path)
    return tmp_path


@pytest.mark.kit
def test_command_measures_both_kinds_and_writes_report_and_figures(work, monkeypatch, capsys):
    stand_in(work / "build")
    calls = []
    monkeypatch.setattr(Build, "measure", fake_measure(calls))
    assert cli.main(["classes", "--cells", "ebufn_4", "--jobs", "2"]) == 0
    assert sorted(calls) == ["extracted", "plain"]

    text = (work / "reports" / f"capacitance_classes_{CORNER}.md").read_text()
    assert "by `salix classes --corner tt_025C_1v80 --cells ebufn_4 --jobs 2` with ngspice-test" in text
    assert "Magic 0.0 revision 0 in build/magic/" in text
    assert f"$PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd/lib/sky130_fd_sc_hd__{CORNER}.lib" in text
    assert re.search(r"Made on \d{4}-\d\d-\d\d by", text)
    assert str(work) not in text
    lines = rows(text)
    assert "| select | capacitance | extracted | 0 | - | - | - |" in lines
    pins = [line.split(" | ") for line in lines if line.startswith("| ebufn_4 |")]
    assert len(pins) == 3 * len(classes.ATTRIBUTES)
    for cells in pins:
        assert float(cells[4]) == pytest.approx(1.25 * float(cells[3]), abs=0.001)

    assert len(list((work / "build" / "reports").glob("*.png"))) == len(classes.CLASSES) * len(classes.NETLISTS)
    out = capsys.readouterr().out
    assert f"capacitance_classes_{CORNER}.md" in out and "enable: 1 pin, extracted, median ratio" in out


@pytest.mark.kit
def test_command_without_the_extraction_fails_before_any_run(work, monkeypatch, capsys):
    calls = []
    monkeypatch.setattr(Build, "measure", fake_measure(calls))
    assert cli.main(["classes", "--cells", "ebufn_4"]) == 1
    lines = capsys.readouterr().err.strip().splitlines()
    assert len(lines) == 1 and "no extracted netlist" in lines[0]
    assert calls == []
    assert not (work / "reports").exists()


@pytest.mark.kit
def test_extraction_without_magic_version_fails(work, monkeypatch, capsys):
    stand_in(work / "build")
    path = extracted_path(work / "build", "sky130_fd_sc_hd__ebufn_4")
    path.write_text(path.read_text().replace(STAND_IN_HEADER, ""))
    calls = []
    monkeypatch.setattr(Build, "measure", fake_measure(calls))
    assert cli.main(["classes", "--cells", "ebufn_4"]) == 1
    assert "records no Magic version" in capsys.readouterr().err
    assert calls == []


@pytest.mark.kit
@pytest.mark.parametrize("spoil, message", [("missing", "capacitance.json is missing"),
                                            ("garbled", "capacitance.json: ")])
def test_failed_command_writes_nothing(work, monkeypatch, capsys, spoil, message):
    stand_in(work / "build")
    monkeypatch.setattr(Build, "measure", fake_measure([], spoil))
    assert cli.main(["classes", "--cells", "ebufn_4"]) == 1
    err = capsys.readouterr().err
    assert message in err and "extracted" in err
    assert not (work / "reports").exists()
    assert not (work / "build" / "reports").exists()
