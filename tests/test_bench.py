import re

import pytest

from conftest import CASES, DeckReached
from salix.errors import SalixError
from salix.liberty.errors import LibertyError
from salix.liberty.parser import parse_file
from salix.pincap import bench
from salix.pincap.bench import compare, error_share, ports_of, written_figures

FF = 1e-15
GARBLED = CASES / "bench" / "garbled_figures.lib"
GARBLED_CELLS = [("capcell", "plain_cap.spice", "0.0017S2778"), ("millercell", "miller.spice", "1.75e-3e2")]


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


def line_of(path, text):
    return next(number for number, row in enumerate(path.read_text().splitlines(), 1) if text in row)


def not_a_number(path, text):
    return rf"{re.escape(path.name)}:{line_of(path, text)}: A capacitance '{re.escape(text)}' is not a number"


@pytest.fixture
def signoff(monkeypatch):
    def setup(netlist, corner="tt_025C_1v80"):
        monkeypatch.setenv("SIGNOFF_HEADER", str(CASES / "bench" / "ideal_header.spice"))
        monkeypatch.setenv("SIGNOFF_NETLIST", str(CASES / "spice" / netlist))
        if corner is None:
            monkeypatch.delenv("SIGNOFF_CORNER", raising=False)
        else:
            monkeypatch.setenv("SIGNOFF_CORNER", corner)
    return setup



def fixed_copy(folder, garbled):
    fixed = folder / "fixed.lib"
    fixed.write_text(GARBLED.read_text().replace(garbled, "0.0100000"))
    return fixed


@pytest.mark.parametrize("cell, netlist, garbled", GARBLED_CELLS)
def test_garbled_figure_names_file_and_line(cell, netlist, garbled):
    group = parse_file(GARBLED).group("cell", cell)
    with pytest.raises(LibertyError, match=not_a_number(GARBLED, garbled)):
        written_figures(group, 1e-12, str(GARBLED))


@pytest.mark.parametrize("cell, netlist, garbled", GARBLED_CELLS)
def test_bench_fails_on_garbled_figure_before_any_deck(tmp_path, signoff, cell, netlist, garbled):
    signoff(netlist)
    with pytest.raises(LibertyError, match=not_a_number(GARBLED, garbled)):
        bench.run(cell, GARBLED, tmp_path / "bench")
    assert list(tmp_path.rglob("deck.sp")) == []


@pytest.mark.parametrize("cell, netlist, garbled", GARBLED_CELLS)
def test_bench_with_readable_figures_reaches_its_deck(tmp_path, signoff, decks, cell, netlist, garbled):
    signoff(netlist)
    with pytest.raises(DeckReached):
        bench.run(cell, fixed_copy(tmp_path, garbled), tmp_path / "bench")
    assert decks == ["bench"]


@pytest.mark.parametrize("corner", [None, ""])
def test_bench_without_signoff_corner_fails(tmp_path, signoff, decks, corner):
    signoff("plain_cap.spice", corner)
    with pytest.raises(SalixError, match="SIGNOFF_CORNER must be set"):
        bench.run("capcell", fixed_copy(tmp_path, "0.0017S2778"), tmp_path / "bench")
    assert decks == []


def test_bench_at_another_corner_fails(tmp_path, signoff, decks):
    signoff("plain_cap.spice", "ss_100C_1v60")
    with pytest.raises(SalixError, match="is for tt_025C_1v80, signoff asks for ss_100C_1v60"):
        bench.run("capcell", fixed_copy(tmp_path, "0.0017S2778"), tmp_path / "bench")
    assert decks == []


def test_bench_main_reports_a_garbled_figure(tmp_path, monkeypatch, signoff, capsys):
    signoff("plain_cap.spice")
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    assert bench.main(["--cell", "capcell", "--liberty", str(GARBLED)]) == 1
    assert re.search(not_a_number(GARBLED, "0.0017S2778"), capsys.readouterr().err)
    assert list(tmp_path.rglob("deck.sp")) == []
