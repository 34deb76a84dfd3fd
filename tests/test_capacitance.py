import pytest

from conftest import CASES
from salix.pincap import capacitance
from salix.pincap.decks import make_deck
from salix.spice.runner import Runner

pytestmark = pytest.mark.ngspice
SETTING = {"slew_s": 100e-12, "load_f": 5e-15}
FF = 1e-15


def measured(tmp_path, cell, corner, spice_file):
    points, runs = capacitance.plan(cell, corner, SETTING)
    deck = make_deck("capacitance", tmp_path / "run", cell, corner, None, None, runs,
                     preamble=f'.include "{CASES / "spice" / spice_file}"')
    for point, run, result in zip(points, runs, Runner(tmp_path, cache=False).run(deck)):
        point.value_f = -result["charge"] / run.swing
    return {(point.edge, point.kind): point.value_f for point in points if point.state == {}}


def test_plain_capacitor_within_one_percent(tmp_path, corner, inverter_cell):
    values = measured(tmp_path, inverter_cell("capcell"), corner, "plain_cap.spice")
    for edge in ("rise", "fall"):
        assert values[edge, "switching"] / FF == pytest.approx(10, rel=0.01)


def test_miller_part_of_a_known_coupling(tmp_path, corner, inverter_cell):
    # output swings opposite the input, so 1 fF of coupling counts twice while the output moves
    values = measured(tmp_path, inverter_cell("millercell"), corner, "miller.spice")
    for edge in ("rise", "fall"):
        assert values[edge, "switching"] / FF == pytest.approx(4, rel=0.01)
        assert values[edge, "clamped"] / FF == pytest.approx(3, rel=0.01)
        assert (values[edge, "switching"] - values[edge, "clamped"]) / FF == pytest.approx(1, rel=0.02)
