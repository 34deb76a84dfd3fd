import math
import re
from pathlib import Path

import pytest

from conftest import CASES, DeckReached
from salix.errors import SalixError
from salix.kit import kit, model_section
from salix.liberty.errors import LibertyError
from salix.liberty.function import Function
from salix.liberty.header import read_header
from salix.liberty.parser import parse_file
from salix.pincap import bench, three_state_bench
from salix.pincap.bench import ports_of
from salix.pincap.cells import Cell, Output, cell_from_liberty
from salix.pincap.corner import corner_from_header
from salix.pincap.three_state_bench import Point, error_share, make_deck, make_run, sides, worst
from salix.spice.runner import Runner

PS, FF = 1e-12, 1e-15
TRIBUF = CASES / "bench" / "tribuf.lib"
ROOT = Path(__file__).parents[1]
BUILT_LIBRARY = ROOT / "build" / "lib" / "salix_pincap_lib_tt_025C_1v80.lib"
BUILT_NETLIST = ROOT / "build" / "magic" / "sky130_fd_sc_hd__ebufn_4.spice"
EBUFN = "sky130_fd_sc_hd__ebufn_4"

# the made-up cell of tribuf.spice and tribuf.lib
CONDUCTANCE = {"rise": 1e-4, "fall": 1 / 6e3}
NETLIST_OWN_F = 2 * FF
WRITTEN_OWN_F = {"rise": 2 * FF, "fall": 3 * FF}


def crossing(shape, share, stop):
    low, high = 0.0, stop
    for _ in range(200):
        middle = 0.5 * (low + high)
        low, high = (middle, high) if shape(middle) < share else (low, middle)
    return 0.5 * (low + high)


def closed_form(timing_type, edge, slew_s, index_f):
    """Delay and transition of tribuf, with 20% and 80% slew thresholds and 50% delay thresholds."""
    ramp = slew_s / 0.6
    if timing_type == "three_state_disable":
        # the drive falls linearly with EN_B, so the current reaches 10% when EN_B reaches 90%
        return 0.4 * ramp, None
    total = index_f - WRITTEN_OWN_F[edge] + NETLIST_OWN_F
    conductance = CONDUCTANCE[edge]
    tau = total / conductance
    if timing_type == "combinational":
        def shape(t):
            if t <= ramp:
                return (t - tau * (1 - math.exp(-t / tau))) / ramp
            return 1 - tau / ramp * math.expm1(ramp / tau) * math.exp(-t / tau)
    else:
        def shape(t):
            if t <= ramp:
                return 1 - math.exp(-t * t / (2 * tau * ramp))
            return 1 - math.exp(-ramp / (2 * tau) - (t - ramp) / tau)
    stop = ramp + 100 * tau
    low, middle, high = (crossing(shape, share, stop) for share in (0.2, 0.5, 0.8))
    return middle - 0.5 * ramp, high - low


@pytest.fixture
def signoff(monkeypatch):
    def setup(netlist=CASES / "bench" / "tribuf.spice"):
        monkeypatch.setenv("SIGNOFF_HEADER", str(CASES / "bench" / "ideal_header.spice"))
        monkeypatch.setenv("SIGNOFF_NETLIST", str(netlist))
        monkeypatch.setenv("SIGNOFF_CORNER", "tt_025C_1v80")
    return setup



def edited(folder, old, new, name="edited.lib"):
    text = TRIBUF.read_text()
    assert old in text
    path = folder / name
    path.write_text(text.replace(old, new))
    return path


def line_of(path, text):
    return next(number for number, row in enumerate(path.read_text().splitlines(), 1) if text in row)


def tribuf_plan(liberty=TRIBUF):
    library = parse_file(liberty)
    group = library.group("cell", "tribuf")
    header = read_header(library, str(liberty))
    cell = cell_from_liberty(group, ports_of(CASES / "bench" / "tribuf.spice", "tribuf"))
    return three_state_bench.plan(library, group, cell, header, str(liberty))


