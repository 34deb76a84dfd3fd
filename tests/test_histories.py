import os
import re
import subprocess
from string import Template
from types import SimpleNamespace

import pytest

from conftest import CASES
from salix.errors import SalixError, SimulationError
from salix.pincap import histories
from salix.pincap.arcs import arcs as cell_arcs
from salix.pincap.decks import make_deck
from salix.pincap.histories import Row, compare, worst, write
from salix.pincap.midpoints import share
from salix.pincap.tables import SETTLE_AT_GREATEST_LOAD_S, SETTLE_S, OwnLoad, TableError, delay_run, timing_values
from salix.spice.runner import Run, Runner

PS = 1e-12
FF = 1e-15
NS = 1e-9


def row(op, prior, case="A1 fall, A0=0 S=1", slew=0.1 * NS, load=1 * FF, quantity="transition"):
    return Row("mux2i_1", "A1_Y_negative", "rise", quantity, case, slew, load, op, prior)


@pytest.fixture
def version(monkeypatch):
    monkeypatch.setattr(histories, "ngspice_version", lambda: "ngspice-test")


# the largest difference

@pytest.mark.parametrize("order", [0, 1])
def test_report_keeps_the_largest_difference(tmp_path, version, order):
    rows = [row(100 * PS, 103 * PS, case="A1 fall, A0=0 S=1", slew=0.01 * NS),
            row(80 * PS, 85 * PS, case="A1 fall, A0=1 S=1", slew=1.5 * NS),
            row(100 * PS, 102.5 * PS, quantity="delay")]
    report = tmp_path / "histories.md"
    largest = write(rows if order == 0 else rows[::-1], report, "tt", "salix histories --corner tt")
    assert largest == pytest.approx(1.25)
    text = report.read_text()
    assert ("| mux2i_1 | A1_Y_negative | rise | transition | 1.250 | A1 fall, A0=1 S=1 | 1.5 | 0.001 | 80.00 | 85.00 "
            "| 2 |") in text
    assert "| mux2i_1 | A1_Y_negative | rise | delay | 0.500 |" in text
    assert "Made by `salix histories --corner tt` with ngspice-test" in text
    findings = text.split("## Findings of the library")[1]
    assert "- mux2i_1 A1_Y_negative rise transition: share 1.250" in findings
    assert "delay" not in findings


@pytest.mark.parametrize("order", [0, 1])
def test_largest_difference_either_way_round(order):
    # a prior edge that makes the edge faster counts as much as one that makes it slower
    rows = [row(100 * PS, 93 * PS, case="A1 fall, A0=0 S=1"), row(100 * PS, 106 * PS, case="A1 fall, A0=1 S=1")]
    found, counts = worst(rows if order == 0 else rows[::-1])
    chosen = found["mux2i_1", "A1_Y_negative", "rise", "transition"]
    assert chosen.case == "A1 fall, A0=0 S=1"
    assert chosen.share == pytest.approx(1.4)
    assert counts["mux2i_1", "A1_Y_negative", "rise", "transition"] == 2


@pytest.mark.parametrize("op, prior, inside", [
    (100 * PS, 104.9 * PS, True), (100 * PS, 105.1 * PS, False),
    (100 * PS, 95.1 * PS, True), (100 * PS, 94.9 * PS, False),
    (10 * PS, 11.9 * PS, True), (10 * PS, 12.1 * PS, False),
    (10 * PS, 8.1 * PS, True), (10 * PS, 7.9 * PS, False),
])
def test_share_against_five_percent_and_the_floor(tmp_path, version, op, prior, inside):
    assert (row(op, prior).share <= 1) is inside
    assert row(op, prior).share == share(prior, op)
    write([row(op, prior)], tmp_path / "histories.md", "tt", "salix histories")
    findings = (tmp_path / "histories.md").read_text().split("## Findings of the library")[1]
    assert ("No table passes 1" in findings) is inside


def test_report_names_what_was_left_out(tmp_path, version):
    report = tmp_path / "histories.md"
    write([row(100 * PS, 101 * PS)], report, "tt", "salix histories",
          [("ebufn_4", "TE_B_Z_three_state_enable", "three_state_enable"),
           ("ebufn_4", "TE_B_Z_three_state_disable", "three_state_disable")],
          {"processes": 3, "transients": 20, "cached_runs": 0}, 12.4)
    text = report.read_text()
    assert "Not run: ebufn_4 TE_B_Z_three_state_disable, ebufn_4 TE_B_Z_three_state_enable." in text
    assert "It simulated 20 transients in 3 ngspice processes, took 0 runs from the cache and ran for 12 s." in text


