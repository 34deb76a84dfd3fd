from types import SimpleNamespace

import pytest

from conftest import CASES
from salix.liberty.header import read_header
from salix.liberty.parser import parse_text
from salix.pincap import capacitance
from salix.pincap.corner import corner_from_header
from salix.pincap.decks import make_deck
from salix.pincap.tables import timing_values
from salix.spice.runner import Runner

# slews between 20% and 80%, stored in the tables as 0.6 of the full swing
HEADER = """library (derated) {
    time_unit : "1ns";
    voltage_unit : "1V";
    current_unit : "1mA";
    pulling_resistance_unit : "1kohm";
    leakage_power_unit : "1nW";
    capacitive_load_unit(1, "pf");
    input_threshold_pct_rise : 50;
    input_threshold_pct_fall : 50;
    output_threshold_pct_rise : 50;
    output_threshold_pct_fall : 50;
    slew_lower_threshold_pct_rise : 20;
    slew_lower_threshold_pct_fall : 20;
    slew_upper_threshold_pct_rise : 80;
    slew_upper_threshold_pct_fall : 80;
    slew_derate_from_library : 0.6;
    nom_process : 1;
    nom_temperature : 25;
    nom_voltage : 1.8;
    default_operating_conditions : "tt_025C_1v80";
    operating_conditions ("tt_025C_1v80") {
        voltage : 1.8;
        process : 1;
        temperature : 25;
    }
}
"""
NS = 1e-9


@pytest.fixture
def derated():
    return corner_from_header(read_header(parse_text(HEADER), "derated"))


def test_slew_index_to_ramp(derated):
    # a 1 ns slew is 0.6 ns between 20% and 80%, which a straight ramp covers in 1 ns of full swing
    assert derated.slew_derate == 0.6
    assert derated.threshold_time(1 * NS) / NS == pytest.approx(0.6)
    assert derated.ramp(1 * NS, "rise") / NS == pytest.approx(1.0)
    assert derated.ramp(0.5 * NS, "fall") / NS == pytest.approx(0.5)


def test_measured_edge_to_table_transition(derated):
    run = SimpleNamespace(t_in=1 * NS)
    delay, transition = timing_values(run, {"t_out": 1.2 * NS, "t_low": 1.1 * NS, "t_high": 1.4 * NS}, derated)
    assert delay / NS == pytest.approx(0.2)
    assert transition / NS == pytest.approx(0.5)


@pytest.mark.ngspice
def test_derated_ramp_is_echoed_as_run(tmp_path, derated, inverter_cell):
    # the echo reads the applied ramp's 20% to 80% time, which must be 0.6 of the 0.1 ns slew
    cell = inverter_cell("capcell")
    points, runs = capacitance.plan(cell, derated, {"slew_s": 0.1 * NS, "load_f": 5e-15})
    assert runs[0].params["ramp"] / NS == pytest.approx(0.1)
    assert runs[0].echo["echo_slew"][0] / NS == pytest.approx(0.06)
    deck = make_deck("derate", tmp_path / "run", cell, derated, None, None, runs,
                     preamble=f'.include "{CASES / "spice" / "plain_cap.spice"}"')
    capacitance.collect(cell, points, runs, Runner(tmp_path, cache=False).run(deck))
    assert all(point.value_f / 1e-15 == pytest.approx(10, rel=0.01) for point in points)
