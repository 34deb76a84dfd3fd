import importlib.util
import re
import subprocess
import sys
from pathlib import Path

import pytest

from salix.kit import kit
from salix.liberty.parser import parse_file
from salix.liberty.writer import write_file

ROOT = Path(__file__).resolve().parent.parent
SPEC = importlib.util.spec_from_file_location("synth_check", ROOT / "synth" / "check.py")
check = importlib.util.module_from_spec(SPEC)
SPEC.loader.exec_module(check)

SIX_CELLS = ROOT / "libs" / "salix_pincap_lib_tt_025C_1v80.lib"
TWO_CELLS = ROOT / "libs" / "salix_pincap_tt_025C_1v80.lib"
GATES = "sky130_fd_sc_hd__inv_1,sky130_fd_sc_hd__buf_1,sky130_fd_sc_hd__nand2_1"
EXPECTED = "sky130_fd_sc_hd__mux2i_1,sky130_fd_sc_hd__xnor3_1,sky130_fd_sc_hd__ebufn_4"


def salix_lib(*arguments):
    done = subprocess.run([sys.executable, "-m", "salix", "lib", *map(str, arguments)], cwd=ROOT,
                          capture_output=True, text=True, timeout=600)
    assert done.returncode == 0, done.stdout + done.stderr


@pytest.fixture(scope="module")
def libraries(tmp_path_factory):
    folder = tmp_path_factory.mktemp("libraries")
    subset = folder / "subset.lib"
    salix_lib("subset", kit().liberty("tt_025C_1v80"), "--cells", GATES, "--output", subset)
    salix_lib("merge", SIX_CELLS, subset, "--output", folder / "merged.lib")
    salix_lib("merge", subset, SIX_CELLS, "--output", folder / "merged_reverse.lib")
    return folder


def without_cell(source, cell, target):
    library = parse_file(source)
    library.items = [item for item in library.items if getattr(item, "kind", None) != "cell" or item.name != cell]
    write_file(library, target)
    return target


def with_area(source, cell, area, target):
    library = parse_file(source)
    library.group("cell", cell).set("area", area)
    write_file(library, target)
    return target


def mapped(capsys, library, output, cells=EXPECTED):
    status = check.main(["map", str(library), "--cells", cells, "--output", str(output)])
    captured = capsys.readouterr()
    return status, captured.out, captured.err


# mapping small.v

@pytest.mark.kit
@pytest.mark.parametrize("name", ["merged.lib", "merged_reverse.lib"], ids=["six cells first", "subset first"])
def test_small_maps_onto_the_six_cells_in_either_order(libraries, tmp_path, capsys, name):
    status, out, err = mapped(capsys, libraries / name, tmp_path)
    assert status == 0, out + err
    assert "equivalent to the RTL with a disabled driver read as 0 and as 1" in out
    assert out.rstrip().endswith("synthesis of small.v: PASS")

    netlist = (tmp_path / "small_mapped.v").read_text()
    for cell in EXPECTED.split(","):
        assert f"{cell} " in netlist
    assert "$_" not in netlist


@pytest.mark.kit
def test_the_six_cell_library_left_out_fails(libraries, tmp_path, capsys):
    status, out, _ = mapped(capsys, libraries / "subset.lib", tmp_path)
    assert status == 1
    assert "sky130_fd_sc_hd__mux2i_1 is not in the mapped netlist" in out
    assert "sky130_fd_sc_hd__xnor3_1 is not in the mapped netlist" in out


def test_a_library_that_abc_drops_fails(tmp_path, capsys):
    # mux2i_1 is the only cell that ABC can use, because it leaves out the three-state ebufn_4
    status, _, err = mapped(capsys, TWO_CELLS, tmp_path)
    assert status == 1
    assert "Library with only 1 cell classes cannot be used" in err


def test_the_six_cell_library_alone_fails(tmp_path, capsys):
    status, _, err = mapped(capsys, SIX_CELLS, tmp_path)
    assert status == 1
    assert "yosys-abc:" in err