def point(share, table="A to Z combinational cell_rise"):
    return Point(table, "cell_rise", "Z", "A", "combinational", [], 100 * PS, 5 * FF, 3 * FF,
                 (100 + 5 * share) * PS, 100 * PS)


# shares

@pytest.mark.parametrize("ngspice_ps, inside_ps, past_ps", [
    (100.0, 104.99, 105.01),   # 5% of 100 ps
    (-100.0, -95.01, -94.99),
    (20.0, 21.99, 22.01),      # the 2 ps floor, above 5% of 20 ps
    (0.0, 1.99, 2.01),
])
def test_share_on_each_side_of_the_allowance(ngspice_ps, inside_ps, past_ps):
    assert error_share(inside_ps * PS, ngspice_ps * PS) < 1 < error_share(past_ps * PS, ngspice_ps * PS)
    mirrored = 2 * ngspice_ps - inside_ps
    assert error_share(mirrored * PS, ngspice_ps * PS) < 1


@pytest.mark.parametrize("order", [0, 1])
def test_worst_point_whatever_the_order(order):
    points = [point(0.4, "A to Z combinational cell_fall"), point(1.3, "TE_B to Z three_state_enable cell_rise")]
    if order:
        points.reverse()
    assert worst(points).table == "TE_B to Z three_state_enable cell_rise"
    assert worst(points).share == pytest.approx(1.3)


def expected_value(found):
    delay, transition = closed_form(found.timing_type, found.edge, found.slew_s, found.index_f)
    return delay if found.kind.startswith("cell_") else transition


def test_tribuf_tables_hold_the_closed_form():
    points = tribuf_plan()
    assert len(points) == 28
    for found in points:
        assert error_share(found.table_s, expected_value(found)) < 0.6, found.describe()
    on_grid = [found for found in points if math.isclose(found.slew_s, 100 * PS)
               and (found.index_f is None or math.isclose(found.index_f, 3.5 * FF))]
    assert len(on_grid) == 10
    for found in on_grid:
        assert found.table_s == pytest.approx(expected_value(found), abs=1e-4 * PS), found.describe()


# side states

def test_each_table_takes_its_slowest_side_state(monkeypatch, corner, tmp_path):
    cell = Cell("xortri", ["A", "B", "EN_B", "VGND", "VNB", "VPB", "VPWR", "Z"], ["A", "B", "EN_B"],
                [Output("Z", Function("A^B"), Function("EN_B"))])
    states = sides(cell, cell.output("Z"), "A", "combinational", "rise")
    assert sorted((dict(side.state)["B"], side.input_edge) for side in states) == [(0, "rise"), (1, "fall")]
    assert len(sides(cell, cell.output("Z"), "A", "combinational", "rise", "positive_unate")) == 1
    assert sides(cell, cell.output("Z"), "EN_B", "combinational", "rise") == []

    # B low gives the longer transition and B high the longer delay
    def fake(runner, deck):
        results = []
        for run in deck.runs:
            slow = run.params["v0_b"] > 0
            results.append({"t_in": 100 * PS, "t_out": (140 if slow else 130) * PS, "t_low": 120 * PS,
                            "t_high": (140 if slow else 170) * PS})
        return results

    monkeypatch.setattr(Runner, "run", fake)
    points = [Point(f"A to Z combinational {kind}", kind, "Z", "A", "combinational", states, 100 * PS, 5 * FF,
                    3 * FF, 0.0) for kind in ("cell_rise", "rise_transition")]
    three_state_bench.simulate(points, cell, corner, tmp_path / "h.spice", tmp_path / "n.spice", tmp_path)
    assert [found.ngspice_s for found in points] == [pytest.approx(40 * PS), pytest.approx(50 * PS)]


# external load

