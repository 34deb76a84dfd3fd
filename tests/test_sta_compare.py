import importlib.util
import re
from pathlib import Path

import pytest

from conftest import CASES

ROOT = Path(__file__).resolve().parent.parent
SPEC = importlib.util.spec_from_file_location("sta_compare", ROOT / "sta" / "compare.py")
compare = importlib.util.module_from_spec(SPEC)
SPEC.loader.exec_module(compare)

SIX_CELLS = ROOT / "libs" / "salix_pincap_lib_tt_025C_1v80.lib"
NS = CASES / "sta" / "inverter_ns.lib"
PS = CASES / "sta" / "inverter_ps.lib"
ARC = ["--arcs", "salix_case_inv A Y", "--slew", "50e-12", "--load", "20e-15"]


def scaled_tables(text, cell, kind, factor):
    """text with every kind table of one cell multiplied by factor"""
    start = text.index(f'cell ("{cell}")')
    end = text.index("\n    cell (", start + 1)

    def scale_values(match):
        return re.sub(r"-?\d+\.\d+", lambda number: repr(float(number[0]) * factor), match[0])

    section = re.sub(rf"{kind} \(\S+\) {{.*?values \(.*?\) ;", scale_values, text[start:end], flags=re.DOTALL)
    assert section != text[start:end]
    return text[:start] + section + text[end:]


# path delays

@pytest.mark.sta
def test_a_library_against_its_copy_gives_the_same_paths(tmp_path, capsys):
    copy = tmp_path / "copy.lib"
    copy.write_text(SIX_CELLS.read_text())
    assert compare.main(["paths", str(SIX_CELLS), str(copy)]) == 0
    assert re.search(r"path delays: \d+ compared, 0 differ, PASS", capsys.readouterr().out)


@pytest.mark.sta
def test_delays_changed_by_ten_parts_per_million_differ(tmp_path, capsys):
    changed = tmp_path / "changed.lib"
    changed.write_text(scaled_tables(SIX_CELLS.read_text(), "sky130_fd_sc_hd__xnor3_1", "cell_rise", 1 + 1e-5))
    assert compare.main(["paths", str(SIX_CELLS), str(changed)]) == 1
    out = capsys.readouterr().out
    assert re.search(r"differs: min \S.* u2/X\^ .*: \S+ against \S+", out)
    assert "FAIL" in out


@pytest.mark.sta
def test_a_missing_library_fails(tmp_path, capsys):
    assert compare.main(["paths", str(SIX_CELLS), str(tmp_path / "missing.lib")]) == 1
    assert "no such Liberty file" in capsys.readouterr().err


def test_path_reader_takes_each_path():
    name, paths = compare.read_paths("library lib\npath max 1.5e-10 a^ u1/A^ u1/Yv yv\n"
                                     "path min 1e-10 a^ u1/A^ u1/Yv yv\ndone\n")
    assert name == "lib"
    assert paths == {("max", "a^ u1/A^ u1/Yv yv"): "1.5e-10", ("min", "a^ u1/A^ u1/Yv yv"): "1e-10"}


@pytest.mark.parametrize("text", [
    "library lib\npath max 1.5e-10 a^ yv\n",
    "library lib\ndone\n",
    "library lib\nWarning 1151: x.lib line 6, unknown unit scale x.\npath max 1.5e-10 a^ yv\ndone\n",
    "library lib\npath max garbled a^ yv\ndone\n",
    "path max 1.5e-10 a^ yv\ndone\n",
    "library lib\npath max 1.5e-10 a^ yv\ndone\npath max 1.5e-10 b^ yv\n",
    "library lib\npath max 1.5e-10 a^ yv\npath max 1.5e-10 a^ yv\ndone\n",
    "",
])
def test_path_reader_fails_on_a_stray_or_missing_line(text):
    with pytest.raises(compare.ToolOutputError):
        compare.read_paths(text)


def test_paths_compare_to_the_last_digit_in_both_orders():
    mine = {("max", "a^ yv"): "1.5000000000000001e-10"}
    theirs = {("max", "a^ yv"): "1.5e-10"}
    assert compare.compare_paths(mine, mine) == []
    assert compare.compare_paths(mine, theirs) and compare.compare_paths(theirs, mine)
    assert compare.compare_paths(mine, {}) and compare.compare_paths({}, mine)


# arc delays and slews after scaling

@pytest.mark.sta
def test_a_library_and_its_scaled_copy_agree(capsys):
    assert compare.main(["arcs", str(NS), str(PS), *ARC]) == 0
    out = capsys.readouterr().out
    assert "arc delays and slews: 4 compared, 0 differ, PASS" in out


