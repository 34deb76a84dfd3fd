import os
import re
import shutil
import subprocess
from pathlib import Path

import pytest

from salix.cli import main
from salix.liberty import LibertyError
from salix.liberty.lookup import arc_lookup
from salix.liberty.parser import parse_file, parse_text

CASES = Path(__file__).parent / "cases" / "liberty"
THREE = CASES / "three_cells.lib"

# buf_1 cell_rise: index_1 is the load and index_2 the slew, as its template load_first_3_2 names them
LOADS = [0.001, 0.01, 0.1]
SLEWS = [0.01, 1.0]
ROWS = [[0.05, 0.2], [0.07, 0.26], [0.31, 0.53]]


def bilinear(dx, dy, y00, y10, y01, y11):
    return (1 - dx) * (1 - dy) * y00 + dx * (1 - dy) * y10 + dx * dy * y11 + (1 - dx) * dy * y01


def buffer(slew, load, text=None):
    library = parse_file(THREE) if text is None else parse_text(text, "edited.lib")
    return arc_lookup(library, "three_cells.lib", "salix_three__buf_1", "X", "A", "cell_rise", slew, load)


def test_lookup_on_the_grid():
    assert buffer(0.01, 0.001) == 0.05
    assert buffer(1.0, 0.01) == 0.26
    assert buffer(0.01, 0.1) == 0.31


def test_lookup_maps_slew_and_load_by_the_template_variables():
    # load 0.04 in the last load interval, slew 0.4 off the grid
    dx = (0.04 - 0.01) / (0.1 - 0.01)
    dy = (0.4 - 0.01) / (1.0 - 0.01)
    expected = bilinear(dx, dy, y00=0.07, y10=0.31, y01=0.26, y11=0.53)
    assert buffer(0.4, 0.04) == pytest.approx(expected)

    # by position, the slew would land on the loads and the load on the slews
    by_position = bilinear((0.4 - 0.01) / 0.09, (0.04 - 0.01) / 0.99, y00=0.07, y10=0.31, y01=0.26, y11=0.53)
    assert buffer(0.4, 0.04) != pytest.approx(by_position)
    for wrong in (bilinear(1 - dx, dy, 0.07, 0.31, 0.26, 0.53), bilinear(dx, 1 - dy, 0.07, 0.31, 0.26, 0.53)):
        assert buffer(0.4, 0.04) != pytest.approx(wrong)


def test_lookup_off_the_grid_in_the_first_interval():
    dx = (0.004 - 0.001) / (0.01 - 0.001)
    dy = (0.7 - 0.01) / (1.0 - 0.01)
    assert buffer(0.7, 0.004) == pytest.approx(bilinear(dx, dy, y00=0.05, y10=0.07, y01=0.2, y11=0.26))


@pytest.mark.parametrize("slew, load, interval", [
    (1.5, 0.2, (1, 0.01, 0.1)),
    (0.001, 0.0005, (0, 0.001, 0.01)),
    (2.0, 0.0005, (0, 0.001, 0.01)),
])
def test_lookup_extrapolates_without_clamping(slew, load, interval):
    row, low, high = interval
    dx = (load - low) / (high - low)
    dy = (slew - 0.01) / (1.0 - 0.01)
    expected = bilinear(dx, dy, y00=ROWS[row][0], y10=ROWS[row + 1][0], y01=ROWS[row][1], y11=ROWS[row + 1][1])
    assert buffer(slew, load) == pytest.approx(expected)


def test_lookup_does_not_clamp():
    assert buffer(1.5, 0.2) > max(max(ROWS))
    assert buffer(0.001, 0.0005) < min(min(ROWS))


def test_lookup_with_the_slew_first():
    library = parse_file(THREE)
    dx = (0.3 - 0.01) / (1.5 - 0.01)
    dy = (0.02 - 0.0005) / (0.1 - 0.0005)
    expected = bilinear(dx, dy, y00=0.0291, y10=0.244, y01=0.398, y11=0.701)
    assert arc_lookup(library, "t", "salix_three__inv_1", "Y", "A", "cell_rise", 0.3, 0.02) == pytest.approx(expected)
    power = bilinear(dx, dy, y00=0.0071, y10=0.009, y01=0.008, y11=0.011)
    assert arc_lookup(library, "t", "salix_three__inv_1", "Y", "A", "rise_power", 0.3, 0.02) == pytest.approx(power)


def test_lookup_takes_the_template_index_where_the_table_has_none():
    text = THREE.read_text().replace(
        '                    index_1("0.0010000000, 0.0100000000, 0.1000000000");\n'
        '                    index_2("0.0100000000, 1.0000000000");\n', "")
    # the template load_first_3_2 gives index_1 1, 2, 3 and index_2 1, 2
    dx, dy = (2.5 - 2.0) / 1.0, (1.25 - 1.0) / 1.0
    assert buffer(1.25, 2.5, text) == pytest.approx(bilinear(dx, dy, 0.07, 0.31, 0.26, 0.53))


def test_lookup_picks_the_arc_of_the_related_pin():
    library = parse_file(THREE)
    dx = (0.3 - 0.01) / (1.5 - 0.01)
    dy = (0.02 - 0.0005) / (0.1 - 0.0005)
    for related, corners in (("A", (0.02, 0.2, 0.3, 0.6)), ("B", (0.021, 0.21, 0.31, 0.61))):
        found = arc_lookup(library, "t", "salix_three__nand2_1", "Y", related, "cell_fall", 0.3, 0.02)
        assert found == pytest.approx(bilinear(dx, dy, *corners))


