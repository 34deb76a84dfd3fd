import json

import pytest

from salix.extract import extract
from salix.netlist import read_subcircuit
from salix.pincap import capacitance
from salix.pincap.build import Build, extracted_path

pytestmark = [pytest.mark.kit, pytest.mark.ngspice]
CELL = "sky130_fd_sc_hd__mux2i_1"


def held_points(build, pin):
    cell = build.cell("mux2i_1")
    points, runs = capacitance.plan(cell, build.corner, build.setting)
    chosen = [(point, run) for point, run in zip(points, runs) if point.pin == pin and point.kind == "held"]
    points, runs = [point for point, _ in chosen], [run for _, run in chosen]
    measured = capacitance.collect(cell, points, runs, build._run("capacitance", cell, "mux2i_1", runs))
    return {(json.dumps(point.state, sort_keys=True), point.edge, point.history): point.value_f for point in measured}


def test_extracted_less_plain_is_the_wiring_on_the_pin(tmp_path):
    # with S=1 the output follows A1, so every net that A0 couples to is held but the two nodes inside its branch
    extract(["mux2i_1"], build=tmp_path, jobs=1)
    wiring = sum(float(device.model.rstrip("f")) * 1e-15
                 for device in read_subcircuit(extracted_path(tmp_path, CELL), CELL).devices
                 if device.name.upper().startswith("C") and "A0" in device.nodes)
    assert wiring / 1e-15 == pytest.approx(0.35, abs=0.05)

    plain = Build("tt_025C_1v80", ["mux2i_1"], build=tmp_path, netlist="plain", workers=2)
    extracted = Build("tt_025C_1v80", ["mux2i_1"], build=tmp_path, netlist="extracted", workers=2)
    before, after = held_points(plain, "A0"), held_points(extracted, "A0")
    assert len(before) == 8 and before.keys() == after.keys()
    for key, value in before.items():
        assert (after[key] - value) / wiring == pytest.approx(1.0, abs=0.3), key
