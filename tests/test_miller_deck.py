import os
import re
import subprocess
from string import Template

import pytest

from conftest import CASES
from salix.pincap import capacitance
from salix.pincap.build import Build
from salix.pincap.decks import make_deck
from salix.spice.runner import Runner

pytestmark = [pytest.mark.kit, pytest.mark.ngspice]
SHORT = "a311oi_1"
PIN = "A1"
SIDE = {"A2": 1, "A3": 1, "B1": 0, "C1": 0}
NETS = ["A1", "A2", "A3", "B1", "C1", "VGND", "VNB", "VPB", "VPWR", "Y"]
FF = 1e-15


def salix_values(build, tmp_path):
    cell = build.cell(SHORT)
    points, runs = capacitance.plan(cell, build.corner, build.setting)
    chosen = [(point, run) for point, run in zip(points, runs)
              if point.pin == PIN and point.state == SIDE and point.edge == "rise" and point.history == "op"]
    assert sorted(point.kind for point, run in chosen) == ["clamped", "switching"]
    points, runs = [point for point, run in chosen], [run for point, run in chosen]

    deck = make_deck("miller", tmp_path / "salix", cell, build.corner, build.kit,
                     build.subcircuits[cell.name].text(), runs)
    capacitance.collect(cell, points, runs, Runner(tmp_path, cache=False).run(deck))
    return {point.kind: point.value_f for point in points}


def kit_ports(netlist, name):
    found = re.search(rf"(?im)^\.subckt\s+{name}\s+(.*)$", netlist.read_text())
    assert found, f"no .subckt {name} in {netlist}"
    return [word for word in found[1].split() if "=" not in word]


def direct_value(build, tmp_path, clamped):
    netlist = build.kit.spice()
    name = build.kit.cell(SHORT)
    ports = kit_ports(netlist, name)
    assert sorted(ports) == sorted(NETS)
    deck = Template((CASES / "spice" / "a311oi_miller.sp").read_text()).substitute(
        models=build.kit.models(), section=build.corner.section, netlist=netlist,
        temp=f"{build.corner.temp:g}", ports=" ".join(ports), clamp="" if clamped else "*")

    folder = tmp_path / ("clamped" if clamped else "switching")
    folder.mkdir()
    (folder / "check.sp").write_text(deck)
    (folder / ".spiceinit").write_text("set ngbehavior=hsa\nset num_threads=1\n")
    done = subprocess.run(["ngspice", "-b", "check.sp"], cwd=folder, capture_output=True, text=True,
                          env=dict(os.environ, SPICE_USERINIT_DIR=str(folder)), timeout=600)
    assert done.returncode == 0, done.stdout[-2000:]
    values = dict(re.findall(r"(?m)^(cap|y_end)\s*=\s*(\S+)", done.stdout))
    assert set(values) == {"cap", "y_end"}, done.stdout[-2000:]

    # the free output must have fallen, the clamped one must have stayed up
    y_end = float(values["y_end"])
    assert (y_end > 1.79) if clamped else (y_end < 0.1), y_end
    return float(values["cap"])


@pytest.fixture(scope="module")
def measured(tmp_path_factory):
    tmp_path = tmp_path_factory.mktemp("miller")
    build = Build("tt_025C_1v80", [SHORT], build=tmp_path, netlist="plain")
    # the separate deck is written for this corner and capacitance setting
    assert build.corner.vdd == 1.8
    assert (build.corner.slew_lower["rise"], build.corner.slew_upper["rise"]) == (0.2, 0.8)
    assert build.corner.threshold_time(build.setting["slew_s"]) == pytest.approx(0.1e-9, rel=1e-9, abs=0)
    assert build.setting["load_f"] == pytest.approx(5 * FF, rel=1e-9, abs=0)

    salix = salix_values(build, tmp_path)
    direct = {"switching": direct_value(build, tmp_path, False), "clamped": direct_value(build, tmp_path, True)}
    for label, values in (("salix", salix), ("separate deck", direct)):
        values["miller"] = values["switching"] - values["clamped"]
        print(f"{SHORT} {PIN} rise op, {label}: " + ", ".join(f"{kind} {value / FF:.4f} fF"
                                                             for kind, value in values.items()))
    return salix, direct


def test_miller_part_agrees_with_a_second_simulation(measured):
    salix, direct = measured
    assert salix["miller"] / FF == pytest.approx(direct["miller"] / FF, rel=0.15, abs=0)


@pytest.mark.xfail(strict=True, reason="listed miss: the floor was set before any run; Salix and the second deck "
                   "both give 0.049 fF, because Y moves only about 0.25 V inside the threshold window of A1")
def test_miller_part_is_at_least_a_fifth_of_a_femtofarad(measured):
    salix, direct = measured
    assert salix["miller"] > 0
    assert salix["miller"] >= 0.2 * FF
