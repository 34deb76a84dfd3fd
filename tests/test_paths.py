import re
import shutil
from dataclasses import replace
from pathlib import Path

import pytest

from conftest import CASES
from salix import cli
from salix import paths
from salix.liberty.header import read_header
from salix.liberty.parser import parse_file
from salix.paths import (Constraints, NamedPath, PathError, Row, Simulated, check_lookups, check_readback, check_timed,
                         gate, library_cells, net_figures, read_constraints, read_design, read_report, read_verilog,
                         route, sensitise, slowest)
from salix.spice.runner import Deck, Run, Runner

ROOT = Path(__file__).resolve().parent.parent
LIBRARY = ROOT / "libs" / "salix_pincap_lib_tt_025C_1v80.lib"
CASE = CASES / "paths"
NS = 1e-9


@pytest.fixture(scope="module")
def library():
    return parse_file(LIBRARY)


@pytest.fixture(scope="module")
def design():
    return read_design()


@pytest.fixture(scope="module")
def design_cells(design, library):
    return library_cells(library, str(LIBRARY), design.netlist)


def constraints(netlist, case=None):
    return Constraints(NS, 1e-12, dict(case or {}), {port: 0.1 * NS for port in netlist.inputs},
                       {port: 10e-15 for port in netlist.outputs})


def other(edge):
    return "rise" if edge == "fall" else "fall"


def plan_for(netlist, cells, case, start="start", end="out", edge="rise", limit=paths.MAX_STATES):
    path = NamedPath("case", start, end, [edge])
    return sensitise(netlist, cells, constraints(netlist, case), path, edge, route(netlist, cells, path), limit)


# gate

def row(error, name="case"):
    return Row(name, "rise", "fall", sta=NS * (1 + error), ngspice=NS)


@pytest.mark.parametrize("error", [0.1001, -0.1001])
def test_a_path_just_past_ten_percent_fails(error):
    worst, misses = gate([row(error)])
    assert misses == [worst]


@pytest.mark.parametrize("error", [0.0999, -0.0999])
def test_a_path_just_inside_ten_percent_passes(error):
    assert gate([row(error)])[1] == []


@pytest.mark.parametrize("errors", [(0.03, -0.07), (-0.07, 0.03), (0.07, -0.03), (-0.03, 0.07)])
def test_the_worst_path_is_the_largest_error_of_either_sign(errors):
    rows = [row(error, f"path{number}") for number, error in enumerate(errors)]
    worst, misses = gate(rows)
    assert worst.error == pytest.approx(max(errors, key=abs))
    assert misses == []


def test_no_path_to_compare_fails():
    with pytest.raises(PathError, match="no path"):
        gate([])


def test_a_path_with_no_positive_ngspice_delay_fails():
    with pytest.raises(PathError, match="not positive"):
        gate([Row("case", "rise", "fall", sta=NS, ngspice=0.0)])


@pytest.mark.parametrize("order", [(1.0, 1.2), (1.2, 1.0)])
def test_the_slowest_side_state_is_taken(order):
    found = [Simulated(delay * NS, [], [], {"b": number}) for number, delay in enumerate(order)]
    assert slowest(found).delay == pytest.approx(1.2 * NS)


# OpenSTA report

def report_text():
    return (CASE / "one_path.txt").read_text()


def test_a_whole_report_is_read():
    report = read_report(report_text())
    timed = report.sessions["time"]["chain", "rise"]
    assert report.library == "salix_case"
    assert [stage.instance for stage in timed.stages] == ["u1", "u2"]
    assert timed.stages[1].load == pytest.approx(1e-14)
    assert report.sessions["readback"]["chain", "rise"].stages[0].annotated