@pytest.mark.sta
@pytest.mark.parametrize("old, new", [
    ('time_unit : "1ps"', 'time_unit : "1ns"'),
    ('capacitive_load_unit (1, "ff")', 'capacitive_load_unit (1, "pf")'),
    ('index_1 ("10, 100, 1000") ;\n{indent}index_2 ("1, 10, 100")',
     'index_1 ("1, 10, 100") ;\n{indent}index_2 ("10, 100, 1000")'),
], ids=["time factor of 1000", "capacitance factor of 1000", "index exchanged"])
def test_a_scaling_fault_differs(tmp_path, capsys, old, new):
    text = PS.read_text()
    for indent in ("        ", "                    "):
        text = text.replace(old.format(indent=indent), new.format(indent=indent))
    assert text != PS.read_text()
    broken = tmp_path / "broken.lib"
    broken.write_text(text)
    assert compare.main(["arcs", str(NS), str(broken), *ARC]) == 1
    assert re.search(r"arc delays and slews: 4 compared, [1-4] differ, FAIL", capsys.readouterr().out)


@pytest.mark.sta
def test_an_arc_the_library_lacks_fails(capsys):
    assert compare.main(["arcs", str(NS), str(PS), "--arcs", "salix_case_inv A Z", "--slew", "5e-11",
                         "--load", "2e-14"]) == 1


DCALC = """library lib
 time 1ns
 capacitance 1pF
arc inv A Y
Library: lib
Cell: inv
Arc sense: negative_unate
Arc type: combinational
A ^ -> Y v
P = 1.000000000000 V = 1.799999952316 T = 25.000000000000
------- input_net_transition = 0.050000000745
|       total_output_net_capacitance = 0.019999999553
|        0.009999999776     0.100000001490
v      --------------------
0.009999999776 | 0.048999998719     0.300999999046
0.100000001490 | 0.081000000238     0.335999995470
Table value = 0.091370373964
PVT scale factor = 1.000000000000
Delay = 0.091370373964

Table is indexed by
  input_net_transition = 0.050000000745
  0.025000000373      0.059999998659
    --------------------
| 0.037505671382     0.049633998424
Table value = 0.111876547337
PVT scale factor = 1.000000000000
Slew = 0.111876547337
Driver waveform slew = 0.111876547337

.............................................

done
"""


def test_dcalc_reader_takes_delay_and_slew_in_seconds():
    name, values = compare.read_arcs(DCALC)
    assert name == "lib"
    key = (("inv", "A", "Y"), "negative_unate", "combinational", "A ^ -> Y v")
    assert values == {key + ("delay", 0): pytest.approx(0.091370373964e-9, rel=1e-12),
                      key + ("slew", 0): pytest.approx(0.111876547337e-9, rel=1e-12)}


@pytest.mark.parametrize("old, new", [
    ("Slew = 0.111876547337\n", ""),
    ("Delay = 0.091370373964\n", "Delay = garbled\n"),
    ("done\n", ""),
    (" time 1ns\n", ""),
    (" time 1ns\n", " time 1 ns\n"),
    ("Library: lib\n", "Library: other\n"),
    ("Cell: inv\n", "Cell: buf\n"),
    ("Table value = 0.091370373964\n", "Warning: table value\n"),
    ("arc inv A Y\n", ""),
], ids=["no slew", "garbled delay", "no done", "no time unit", "garbled unit", "another library",
        "another cell", "stray line", "no arc heading"])
def test_dcalc_reader_fails_on_a_stray_or_missing_line(old, new):
    assert old in DCALC
    with pytest.raises(compare.ToolOutputError):
        compare.read_arcs(DCALC.replace(old, new, 1))


def test_dcalc_reader_fails_on_an_arc_with_no_delay():
    with pytest.raises(compare.ToolOutputError, match="no delay"):
        compare.read_arcs("library lib\n time 1ns\n capacitance 1pF\narc inv A Y\ndone\n")


@pytest.mark.parametrize("text, base, scale", [("1ns", "s", 1e-9), ("1ps", "s", 1e-12), ("10ps", "s", 1e-11),
                                               ("1pF", "F", 1e-12), ("1fF", "F", 1e-15), ("1s", "s", 1.0)])
def test_units_are_read_as_scales(text, base, scale):
    assert compare.unit_scale(text, base) == pytest.approx(scale, rel=1e-15)


@pytest.mark.parametrize("text", ["1xs", "ns", "1nF", "1 ns", ""])
def test_an_unknown_unit_fails(text):
    with pytest.raises(compare.ToolOutputError):
        compare.unit_scale(text, "s")


def test_arcs_compare_within_the_tolerance_in_both_orders():
    key = (("inv", "A", "Y"), "negative_unate", "combinational", "A ^ -> Y v", "delay", 0)
    value = 1e-10
    inside = {key: value * (1 + 0.99 * compare.RELATIVE_TOLERANCE)}
    past = {key: value * (1 + 1.01 * compare.RELATIVE_TOLERANCE)}
    assert compare.compare_arcs({key: value}, inside) == [] and compare.compare_arcs(inside, {key: value}) == []
    assert compare.compare_arcs({key: value}, past) and compare.compare_arcs(past, {key: value})
    assert compare.compare_arcs({key: 0.0}, {key: 0.0}) == []
    assert compare.compare_arcs({key: value}, {}) and compare.compare_arcs({}, {key: value})