def test_report_of_nothing_fails(tmp_path, version):
    with pytest.raises(SalixError, match="compared nothing"):
        write([], tmp_path / "histories.md", "tt", "salix histories")
    assert not (tmp_path / "histories.md").exists()


# garbled runs

def inverter_arc(cell):
    return cell_arcs(cell)[0]


def pair(corner, cell, slew=0.1 * NS, load=2 * FF):
    arc = inverter_arc(cell)
    keys, runs = [], []
    for history in ("op", "prior_edge"):
        keys.append((0, slew, load, history))
        runs.append(delay_run(cell, corner, arc, arc.cases[0], slew, load, 20 * FF, history))
    return arc, keys, runs


def good(run):
    return {"t_out": run.t_in + 30 * PS, "t_low": run.t_in + 10 * PS, "t_high": run.t_in + 50 * PS}


def test_paired_runs_give_one_row_per_quantity(corner, inverter_cell):
    arc, keys, runs = pair(corner, inverter_cell("inv"))
    rows = compare("inv", arc, keys, runs, [good(run) for run in runs], corner)
    assert [(found.quantity, found.op / PS, found.prior / PS) for found in rows] == [
        ("delay", pytest.approx(30), pytest.approx(30)), ("transition", pytest.approx(40), pytest.approx(40))]


@pytest.mark.parametrize("garble, message", [
    (lambda results: results[:1], "1 run results for 2 runs"),
    (lambda results: results + results[:1], "3 run results for 2 runs"),
    (lambda results: [results[0], {key: value for key, value in results[1].items() if key != "t_low"}],
     "gave t_low=None"),
    (lambda results: [results[0], dict(results[1], t_out="1e-9")], "gave t_out='1e-9'"),
    (lambda results: [dict(results[0], t_high=float("nan")), results[1]], "gave t_high=nan"),
    (lambda results: [results[0], None], "gave no result"),
])
def test_garbled_results_fail(corner, inverter_cell, garble, message):
    arc, keys, runs = pair(corner, inverter_cell("inv"))
    with pytest.raises(SalixError, match=re.escape(message)):
        compare("inv", arc, keys, runs, garble([good(run) for run in runs]), corner)


def test_a_run_without_its_other_history_fails(corner, inverter_cell):
    arc, keys, runs = pair(corner, inverter_cell("inv"))
    with pytest.raises(SalixError, match="no prior-edge run"):
        compare("inv", arc, keys[:1], runs[:1], [good(runs[0])], corner)
    with pytest.raises(SalixError, match="1 prior-edge runs for 0 op runs"):
        compare("inv", arc, keys[1:], runs[1:], [good(runs[1])], corner)


# prior-edge runs

def test_prior_edge_run_moves_its_edge_and_measures(corner, inverter_cell):
    arc, keys, (op, prior) = pair(corner, inverter_cell("inv"))
    ramp = op.params["ramp"]
    settle = op.stop - op.params["tstart"] - ramp
    assert prior.params["tpre"] == op.params["tstart"]
    assert prior.params["pre"] == ramp
    assert prior.params["tstart"] == pytest.approx(op.params["tstart"] + ramp + settle)
    assert prior.t_in - op.t_in == pytest.approx(ramp + settle)
    assert prior.stop - op.stop == pytest.approx(ramp + settle)
    assert prior.params["vp_A"] == op.params["v1_A"]
    after = f"td={prior.params['tstart']:.6g}"
    assert [line for line in prior.measures if " when v(y)=" in line and line.endswith(after)]
    assert len([line for line in prior.measures if " when v(y)=" in line]) == 3
    assert not [line for line in op.measures if "td=" in line or "echo_prior" in line]
    assert set(prior.echo) - set(op.echo) == {"echo_prior", "echo_settled"}