@pytest.mark.parametrize("change, message", [
    (lambda text: "", "incomplete"),
    (lambda text: text.split("readback library")[0], "incomplete"),
    (lambda text: text.replace("paths: PASS\n", ""), "no PASS"),
    (lambda text: text.replace("paths: PASS", "paths: FAIL"), "no PASS"),
    (lambda text: text.replace("time: 0 warnings", "time: 1 warnings"), "1 warnings"),
    (lambda text: text.replace("time stage chain rise u2", "time stage chain rise u2 extra"), "cannot read"),
    (lambda text: text.replace("time wire_capacitance 0", "time wire_capacitance 1e-15"), "wire capacitance"),
    (lambda text: text.replace("time wire_capacitance 0\n", ""), "wire capacitance"),
    (lambda text: text.replace("time stage chain rise u1", "time stage select rise u1"), "outside its path"),
    (lambda text: text.replace("2.0000000000000001e-10 5e-11", "2.1e-10 5e-11", 1), "add to"),
    (lambda text: text.replace("time wrote sdf\n", ""), "cannot read"),
    (lambda text: text + "time done\n", "after the verdict"),
    (lambda text: text.replace("readback library salix_case", "readback library other"), "read salix_case and other"),
])
def test_a_missing_or_garbled_report_fails(change, message):
    with pytest.raises(PathError, match=message):
        read_report(change(report_text()))


def test_a_missing_sta_fails(monkeypatch, design):
    monkeypatch.setattr(paths.shutil, "which", lambda name: None)
    with pytest.raises(PathError, match="sta is not on PATH"):
        paths.run_sta(LIBRARY, design, [], Path("unused.sdf"))


@pytest.mark.sta
def test_a_missing_library_fails_before_sta_runs(tmp_path, design):
    with pytest.raises(PathError, match="is missing"):
        paths.run_sta(tmp_path / "nokit.lib", design, [], tmp_path / "out.sdf")


# netlist and constraints

def test_the_design_reads(design):
    assert [path.name for path in design.paths] == ["chain", "select", "enable_high", "enable_low"]
    assert design.constraints.case == {"tie_low": 0, "tie_high": 1}
    assert design.constraints.loads["data_out"] == pytest.approx(50e-15)
    assert design.constraints.slews["data"] == pytest.approx(0.1 * NS)


def test_the_paths_pass_through_every_cell_with_a_select_pin_and_an_enable(design, design_cells):
    plans = paths.plan_paths(design, design_cells)
    cells = {stage.cell for plan in plans for stage in plan.stages}
    assert cells == {instance.cell for instance in design.netlist.instances}
    assert len(cells) == 6
    pins = {(stage.cell.split("__")[1], stage.input) for plan in plans for stage in plan.stages}
    assert ("mux4_2", "S1") in pins and ("ebufn_4", "TE_B") in pins


@pytest.mark.parametrize("change, message", [
    (lambda text: text.replace('netlist = "paths.v"', 'netlist = "nokit.v"'), "nokit.v is missing"),
    (lambda text: "corner = 1\n" + text, "unknown key corner"),
    (lambda text: text.replace('edges = ["fall"]', 'edges = ["fall", "fall"]', 1), "each once"),
    (lambda text: text.replace('name = "select"', 'name = "chain"'), "used twice"),
    (lambda text: text.replace('name = "select"', 'name = "select path"'), "not a plain identifier"),
    (lambda text: text.replace('from = "select"', 'from = "tie_low"'), "which case analysis holds"),
    (lambda text: text.replace('to = "select_out"', 'to = "sum_out"'), "not an output"),
    (lambda text: text.split("[[path]]")[0], "no path"),
    (lambda text: text.replace("[[path]]", "[[path", 1), "paths.toml"),
])
def test_a_garbled_design_fails(tmp_path, change, message):
    source = ROOT / "sta" / "designs"
    for name in ("paths.v", "paths.sdc"):
        shutil.copy(source / name, tmp_path / name)
    (tmp_path / "paths.toml").write_text(change((source / "paths.toml").read_text()))
    with pytest.raises(PathError, match=message):
        read_design(tmp_path / "paths.toml")


def test_a_missing_design_fails(tmp_path):
    with pytest.raises(PathError, match="is missing"):
        read_design(tmp_path / "paths.toml")