@pytest.mark.kit
def test_an_unmapped_cell_fails(libraries, tmp_path, capsys):
    library = without_cell(libraries / "merged.lib", "sky130_fd_sc_hd__ebufn_4", tmp_path / "no_ebufn.lib")
    status, out, _ = mapped(capsys, library, tmp_path / "out", cells="sky130_fd_sc_hd__mux2i_1")
    assert status == 1
    assert "unmapped cell sky130_fd_sc_hd__ebufn_4" in out


@pytest.mark.kit
@pytest.mark.parametrize("old, new", [
    (r"\.A\((\w+)\),(\s+)\.TE_B\((\w+)\)", r".A(\3),\2.TE_B(\1)"),
    (r"(sky130_fd_sc_hd__xnor3_1 \w+ \(\s+)\.A\((\w+)\)", r"\1.A(enable_n)"),
], ids=["enable and data exchanged", "xnor3 input moved"])
def test_a_wrong_netlist_fails_the_proof(libraries, tmp_path, capsys, old, new):
    assert mapped(capsys, libraries / "merged.lib", tmp_path)[0] == 0
    netlist = tmp_path / "small_mapped.v"
    text = netlist.read_text()
    broken = re.sub(old, new, text, count=1)
    assert broken != text
    netlist.write_text(broken)
    with pytest.raises(check.ToolOutputError, match="equivalence"):
        check.prove(libraries / "merged.lib", netlist, tmp_path)


# the same map with two libraries

@pytest.mark.kit
def test_a_library_and_its_copy_map_alike(libraries, tmp_path, capsys):
    copy = tmp_path / "copy.lib"
    copy.write_text((libraries / "merged.lib").read_text())
    assert check.main(["compare", str(libraries / "merged.lib"), str(copy), "--output", str(tmp_path)]) == 0
    assert "synthesis with either library: PASS" in capsys.readouterr().out


@pytest.mark.kit
@pytest.mark.parametrize("cell, area, message", [
    ("sky130_fd_sc_hd__ebufn_4", "16.2657", "area 118.864000 against 118.864100"),
    ("sky130_fd_sc_hd__xnor3_1", "900", "cell counts differ"),
], ids=["area", "counts"])
def test_a_changed_library_maps_differently(libraries, tmp_path, capsys, cell, area, message):
    changed = with_area(libraries / "merged.lib", cell, area, tmp_path / "changed.lib")
    assert check.main(["compare", str(libraries / "merged.lib"), str(changed), "--output", str(tmp_path)]) == 1
    out = capsys.readouterr().out
    assert message in out
    assert "synthesis with either library: FAIL" in out


def test_a_missing_library_fails(tmp_path, capsys):
    assert check.main(["compare", str(SIX_CELLS), str(tmp_path / "missing.lib"), "--output", str(tmp_path)]) == 1
    assert "check.py: yosys-abc:" in capsys.readouterr().err


# readers of the tool output

STAT = """
7. Printing statistics.

=== small ===

        +----------Local Count, excluding submodules.
        |        +-Local Area, excluding submodules.
        |        | 
       23        - wires
       14        - ports
       15  118.864 cells
        1   16.266   sky130_fd_sc_hd__ebufn_4
        4   15.014   sky130_fd_sc_hd__inv_1

   Chip area for module '\\small': 118.864000
     of which used for sequential elements: 0.000000 (0.00%)
"""


def test_stat_reader_takes_counts_and_area():
    counts, area, unmapped = check.read_stat(STAT)
    assert counts == {"sky130_fd_sc_hd__ebufn_4": 1, "sky130_fd_sc_hd__inv_1": 4}
    assert area == "118.864000"
    assert unmapped == set()


def test_stat_reader_finds_unmapped_cells():
    text = STAT.replace("        4   15.014   sky130_fd_sc_hd__inv_1\n",
                        "        4   15.014   sky130_fd_sc_hd__inv_1\n        1        -   $_TBUF_\n\n"
                        "   Area for cell type \\sky130_fd_sc_hd__ebufn_8 is unknown!\n")
    assert check.read_stat(text)[2] == {"$_TBUF_", "sky130_fd_sc_hd__ebufn_8"}