def test_external_load_is_the_index_less_the_own_capacitance_of_the_edge(corner):
    points = [found for found in tribuf_plan() if found.index_f is not None]
    assert {found.edge for found in points} == {"rise", "fall"}
    for found in points:
        assert found.external_f == pytest.approx(found.index_f - WRITTEN_OWN_F[found.edge], abs=1e-9 * FF)
    cell = Cell("tribuf", ["A", "EN_B", "VGND", "VNB", "VPB", "VPWR", "Z"], ["A", "EN_B"],
                [Output("Z", Function("A"), Function("EN_B"))])
    fall = next(found for found in points if found.edge == "fall")
    run = make_run(cell, corner, cell.output("Z"), fall.pin, fall.sides[0], fall.slew_s, fall.external_f)
    assert run.params["cl_z"] == run.echo["echo_load"][0] == fall.external_f


def test_an_index_below_the_own_capacitance_is_refused(tmp_path, signoff, decks):
    signoff()
    liberty = edited(tmp_path, 'index_2 ("0.0035,', 'index_2 ("0.0025,')
    message = r"A to Z combinational cell_fall at slew 100 ps, index 2\.5 fF: .* -0\.5 fF, below zero"
    with pytest.raises(SalixError, match=message):
        three_state_bench.run("tribuf", liberty, tmp_path / "bench")
    assert decks == []


# failures

def test_a_netlist_without_the_cell_fails(tmp_path, signoff, decks):
    signoff(CASES / "spice" / "plain_cap.spice")
    with pytest.raises(SalixError, match="has no subcircuit tribuf"):
        three_state_bench.run("tribuf", TRIBUF, tmp_path / "bench")
    assert decks == []


@pytest.mark.parametrize("edge", ["rise", "fall"])
def test_a_missing_own_capacitance_fails(tmp_path, signoff, decks, edge):
    signoff()
    liberty = edited(tmp_path, f"{edge}_capacitance : 0.00", "capacitance_note : 0.00")
    with pytest.raises(SalixError, match=f"pin Z has no {edge}_capacitance"):
        three_state_bench.run("tribuf", liberty, tmp_path / "bench")
    assert decks == []


@pytest.mark.parametrize("old, new", [
    ("rise_capacitance : 0.002 ;", "rise_capacitance : 0.0O2 ;"),
    ('"0.03055453,', '"0.03O55453,'),
])
def test_a_garbled_number_fails_before_any_deck(tmp_path, signoff, decks, old, new):
    signoff()
    liberty = edited(tmp_path, old, new)
    garbled = re.search(r"0\.\d*O\d+", new)[0]
    with pytest.raises(LibertyError, match=rf"edited\.lib:{line_of(liberty, garbled)}: .*'{garbled}' is not a number"):
        three_state_bench.run("tribuf", liberty, tmp_path / "bench")
    assert decks == []


def test_a_missing_table_fails(tmp_path, signoff, decks):
    signoff()
    liberty = edited(tmp_path, "rise_transition (tribuf_load)", "rise_power (tribuf_load)")
    with pytest.raises(SalixError, match="there is no A to Z combinational rise_transition table"):
        three_state_bench.run("tribuf", liberty, tmp_path / "bench")
    assert decks == []


def test_a_missing_disable_arc_fails(tmp_path, signoff, decks):
    signoff()
    text = TRIBUF.read_text()
    arc = re.search(r"(?ms)^ +timing \(\) \{\n(?:(?! +timing \().)*?three_state_disable.*?^            \}\n", text)[0]
    liberty = tmp_path / "edited.lib"
    liberty.write_text(text.replace(arc, ""))
    with pytest.raises(SalixError, match="has no three_state_disable tables from EN_B"):
        three_state_bench.run("tribuf", liberty, tmp_path / "bench")
    assert decks == []


@pytest.mark.parametrize("damage, message", [("fewer", "gave 11 results for 12 runs"), ("measure", "gave no t_out")])
def test_a_missing_run_result_fails(monkeypatch, tmp_path, signoff, damage, message):
    signoff()

    def short(runner, deck):
        results = [{"t_in": 1e-10, "t_out": 1.2e-10, "t_low": 1.1e-10, "t_high": 1.3e-10, "i_start": 1e-4}
                   for _ in deck.runs]
        if damage == "fewer":
            return results[:-1]
        del results[-1]["t_out"]
        return results

    monkeypatch.setattr(Runner, "run", short)
    with pytest.raises(SalixError, match=message):
        three_state_bench.run("tribuf", TRIBUF, tmp_path / "bench")