@pytest.mark.parametrize("arguments, message", [
    (("nokit", "Y", "A", "cell_rise"), "no cell nokit"),
    (("salix_three__inv_1", "Z", "A", "cell_rise"), "has no pin Z"),
    (("salix_three__inv_1", "Y", "B", "cell_rise"), "no timing group from B with a cell_rise table"),
    (("salix_three__inv_1", "Y", "A", "cell_fall"), "no timing group from A with a cell_fall table"),
    (("salix_three__inv_1", "Y", "A", "ocv_sigma_cell_rise"), "lookup reads cell_rise"),
])
def test_lookup_refusals(arguments, message):
    with pytest.raises(LibertyError, match=message):
        arc_lookup(parse_file(THREE), "three_cells.lib", *arguments, 0.1, 0.01)


def test_lookup_refuses_two_arcs():
    text = THREE.read_text().replace('related_pin : "B";', 'related_pin : "A";')
    library = parse_text(text, "edited.lib")
    with pytest.raises(LibertyError, match="2 arcs from A hold cell_fall"):
        arc_lookup(library, "edited.lib", "salix_three__nand2_1", "Y", "A", "cell_fall", 0.1, 0.01)


def test_lookup_refuses_a_variable_that_is_neither_slew_nor_load():
    text = THREE.read_text().replace('variable_1 : "total_output_net_capacitance";',
                                     'variable_1 : "constrained_pin_transition";')
    with pytest.raises(LibertyError, match="variable_1 constrained_pin_transition is neither a slew nor a load"):
        buffer(0.1, 0.01, text)


TEMPLATE_3D = """    lu_table_template ("del_3d") {
        variable_1 : "input_net_transition";
        variable_2 : "total_output_net_capacitance";
        variable_3 : "related_out_total_output_net_capacitance";
        index_1("1, 2");
        index_2("1, 2");
        index_3("1, 2");
    }
"""

TABLE_3D = """                cell_rise ("del_3d") {
                    index_1("0.01, 1.5");
                    index_2("0.0005, 0.1");
                    index_3("0.001, 0.01");
                    values("0.1, 0.2", "0.3, 0.4", "0.5, 0.6", "0.7, 0.8");
                }
"""


@pytest.mark.parametrize("table_index", [True, False])
def test_three_dimensional_tables_are_refused_with_file_and_line(table_index):
    text = THREE.read_text()
    start = text.index('                cell_rise ("load_first_3_2") {')
    end = text.index("                }\n", start) + len("                }\n")
    table = TABLE_3D if table_index else TABLE_3D.replace('                    index_3("0.001, 0.01");\n', "")
    text = text[:start] + table + text[end:]
    text = text.replace('    lu_table_template ("unused_2") {', TEMPLATE_3D + '    lu_table_template ("unused_2") {')

    # the table's own index_3 if it has one, else the template's
    marker = '                    index_3("0.001, 0.01");' if table_index else '        index_3("1, 2");'
    line = text[: text.index(marker)].count("\n") + 1
    with pytest.raises(LibertyError, match=rf"^edited\.lib:{line}: cell_rise \(del_3d\): three-dimensional tables"):
        buffer(0.1, 0.01, text)


def test_lookup_command_prints_the_value(capsys):
    status = main(["lib", "lookup", str(THREE), "--cell", "salix_three__buf_1", "--pin", "X", "--related-pin", "A",
                   "--table", "cell_rise", "--slew", "0.01", "--load", "0.1"])
    assert status == 0
    assert capsys.readouterr().out == "0.31\n"


def test_lookup_command_refuses_a_garbled_number(capsys):
    with pytest.raises(SystemExit) as stopped:
        main(["lib", "lookup", str(THREE), "--cell", "salix_three__buf_1", "--pin", "X", "--related-pin", "A",
              "--table", "cell_rise", "--slew", "nan", "--load", "0.1"])
    assert stopped.value.code == 2


def kit_lib(corner):
    return Path(os.environ["PDK_ROOT"]) / "sky130A/libs.ref/sky130_fd_sc_hd/lib" / f"sky130_fd_sc_hd__{corner}.lib"


NETLIST = """module top (a, b, y);
  input a, b;
  output y;
  sky130_fd_sc_hd__nand2_1 u1 (.A(a), .B(b), .Y(y));
endmodule
"""

SCRIPT = """read_liberty {library}
read_verilog {netlist}
link_design top
set_input_transition {slew} [get_ports {{a b}}]
set_load {load} [get_ports y]
report_dcalc -from u1/A -to u1/Y -digits 6
"""


@pytest.mark.kit
@pytest.mark.sta
@pytest.mark.parametrize("slew, load", [(0.13, 0.017), (1.7, 0.2)])
def test_kit_lookup_agrees_with_opensta(tmp_path, slew, load):
    if shutil.which("sta") is None:
        pytest.fail("sta is not on PATH")
    library = kit_lib("tt_025C_1v80")
    netlist = tmp_path / "top.v"
    netlist.write_text(NETLIST)
    script = tmp_path / "dcalc.tcl"
    script.write_text(SCRIPT.format(library=library, netlist=netlist, slew=slew, load=load))
    run = subprocess.run(["sta", "-no_init", "-no_splash", "-exit", str(script)], capture_output=True, text=True,
                         timeout=300, env=dict(os.environ, TMPDIR="/tmp"))
    assert run.returncode == 0, run.stderr
    found = [float(value) for value in re.findall(r"Table value = (\S+)", run.stdout)]
    assert len(found) == 4, run.stdout

    parsed = parse_file(library)
    tables = ["cell_fall", "fall_transition", "cell_rise", "rise_transition"]
    ours = [arc_lookup(parsed, str(library), "sky130_fd_sc_hd__nand2_1", "Y", "A", table, slew, load)
            for table in tables]
    assert ours == pytest.approx(found, abs=1e-6)