@pytest.mark.parametrize("text, message", [
    ("module other (a);\n  input a;\nendmodule\n", "no module case"),
    ("module case (a);\n  input a;\n  assign a = 1;\nendmodule\n", "cannot read"),
    ("module case (a, y);\n  input a;\n  output y;\n  cell u1 (a, y);\nendmodule\n", "is not .PIN"),
    ("module case (a, y);\n  input a;\n  output y;\n  cell u1 (.A(a), .Y(n));\nendmodule\n", "undeclared net n"),
    ("module case (a, A);\n  input a;\n  output A;\nendmodule\n", "differ only in case"),
    ("module case (vpwr);\n  input vpwr;\nendmodule\n", "supply"),
    ("module case (a);\n  input a;\n", "endmodule"),
])
def test_a_garbled_netlist_fails(tmp_path, text, message):
    (tmp_path / "case.v").write_text(text)
    with pytest.raises(PathError, match=message):
        read_verilog(tmp_path / "case.v", "case")


def test_a_missing_netlist_fails(tmp_path):
    with pytest.raises(PathError, match="is missing"):
        read_verilog(tmp_path / "case.v", "case")


@pytest.mark.parametrize("text, message", [
    ("set_case_analysis 0 [get_ports start]\n", "before set_units"),
    ("set_units -time ns -capacitance pF\nset_case_analysis 2 [get_ports start]\n", "0 or 1"),
    ("set_units -time ns -capacitance pF\nset_load 0.01 [get_ports nothing]\n", "no port nothing"),
    ("set_units -time ns -capacitance pF\nset_false_path -from [all_inputs]\n", "cannot read"),
    ("set_units -time ns -capacitance pF\nset_input_transition 0.1 [all_inputs]\n", "no load on out"),
    ("set_units -time ns -capacitance pF\nset_load 0.01 [all_outputs]\n", "no input transition"),
    ("set_units -time ns -capacitance pV\n", "not a unit of F"),
])
def test_garbled_constraints_fail(tmp_path, text, message):
    netlist = read_verilog(CASE / "parity.v", "parity")
    (tmp_path / "case.sdc").write_text(text)
    with pytest.raises(PathError, match=message):
        read_constraints(tmp_path / "case.sdc", netlist)


def test_constraint_values_are_read_in_their_units(tmp_path):
    netlist = read_verilog(CASE / "parity.v", "parity")
    (tmp_path / "case.sdc").write_text("set_units -time ps -capacitance fF\nset_case_analysis 1 [get_ports {b c}]\n"
                                       "set_input_transition 80 [all_inputs]\nset_load 12 [get_ports out]\n")
    found = read_constraints(tmp_path / "case.sdc", netlist)
    assert found.case == {"b": 1, "c": 1}
    assert found.slews["start"] == pytest.approx(80e-12)
    assert found.loads["out"] == pytest.approx(12e-15)


# sensitising side states

def test_free_side_inputs_are_enumerated_and_only_sensitising_states_kept(library):
    netlist = read_verilog(CASE / "wide.v", "wide")
    cells = library_cells(library, str(LIBRARY), netlist)
    plan = plan_for(netlist, cells, {"a2": 1, "a3": 1, "b1": 0, "c1": 0, "other_a0": 0})
    assert plan.free == ["other_a1"]
    assert [state["other_a1"] for state in plan.states] == [1]
    assert plan.edges == ["fall", "rise"]


def test_free_states_up_to_the_limit_are_taken(library):
    netlist = read_verilog(CASE / "wide.v", "wide")
    cells = library_cells(library, str(LIBRARY), netlist)
    plan = plan_for(netlist, cells, {"other_a0": 0, "other_a1": 1}, limit=16)
    assert len(plan.free) == 4
    assert len(plan.states) == 1