def test_a_library_at_another_corner_fails(tmp_path, signoff, decks, monkeypatch):
    signoff()
    monkeypatch.setenv("SIGNOFF_CORNER", "ss_100C_1v60")
    with pytest.raises(SalixError, match="is for tt_025C_1v80, signoff asks for ss_100C_1v60"):
        three_state_bench.run("tribuf", TRIBUF, tmp_path / "bench")
    assert decks == []


def test_a_cell_without_three_state_output_gives_no_figure(tmp_path, decks):
    assert three_state_bench.run("known", CASES / "bench" / "known_errors.lib", tmp_path) is None
    assert decks == []


# ngspice on the made-up cell

@pytest.mark.ngspice
def test_tribuf_runs_against_its_closed_form(tmp_path, corner):
    netlist = CASES / "bench" / "tribuf.spice"
    cell = cell_from_liberty(parse_file(TRIBUF).group("cell", "tribuf"), ports_of(netlist, "tribuf"))
    points = three_state_bench.simulate(tribuf_plan(), cell, corner, CASES / "bench" / "ideal_header.spice", netlist,
                                        tmp_path)
    for found in points:
        assert found.ngspice_s == pytest.approx(expected_value(found), abs=0.02 * PS), found.describe()


@pytest.mark.ngspice
def test_tribuf_bench_reports_every_point(tmp_path, signoff):
    signoff()
    share = three_state_bench.run("tribuf", TRIBUF, tmp_path / "bench")
    assert 0.3 < share < 1
    report = (tmp_path / "bench" / "three_state.md").read_text()
    assert len(re.findall(r"(?m)^\| (A|EN_B) to Z ", report)) == 28
    assert f"share {share:.3f}." in report


@pytest.mark.ngspice
def test_swapped_own_capacitances_fail(tmp_path, signoff):
    signoff()
    liberty = edited(tmp_path, "rise_capacitance : 0.002 ;\n            fall_capacitance : 0.003 ;",
                     "rise_capacitance : 0.003 ;\n            fall_capacitance : 0.002 ;")
    assert three_state_bench.run("tribuf", liberty, tmp_path / "bench") > 1


@pytest.mark.ngspice
def test_a_run_without_an_output_edge_fails(tmp_path, signoff):
    stuck = tmp_path / "stuck.spice"
    stuck.write_text((CASES / "bench" / "tribuf.spice").read_text().replace("(1 - v(EN_B", "0 * (1 - v(EN_B"))
    signoff(stuck)
    with pytest.raises(SalixError, match="deck .*z_load"):
        three_state_bench.run("tribuf", TRIBUF, tmp_path / "bench")


@pytest.mark.ngspice
def test_bench_main_prints_the_figure_after_the_capacitance(tmp_path, monkeypatch, signoff, capsys):
    signoff()
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    monkeypatch.setattr(bench, "run", lambda cell, liberty, folder: [("A", "capacitance", FF, FF, 0.25)])
    assert bench.main(["--cell", "tribuf", "--liberty", str(TRIBUF)]) == 0
    lines = capsys.readouterr().out.splitlines()
    assert lines[0] == "cap_error_share = 0.25"
    assert re.fullmatch(r"three_state_table_share = 0\.\d+", lines[1])
    assert (tmp_path / "salix" / "three_state.md").is_file()


def test_bench_main_without_three_state_output_prints_no_figure(tmp_path, monkeypatch, signoff, decks, capsys):
    signoff()
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    monkeypatch.setattr(bench, "run", lambda cell, liberty, folder: [("P1", "capacitance", FF, FF, 0.25)])
    assert bench.main(["--cell", "known", "--liberty", str(CASES / "bench" / "known_errors.lib")]) == 0
    assert capsys.readouterr().out.splitlines() == ["cap_error_share = 0.25"]


