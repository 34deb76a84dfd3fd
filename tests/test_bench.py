import pytest

from conftest import CASES
from salix.errors import SalixError
from salix.liberty.parser import parse_file
from salix.pincap.bench import compare, error_share, ports_of, written_figures

FF = 1e-15


def direct(value_ff):
    value = value_ff * FF
    return {"capacitance": value, "rise_capacitance": value, "fall_capacitance": value,
            "rise_capacitance_range": (value, value), "fall_capacitance_range": (value, value)}


@pytest.fixture
def library():
    return parse_file(CASES / "bench" / "known_errors.lib")


@pytest.mark.parametrize("pin, value_ff, expected", [
    ("P1", 10.0, 0.98),   # 0.49 fF over 5% of 10 fF
    ("P2", 10.0, 1.02),
    ("P3", 0.5, 0.98),    # 0.049 fF over the 0.05 fF floor
    ("P4", 0.5, 0.98),
])
def test_share_against_known_errors(library, pin, value_ff, expected):
    figures = written_figures(library.group("cell", "known"), 1e-12)
    rows = compare({pin: figures[pin]}, {pin: direct(value_ff)})
    assert len(rows) == 7
    assert max(row[4] for row in rows) == pytest.approx(expected, rel=1e-6)


def test_limits_on_each_side():
    assert error_share(10.49 * FF, 10 * FF) < 1 < error_share(10.51 * FF, 10 * FF)
    assert error_share(9.51 * FF, 10 * FF) < 1 < error_share(9.49 * FF, 10 * FF)
    assert error_share(0.549 * FF, 0.5 * FF) < 1 < error_share(0.551 * FF, 0.5 * FF)


def test_garbled_range_fails(library):
    with pytest.raises(SalixError, match="P5 rise_capacitance_range has 3 values"):
        written_figures(library.group("cell", "garbled"), 1e-12)


def test_missing_figure_fails():
    with pytest.raises(SalixError, match="no fall_capacitance for P"):
        compare({"P": {"capacitance": 1e-15, "rise_capacitance": 1e-15}}, {"P": direct(1.0)})


def test_unwritten_pin_fails():
    with pytest.raises(SalixError, match="no capacitance for Q"):
        compare({}, {"Q": direct(1.0)})


def test_port_order_from_the_signoff_netlist(tmp_path):
    netlist = tmp_path / "cells.spice"
    netlist.write_text(".subckt sky130_fd_sc_hd__mux2i_1 A0 A1 S VGND\n+ VNB VPB VPWR Y\nX0 a b c d e f\n.ends\n")
    assert ports_of(netlist, "sky130_fd_sc_hd__mux2i_1") == ["A0", "A1", "S", "VGND", "VNB", "VPB", "VPWR", "Y"]
    with pytest.raises(SalixError, match="no subcircuit sky130_fd_sc_hd__ebufn_4"):
        ports_of(netlist, "sky130_fd_sc_hd__ebufn_4")
