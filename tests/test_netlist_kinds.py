import json

import pytest

from salix import cli
from salix.kit import kit
from salix.netlist import read_subcircuit
from salix.pincap.build import Build, extracted_path

pytestmark = pytest.mark.kit
CELL = "sky130_fd_sc_hd__ebufn_4"
ADDED_F = 1e-15


def test_missing_extraction_is_refused_before_any_deck(tmp_path, capsys):
    status = cli.main(["pincap", "--cells", "ebufn_4", "--library", "scratch", "--build", str(tmp_path / "build")])
    lines = capsys.readouterr().err.strip().splitlines()
    assert status == 1 and len(lines) == 1
    assert "no extracted netlist" in lines[0] and "salix extract --cells ebufn_4" in lines[0]
    assert not (tmp_path / "build").exists()


def capacitances(build):
    points = json.loads((build.results("ebufn_4") / "capacitance.json").read_text())
    return {(point["pin"], point["edge"], point["kind"], point["history"], json.dumps(point["state"], sort_keys=True),
             json.dumps(point["floating"], sort_keys=True)): point["value_f"] for point in points}


@pytest.mark.ngspice
def test_each_netlist_kind_keeps_its_own_results(tmp_path):
    # a stand-in extraction: the kit's subcircuit with one capacitor from A to ground, written at test time
    text = read_subcircuit(kit().spice(), CELL).text().replace(".ends", f"C900 A VGND {ADDED_F * 1e15:g}f\n.ends")
    extracted_path(tmp_path, CELL).parent.mkdir(parents=True)
    extracted_path(tmp_path, CELL).write_text(text)

    plain = Build("tt_025C_1v80", ["ebufn_4"], build=tmp_path, netlist="plain", workers=2)
    extracted = Build("tt_025C_1v80", ["ebufn_4"], build=tmp_path, netlist="extracted", workers=2)
    assert plain.results("ebufn_4") != extracted.results("ebufn_4")
    assert plain.runs("ebufn_4") != extracted.runs("ebufn_4")

    plain.measure(("capacitance",))
    first = (plain.results("ebufn_4") / "capacitance.json").read_bytes()
    extracted.measure(("capacitance",))
    assert (plain.results("ebufn_4") / "capacitance.json").read_bytes() == first
    kept = (extracted.results("ebufn_4") / "capacitance.json").read_bytes()
    plain.measure(("capacitance",))
    assert (extracted.results("ebufn_4") / "capacitance.json").read_bytes() == kept

    # the added capacitor is all that differs, and only on A
    before, after = capacitances(plain), capacitances(extracted)
    assert before.keys() == after.keys()
    for key, value in before.items():
        added = after[key] - value
        if key[0] == "A":
            assert added / ADDED_F == pytest.approx(1.0, abs=0.02)
        else:
            assert abs(added) / ADDED_F < 0.02