def test_three_state_output_starts_where_the_prior_edge_begins(corner, three_state_cell):
    # the driven output sits at the end level of the measured edge before the prior edge, and .ic must agree
    arc = next(arc for arc in cell_arcs(three_state_cell) if arc.timing_type == "combinational")
    for case in arc.cases:
        own = OwnLoad(0.3 * FF, 0.4 * FF, 0.5 * FF)
        op, prior = (delay_run(three_state_cell, corner, arc, case, 0.1 * NS, 1 * FF, 10 * FF, history, own=own)
                     for history in ("op", "prior_edge"))
        assert op.params["ic_Z"] == case.start * corner.vdd
        assert prior.params["ic_Z"] == case.end * corner.vdd


def test_three_state_arcs_have_no_prior_edge(corner, three_state_cell):
    arc = next(arc for arc in cell_arcs(three_state_cell) if arc.timing_type == "three_state_enable")
    with pytest.raises(TableError, match="no prior-edge history"):
        delay_run(three_state_cell, corner, arc, arc.cases[0], 0.1 * NS, 1 * FF, 10 * FF, "prior_edge")
    with pytest.raises(TableError, match="no history dc"):
        delay_run(three_state_cell, corner, arc, arc.cases[0], 0.1 * NS, 1 * FF, 10 * FF, "dc")


def test_plan_leaves_out_three_state_arcs(corner, three_state_cell):
    grid = {"slew_s": [10 * PS, 100 * PS, 1000 * PS], "load_f": [1 * FF, 4 * FF, 16 * FF],
            "own": {"Z": OwnLoad(0.3 * FF, 0.4 * FF, 1 * FF)}}
    jobs, left_out = histories.plan(three_state_cell, corner, grid)
    assert {arc.timing_type for arc in left_out} == {"three_state_enable", "three_state_disable"}
    assert {arc.timing_type for arc, _, _ in jobs} == {"combinational"}
    for arc, keys, runs in jobs:
        assert len(keys) == len(runs) == len(arc.cases) * 5 * 2


@pytest.mark.ngspice
def test_prior_edge_is_made_and_the_second_edge_measured(tmp_path, corner, inverter_cell):
    cell = inverter_cell("slowcell")
    arc = inverter_arc(cell)
    keys, runs = [], []
    for number, load, history in [(number, load, history) for number in range(len(arc.cases))
                                  for load in (2 * FF, 20 * FF) for history in ("op", "prior_edge")]:
        keys.append((number, 10 * PS, load, history))
        runs.append(delay_run(cell, corner, arc, arc.cases[number], 10 * PS, load, 20 * FF, history))
    deck = make_deck("histories", tmp_path / "run", cell, corner, None, None, runs,
                     preamble=f'.include "{CASES / "spice" / "slow_inverter.spice"}"')
    results = Runner(tmp_path, cache=False).run(deck)

    # the runner checks every echo, so the related pin sat at its other level before the prior edge
    for run, result in zip(runs, results, strict=True):
        if "echo_prior" in run.echo:
            assert run.echo["echo_prior"][0] == run.params["v1_A"]
            assert result["t_low"] > run.params["tstart"] > run.params["tpre"] + run.params["pre"]
            assert result["t_out"] > run.t_in
    # a linear cell has no history, so the second edge of a prior-edge run is the edge of the operating point
    rows = compare("slowcell", arc, keys, runs, results, corner)
    assert len(rows) == 2 * 2 * len(arc.cases)
    for found in rows:
        assert found.prior == pytest.approx(found.op, rel=0.01), found
    # 10 kOhm into 20 fF after a 10 ps ramp: ln 2 times RC to the midpoint, ln 4 times RC from 20% to 80%
    expected = {"delay": 138.6, "transition": 277.3}
    for found in rows:
        if found.load == 20 * FF:
            assert found.prior / PS == pytest.approx(expected[found.quantity], rel=0.02), found


@pytest.mark.ngspice
def test_a_run_that_misses_its_prior_edge_fails(tmp_path, corner, inverter_cell):
    cell = inverter_cell("slowcell")
    arc = inverter_arc(cell)
    run = delay_run(cell, corner, arc, arc.cases[0], 0.1 * NS, 2 * FF, 20 * FF, "prior_edge")
    run.params["vp_A"] = run.params["v0_A"]
    deck = make_deck("histories", tmp_path / "run", cell, corner, None, None, [run],
                     preamble=f'.include "{CASES / "spice" / "slow_inverter.spice"}"')
    with pytest.raises(SimulationError, match="echo_prior echoed"):
        Runner(tmp_path, cache=False).run(deck)


# the prior-edge run against a deck written apart