def test_bench_main_reports_a_failed_check_on_one_line(tmp_path, monkeypatch, signoff, decks, capsys):
    signoff(CASES / "spice" / "plain_cap.spice")
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    monkeypatch.setattr(bench, "run", lambda cell, liberty, folder: [("A", "capacitance", FF, FF, 0.25)])
    assert bench.main(["--cell", "tribuf", "--liberty", str(TRIBUF)]) == 1
    captured = capsys.readouterr()
    assert captured.out == ""
    assert re.fullmatch(r"bench: \S+ has no subcircuit tribuf\n", captured.err)


# the built library

def ebufn_delays(tmp_path):
    """Per A to Z delay table, its value at the middle slew and smallest index, its slope over the first load
    interval, its own capacitance, and the delays of runs into the index less either own capacitance and into
    the index itself."""
    for path in (BUILT_LIBRARY, BUILT_NETLIST):
        assert path.is_file(), f"{path} is missing"
    library = parse_file(BUILT_LIBRARY)
    header = read_header(library, str(BUILT_LIBRARY))
    corner = corner_from_header(header)
    group = library.group("cell", EBUFN)
    cell = cell_from_liberty(group, ports_of(BUILT_NETLIST, EBUFN))
    output = cell.output("Z")
    own = three_state_bench.own_capacitance(group.group("pin", "Z"), header.capacitance_unit_f, str(BUILT_LIBRARY))
    timing = next(found for found in group.group("pin", "Z").groups("timing") if found.get("related_pin") == "A")
    models = tmp_path / "header.spice"
    models.write_text(f'.lib "{kit().models()}" {model_section(corner.process)}\n.temp {corner.temp:g}\n')

    cases, labels, runs = {}, [], []
    for kind, edge, other in (("cell_rise", "rise", "fall"), ("cell_fall", "fall", "rise")):
        table = three_state_bench.read_table(library, timing, kind, f"A to Z {kind}", str(BUILT_LIBRARY))
        row = len(table.axis_1) // 2
        slew_s = table.axis_1[row] * header.time_unit_s
        index_f = table.axis_2[0] * header.capacitance_unit_f
        slope = ((table.rows[row][1] - table.rows[row][0]) * header.time_unit_s
                 / ((table.axis_2[1] - table.axis_2[0]) * header.capacitance_unit_f))
        cases[kind] = {"table": table.rows[row][0] * header.time_unit_s, "slope": slope, "own": own[edge]}
        loads = {"own edge": index_f - own[edge], "other edge": index_f - own[other], "index": index_f}
        for side in sides(cell, output, "A", "combinational", edge, timing.get("timing_sense")):
            for label, load in loads.items():
                labels.append((kind, label))
                runs.append(make_run(cell, corner, output, "A", side, slew_s, load))
    deck = make_deck(cell, corner, output, "load", runs, models, BUILT_NETLIST, tmp_path / "deck")
    for (kind, label), result in zip(labels, Runner(tmp_path, workers=1, cache=False).run(deck), strict=True):
        delay = result["t_out"] - result["t_in"]
        cases[kind][label] = max(delay, cases[kind].get(label, delay))
    return cases


@pytest.mark.built
@pytest.mark.kit
@pytest.mark.ngspice
def test_built_tables_take_the_own_capacitance_of_their_edge(tmp_path):
    for kind, case in ebufn_delays(tmp_path).items():
        added = case["slope"] * case["own"]
        print(f"{kind}: " + ", ".join(f"{label} {value / PS:.3f} ps" for label, value in case.items()
                                      if label not in ("slope", "own")) + f", slope times own {added / PS:.3f} ps")
        assert three_state_bench.error_share(case["table"], case["own edge"]) < 0.1, kind
        assert abs(case["table"] - case["own edge"]) < abs(case["table"] - case["other edge"]), kind
        assert 0.5 * added <= case["index"] - case["table"] <= 2 * added, kind