def test_free_states_just_past_the_limit_fail(library):
    netlist = read_verilog(CASE / "wide.v", "wide")
    cells = library_cells(library, str(LIBRARY), netlist)
    with pytest.raises(PathError, match="16 states, more than the limit of 15"):
        plan_for(netlist, cells, {"other_a0": 0, "other_a1": 1}, limit=15)


def test_free_side_inputs_that_switch_a_stage_both_ways_fail(library):
    netlist = read_verilog(CASE / "parity.v", "parity")
    cells = library_cells(library, str(LIBRARY), netlist)
    with pytest.raises(PathError, match="both ways"):
        plan_for(netlist, cells, {"c": 0})
    assert plan_for(netlist, cells, {"b": 0, "c": 0}).edges == ["fall"]


def test_a_path_that_no_state_sensitises_fails(library):
    netlist = read_verilog(CASE / "wide.v", "wide")
    cells = library_cells(library, str(LIBRARY), netlist)
    with pytest.raises(PathError, match="no level"):
        plan_for(netlist, cells, {"a2": 0, "other_a0": 0, "other_a1": 1})


def test_a_path_with_two_routes_fails(library):
    netlist = read_verilog(CASE / "fork.v", "fork")
    cells = library_cells(library, str(LIBRARY), netlist)
    with pytest.raises(PathError, match="2 routes"):
        route(netlist, cells, NamedPath("case", "start", "out", ["rise"]))


def test_the_enable_path_starts_from_the_other_rail(design, design_cells):
    plans = {plan.key: plan for plan in paths.plan_paths(design, design_cells)}
    stimuli = paths.stimuli_for(plans.values(), design.netlist, design_cells, {key: NS for key in plans})
    enable = [stimulus for stimulus in stimuli.values() if stimulus.start == "enable_n"]
    assert len(enable) == 1
    assert enable[0].before["enabled_high"] is None and enable[0].after["enabled_high"] == 1
    assert sorted(enable[0].nets) == ["enabled_high", "enabled_low"]


# ngspice runs

def test_each_run_takes_the_library_ramp_and_the_side_levels(design, design_cells, corner):
    plans = paths.plan_paths(design, design_cells)
    stimuli = list(paths.stimuli_for(plans, design.netlist, design_cells, {plan.key: NS for plan in plans}).values())
    assert len(stimuli) == 17
    chain = next(stimulus for stimulus in stimuli if stimulus.start == "data" and stimulus.edge == "fall")
    part = paths.part_of(design.netlist, ["u1"])
    assert [instance.name for instance in part.instances] == ["u1", "u2", "u3", "u4", "u5", "u6"]
    run = paths.stimulus_run(chain, part, design_cells, design.constraints, corner)
    assert run.params["ramp"] == pytest.approx(corner.ramp(0.1 * NS, "fall"))
    assert (run.params["v0_data"], run.params["v1_data"]) == (pytest.approx(1.8), 0.0)
    assert run.params["v0_tie_high"] == run.params["v1_tie_high"] == pytest.approx(1.8)
    assert run.params["ic_data_out"] == pytest.approx(0.0)
    assert run.echo["echo_slew"][0] == pytest.approx(0.1 * NS * corner.slew_derate)
    assert "v0_select" not in run.params


@pytest.mark.kit
def test_the_deck_holds_no_wire_capacitance(design, design_cells, corner):
    part = paths.part_of(design.netlist, ["u9", "u10"])
    defaults = paths.circuit_defaults(part, design_cells)
    text = paths.circuit(part, design_cells, design.constraints, corner, paths.find_kit(), defaults)
    capacitors = [line for line in text.splitlines() if line.lower().startswith("c")]
    assert capacitors == ["c_enabled_high enabled_high 0 5e-14", "c_enabled_low enabled_low 0 5e-14"]
    assert '.include "sky130_fd_sc_hd__ebufn_4.spice"' in text
    assert ".ic v(enabled_high)={ic_enabled_high}" in text


