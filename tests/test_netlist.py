import pytest

from conftest import CASES
from salix.errors import KitError
from salix.kit import kit
from salix.netlist import NetlistError, read_subcircuit, read_subcircuits, scaled
from salix.pincap.cells import CellError, cell_from_liberty
from salix.liberty.parser import parse_text


def test_continuation_and_order():
    found = read_subcircuits(CASES / "netlist" / "two_cells.spice")
    first = found["first"]
    assert first.ports == ["A", "Y", "VGND", "VNB", "VPB", "VPWR"]
    assert first.devices[0].params == {"w": "650000u", "l": "150000u"}
    assert read_subcircuits(CASES / "netlist" / "two_cells.spice").keys() == {"first", "second"}
    again = read_subcircuit(CASES / "netlist" / "two_cells.spice", "first")
    assert again.text().splitlines()[1] == "X0 Y A VGND VNB sky130_fd_pr__nfet_01v8 w=650000u l=150000u"


def test_missing_subcircuit_fails():
    with pytest.raises(NetlistError, match="no subcircuit third"):
        read_subcircuit(CASES / "netlist" / "two_cells.spice", "third")


def test_missing_ends_fails():
    with pytest.raises(NetlistError, match="open has no .ends"):
        read_subcircuits(CASES / "netlist" / "no_ends.spice")


def test_missing_netlist_fails(tmp_path):
    with pytest.raises(NetlistError, match="missing"):
        read_subcircuits(tmp_path / "none.spice")


def test_scaled_keeps_the_suffix():
    assert scaled("150000u", 2) == "300000u"


def test_unknown_kit_fails():
    with pytest.raises(KitError, match="unknown kit nokit"):
        kit("nokit")


@pytest.mark.kit
def test_missing_kit_file_fails():
    with pytest.raises(KitError, match="kit file .*sky130_fd_sc_hd__nocorner.lib is missing"):
        kit().liberty("nocorner")


@pytest.mark.kit
def test_kit_port_order_of_mux2i():
    cell = read_subcircuit(kit().spice(), "sky130_fd_sc_hd__mux2i_1")
    assert cell.ports == ["A0", "A1", "S", "VGND", "VNB", "VPB", "VPWR", "Y"]
    assert sum(1 for device in cell.transistors() if device.nodes[1] == "S") == 4


def test_liberty_pins_must_match_the_netlist():
    group = parse_text('cell ("c") { pin ("A") { direction : input ; } pin ("Y") { direction : output ; function : "!A" ; } }')
    cell_from_liberty(group, ["A", "VGND", "VNB", "VPB", "VPWR", "Y"])
    with pytest.raises(CellError, match="differ"):
        cell_from_liberty(group, ["A", "B", "VGND", "VNB", "VPB", "VPWR", "Y"])
    with pytest.raises(CellError, match="lacks VNB"):
        cell_from_liberty(group, ["A", "VGND", "VPB", "VPWR", "Y"])