@pytest.mark.parametrize("old, new", [
    ("   Chip area for module '\\small': 118.864000\n", ""),
    ("        4   15.014   sky130_fd_sc_hd__inv_1\n", "        4   15.014   sky130_fd_sc_hd__inv_1 extra\n"),
    ("       23        - wires\n", "       23        - garbled wires\n"),
    ("        1   16.266   sky130_fd_sc_hd__ebufn_4\n        4   15.014   sky130_fd_sc_hd__inv_1\n", ""),
    ("=== small ===", "=== other ==="),
], ids=["no chip area", "stray column", "garbled row", "no cell", "another module"])
def test_stat_reader_fails_on_a_stray_or_missing_line(old, new):
    assert old in STAT
    with pytest.raises(check.ToolOutputError):
        check.read_stat(STAT.replace(old, new))


ABC = """======== ABC command line "read_lib -w merged.lib; print_lib"
Parsing finished successfully.  Parsing time =     0.00 sec
Scl_LibertyReadGenlib() skipped three-state cell "sky130_fd_sc_hd__ebufn_4".
Library "merged" from "merged.lib" has 2 cells (1 skipped: 0 seq; 1 tri-state; 0 no func; 0 dont_use; 0 with 2 outputs; 0 with 3+ outputs).  Time =     0.00 sec
Memory =    0.07 MB. Time =     0.00 sec
Library "merged" has 2 cells in 2 classes.  Delay estimate is based on slew 53.13 ps and gain 100.00.
Class   0 : Cells =  1   Ins = 1  Outs = 1  (!A)                              F = (!a)
    1   : sky130_fd_sc_hd__inv_1      0   A =    3.75  L =    0.01  D =  38.7 ps
Class   1 : Cells =  1   Ins = 2  Outs = 1  (!A) | (!B)                       F = !(b*a)
    1   : sky130_fd_sc_hd__nand2_1    0   A =    3.75  L =    0.00  D =  50.0 ps
"""


def test_abc_reader_takes_the_cells_it_maps_with():
    cells, lines = check.read_abc_library(ABC)
    assert cells == ["sky130_fd_sc_hd__inv_1", "sky130_fd_sc_hd__nand2_1"]
    assert lines[0].startswith("Scl_LibertyReadGenlib() skipped three-state cell")
    assert not any("merged.lib" in line for line in lines)


@pytest.mark.parametrize("old, new", [
    ('Library "merged" has 2 cells in 2 classes.', "Library with only 1 cell classes cannot be used."),
    ("Memory =    0.07 MB. Time =     0.00 sec\n",
     "Warnings: genlib library reader cannot detect the invertor gate.\n"),
    ('Library "merged" from', 'Library merged from'),
], ids=["one class", "no inverter", "garbled heading"])
def test_abc_reader_fails_on_a_refusal_or_a_stray_line(old, new):
    assert old in ABC
    with pytest.raises(check.ToolOutputError, match="yosys-abc"):
        check.read_abc_library(ABC.replace(old, new))


def test_abc_reader_fails_on_no_output():
    with pytest.raises(check.ToolOutputError, match="no library"):
        check.read_abc_library("")


def test_only_the_known_warnings_pass():
    log = ("small.v:21: Warning: Yosys has only limited support for tri-state logic at the moment.\n"
           "ABC: Warning: The network is combinational (run \"fraig\" or \"fraig_sweep\").\n"
           "ABC: Warning: Detected 1 multi-output cells (for example, \"sky130_fd_sc_hd__fa_2\").\n"
           "Warnings: 1 unique messages, 1 total\n")
    assert check.unexpected_warnings(log) == []
    stray = "Warning: Replacing memory \\x with list of registers.\n"
    assert check.unexpected_warnings(log + stray) == [stray.rstrip()]
    assert check.unexpected_warnings("ABC: Error: The current library is not available.\n")