SLEW_NS, LOAD_FF = 0.0919, 1.01


def direct_values(build, folder, greatest_ff):
    corner = build.corner
    netlist = build.kit.spice()
    found = re.search(r"(?im)^\.subckt\s+sky130_fd_sc_hd__mux2i_1\s+(.*)$", netlist.read_text())
    ports = [word for word in found[1].split() if "=" not in word]
    ramp = SLEW_NS * corner.slew_derate / (corner.slew_upper["fall"] - corner.slew_lower["fall"])
    # the same gap after the prior edge as the salix run leaves
    settle = (SETTLE_S + SETTLE_AT_GREATEST_LOAD_S * LOAD_FF / greatest_ff) / NS
    prior_end = 0.05 + ramp
    start = prior_end + settle
    deck = Template((CASES / "spice" / "mux2i_prior_edge.sp").read_text()).substitute(
        models=build.kit.models(), section=corner.section, netlist=netlist, temp=f"{corner.temp:g}",
        vdd=f"{corner.vdd:g}", ports=" ".join(ports), prior_end=f"{prior_end:.6g}", start=f"{start:.6g}",
        end=f"{start + ramp:.6g}", stop=f"{start + ramp + settle:.6g}", load=f"{LOAD_FF:g}",
        input_half=f"{corner.vdd * corner.input_threshold['fall']:.6g}",
        half=f"{corner.vdd * corner.output_threshold['rise']:.6g}",
        low=f"{corner.vdd * corner.slew_lower['rise']:.6g}", high=f"{corner.vdd * corner.slew_upper['rise']:.6g}",
        derate=f"{corner.slew_derate:g}")
    folder.mkdir()
    (folder / "check.sp").write_text(deck)
    (folder / ".spiceinit").write_text("set ngbehavior=hsa\nset num_threads=1\n")
    done = subprocess.run(["ngspice", "-b", "check.sp"], cwd=folder, capture_output=True, text=True,
                          env=dict(os.environ, SPICE_USERINIT_DIR=str(folder)), timeout=600)
    assert done.returncode == 0, done.stdout[-2000:]
    values = dict(re.findall(r"(?m)^(y_before|delay|transition)\s*=\s*(\S+)", done.stdout))
    assert set(values) == {"y_before", "delay", "transition"}, done.stdout[-2000:]
    # Y must have fallen after the prior rise of A1 before A1 falls again
    assert float(values["y_before"]) < 0.01 * corner.vdd
    return start * NS, float(values["delay"]), float(values["transition"])


@pytest.mark.kit
@pytest.mark.ngspice
def test_prior_edge_delay_against_a_second_simulation(tmp_path):
    from salix.pincap.build import Build
    build = Build("tt_025C_1v80", ["mux2i_1"], build=tmp_path, netlist="plain")
    cell = build.cell("mux2i_1")
    greatest = max(build.grid("mux2i_1")["load_f"])
    arc = next(arc for arc in cell_arcs(cell) if arc.name == "A1_Y_negative")
    case = next(case for case in arc.cases if case.state == {"A0": 0, "S": 1} and case.input_edge == "fall")
    runs = [delay_run(cell, build.corner, arc, case, SLEW_NS * NS, LOAD_FF * FF, greatest, history)
            for history in ("op", "prior_edge")]
    deck = make_deck("histories", tmp_path / "salix", cell, build.corner, build.kit,
                     build.subcircuits[cell.name].text(), runs)
    results = Runner(tmp_path, cache=False).run(deck)
    (op_delay, op_transition), (delay, transition) = (timing_values(run, result, build.corner)
                                                      for run, result in zip(runs, results))
    start, direct_delay, direct_transition = direct_values(build, tmp_path / "direct", greatest / FF)
    print(f"mux2i_1 A1 fall, A0=0 S=1, {SLEW_NS} ns, {LOAD_FF} fF: op {op_delay / PS:.2f} ps, "
          f"{op_transition / PS:.2f} ps; prior edge {delay / PS:.2f} ps, {transition / PS:.2f} ps; "
          f"separate deck {direct_delay / PS:.2f} ps, {direct_transition / PS:.2f} ps")
    assert runs[1].params["tstart"] == pytest.approx(start, rel=1e-6)
    assert share(delay, direct_delay) <= 0.1
    assert share(transition, direct_transition) <= 0.1