def figures_case(design, design_cells, corner):
    plan = next(plan for plan in paths.plan_paths(design, design_cells) if plan.key == ("enable_high", "fall"))
    stimulus = next(iter(paths.stimuli_for([plan], design.netlist, design_cells, {plan.key: NS}).values()))
    result = {"n0_start": 0.0, "n0_end": 1.8, "n0_mid": 3e-10, "n0_low": 2e-10, "n0_high": 4e-10}
    return plan, stimulus, result


def test_a_run_that_switches_gives_its_crossing(design, design_cells, corner):
    plan, stimulus, result = figures_case(design, design_cells, corner)
    assert net_figures(plan, stimulus, result, corner) == [(3e-10, pytest.approx(2e-10))]


def test_a_path_whose_ngspice_run_does_not_cross_half_fails(design, design_cells, corner):
    plan, stimulus, result = figures_case(design, design_cells, corner)
    with pytest.raises(PathError, match="enabled_high does not cross 50%"):
        net_figures(plan, stimulus, dict(result, n0_mid=-1.0, n0_high=-1.0, n0_end=0.85), corner)


@pytest.mark.parametrize("change, message", [({"n0_start": 1.0}, "starts at 1.000 V"),
                                             ({"n0_end": 1.5}, "ends at 1.500 V")])
def test_a_net_off_its_rails_fails(design, design_cells, corner, change, message):
    plan, stimulus, result = figures_case(design, design_cells, corner)
    with pytest.raises(PathError, match=message):
        net_figures(plan, stimulus, dict(result, **change), corner)


@pytest.mark.ngspice
@pytest.mark.parametrize("final, crossed", [(1.8, True), (0.8, False)])
def test_a_crossing_that_never_comes_reads_minus_one(tmp_path, corner, final, crossed):
    lines, names = paths.net_measures("n0", "a", "rise", corner, 5e-12, 390e-12)
    circuit = f"* crossing\nv1 a 0 pwl(0 0 10p 0 110p {final})\nr1 a 0 1k\n"
    run = Run(params={}, step=1e-12, stop=400e-12, measures=lines, results=names)
    result = Runner(tmp_path, cache=False).run(Deck("crossing", tmp_path / "run", circuit, [run]))[0]
    assert (result["n0_mid"] > 0) == crossed
    assert result["n0_low"] > 0


# OpenSTA on the committed library

@pytest.fixture(scope="module")
def timed(design, design_cells, tmp_path_factory):
    if shutil.which("sta") is None:
        pytest.fail("sta is not on PATH")
    plans = paths.plan_paths(design, design_cells)
    sdf = tmp_path_factory.mktemp("paths") / "salix.sdf"
    report = read_report(paths.run_sta(LIBRARY, design, plans, sdf))
    return plans, report, sdf.read_text()


@pytest.mark.sta
def test_opensta_times_the_route_and_edges_that_the_logic_gives(timed):
    plans, report, _ = timed
    check_timed(plans, report)
    assert sorted(report.sessions["time"]) == sorted(plan.key for plan in plans)


@pytest.mark.sta
def test_opensta_timing_another_edge_fails(timed):
    plans, report, _ = timed
    changed = [replace(plan, edges=[other(edge) for edge in plan.edges]) if plan.key == ("chain", "rise") else plan
               for plan in plans]
    with pytest.raises(PathError, match="the logic gives"):
        check_timed(changed, report)


@pytest.mark.sta
def test_the_sum_of_table_lookups_gives_the_path_delay(timed, library):
    _, report, _ = timed
    header = read_header(library, str(LIBRARY))
    shares = check_lookups(library, str(LIBRARY), header, report)
    assert len(shares) == 6
    assert max(abs(share) for _, share in shares.values()) < 1e-4


@pytest.mark.sta
def test_each_three_state_stage_is_looked_up_with_its_own_capacitance(design, design_cells, timed, library):
    plans, report, _ = timed
    header = read_header(library, str(LIBRARY))
    added = paths.own_loads(design, design_cells, plans, report)
    assert {key[:2] for key in added} == {("ebufn_4", "Z")} and {key[2] for key in added} == {"rise", "fall"}
    paths.check_own_loads(added, library, str(LIBRARY), header)
    swapped = {(cell, pin, other(edge)): value for (cell, pin, edge), value in added.items()}
    with pytest.raises(PathError, match="not its (rise|fall)_capacitance"):
        paths.check_own_loads(swapped, library, str(LIBRARY), header)
    with pytest.raises(PathError, match="the own capacitance is not seen"):
        paths.check_own_loads({}, library, str(LIBRARY), header)


def changed_stage(report, key, index, **change):
    sessions = {name: dict(found) for name, found in report.sessions.items()}
    timed = sessions["time"][key]
    stages = list(timed.stages)
    stages[index] = replace(stages[index], **change)
    sessions["time"][key] = replace(timed, stages=stages)
    return replace(report, sessions=sessions)


@pytest.mark.sta
@pytest.mark.parametrize("index, change", [
    (1, lambda stage: {"output_edge": other(stage.output_edge)}),
    (4, lambda stage: {"input_edge": other(stage.input_edge), "output_edge": other(stage.output_edge)}),
    (4, lambda stage: {"input_edge": other(stage.input_edge)}),
    (4, lambda stage: {"load": stage.load * 1e3}),
    (4, lambda stage: {"slew_in": stage.slew_in * 1e3}),
])
def test_a_swapped_edge_or_a_unit_slip_shows_in_the_lookups(timed, library, index, change):
    _, report, _ = timed
    header = read_header(library, str(LIBRARY))
    stage = report.sessions["time"]["chain", "fall"].stages[index]
    broken = changed_stage(report, ("chain", "fall"), index, **change(stage))
    with pytest.raises(PathError, match="table lookups add to|timing arcs fit"):
        check_lookups(library, str(LIBRARY), header, broken)


@pytest.mark.sta
def test_the_sdf_read_back_gives_the_stage_delays_of_the_report(timed):
    _, report, sdf = timed
    unannotated = check_readback(report, sdf)
    annotated = [stage for found in report.sessions["readback"].values() for stage in found.stages if stage.annotated]
    assert len(annotated) == 16
    assert sorted({(stage.instance, stage.input) for _, stage in unannotated}) == [("u10", "TE_B"), ("u9", "TE_B")]


@pytest.mark.sta
def test_a_read_back_delay_two_femtoseconds_off_fails(timed):
    _, report, sdf = timed
    sessions = {name: dict(found) for name, found in report.sessions.items()}
    back = sessions["readback"]["select", "rise"]
    first = replace(back.stages[0], delay=back.stages[0].delay + 2e-15)
    sessions["readback"]["select", "rise"] = replace(back, stages=[first, back.stages[1]])
    with pytest.raises(PathError, match="read back from the SDF"):
        check_readback(replace(report, sessions=sessions), sdf)


@pytest.mark.sta
def test_an_unannotated_stage_that_the_sdf_misstates_fails(timed):
    _, report, sdf = timed
    written = re.search(r"\(INSTANCE u9\)\s*\(DELAY\s*\(ABSOLUTE\s*\(IOPATH A Z [^\n]*\n\s*"
                        r"\(IOPATH TE_B Z \(\S+::(\S+)\)", sdf)
    assert written is not None
    changed = sdf[:written.start(1)] + f"{float(written[1]) + 0.001:.6f}" + sdf[written.end(1):]
    with pytest.raises(PathError, match="the SDF holds"):
        check_readback(report, changed)


# command

def test_the_command_refuses_a_missing_library_with_one_line(tmp_path, capsys):
    status = cli.main(["paths", "--build", str(tmp_path), "--report", str(tmp_path / "report.md")])
    err = capsys.readouterr().err
    assert status == 1
    assert err.count("\n") == 1 and "salix_pincap_lib_tt_025C_1v80.lib is missing" in err
    assert not (tmp_path / "report.md").exists()
