import math

import numpy as np
import pytest

from salix.passgate.fits import PARAMETERS, general_current
from salix.passgate.model import Batch, ModelError, bracket, load_model
from salix.passgate.waveform import ClosedForm

FF, PS, NS = 1e-15, 1e-12, 1e-9
VDD = 1.8
LAW = {"c0": math.log(4e-4), "c1": 1.2, "c2": -0.45, "lam": 0.15, "kappa": 1.0, "m": 0.5, "sigma": 0.0, "n": 4.0,
       "tau": -0.03, "beta": 0.0, "phi": 0.0257, "vdd": VDD, "vout0": 0.6}


def width_fit(width, d2=0.612):
    region = {"vs": 0.0, "vds": 1.8, "overdrive": [0.05, 0.3], "residuals": {}}
    return {"line": {"v_to": 0.6, "d1": 0.148, "d2": d2, "vout0": 0.6, "final_level": 1.03, "points": []},
            "regions": [dict(region, name="low_vds_1.80", k_s=4e-4 * width, alpha=1.8),
                        dict(region, name="low_vds_1.20", k_s=4e-4 * width, alpha=1.9)],
            "pass": dict(LAW, c0=LAW["c0"] + math.log(width))}


def fits(d2=0.612):
    grid_vs = [round(0.1 * step, 1) for step in range(13)]
    grid_vg = [round(0.1 * step, 1) for step in range(19)]
    # the own capacitance grows with the output voltage and the gate, so that a lookup off the grid shows
    css = [[[width * 1e-16 * (1 + vs + 2 * vg) for vg in grid_vg] for vs in grid_vs] for width in (0.5, 2.0)]
    zero = [[[0.0 for _ in grid_vg] for _ in grid_vs] for _ in (0.5, 2.0)]
    return {"vdd": VDD, "devices": {"nfet_01v8": {
        "widths": {"0.5": width_fit(0.5, d2), "2": width_fit(2.0, d2)},
        "charges": {"widths_um": [0.5, 2.0], "vs": grid_vs, "vgate": grid_vg, "css": css, "csg": zero,
                    "capbs": zero, "cgso": zero}}}}


def test_widths_are_bracketed_in_w_or_in_one_over_w():
    lower, upper, share = bracket([0.5, 1.0, 2.0], 1.5)
    assert (int(lower), int(upper), float(share)) == (1, 2, 0.5)
    lower, upper, share = bracket([0.5, 1.0, 2.0], 1.5, inverse=True)
    assert float(share) == pytest.approx((1 / 1.5 - 1) / (0.5 - 1))
    # past the last width the end interval carries on
    assert float(bracket([0.5, 1.0, 2.0], 3.0)[2]) == pytest.approx(2.0)


def test_the_current_at_a_fitted_width_is_its_own_law():
    model = load_model(fits(), "nfet_01v8")
    parameters = [LAW[key] for key in PARAMETERS]
    parameters[0] += math.log(2.0)
    overdrive = 1.8 - 0.3 - (0.148 * 0.3 + 0.612)
    expected = float(general_current(parameters, LAW["phi"], overdrive, 1.5, 1.5, 0.3 - 0.6))
    assert model.current(2.0, 1.8, 0.3) == pytest.approx(expected, rel=1e-12)
    # per unit width the two fitted widths agree here, so any width between scales with W
    assert model.current(1.0, 1.8, 0.3) == pytest.approx(expected / 2, rel=1e-12)


def test_the_node_capacitance_is_read_between_grid_points_in_both_axes_and_in_w():
    model = load_model(fits(), "nfet_01v8")
    own, coupling = model.node(1.25, 1.75, 1.15)
    # linear in W between 0.5 and 2 um, and the table is linear in both voltages, so bilinear reading is exact
    assert own == pytest.approx(1.25 * 1e-16 * (1 + 1.15 + 2 * 1.75), rel=1e-12)
    assert coupling == 0.0


def test_an_unevenly_spaced_charge_grid_is_refused():
    data = fits()
    data["devices"]["nfet_01v8"]["charges"]["vs"][3] = 0.35
    with pytest.raises(ModelError, match="output axis is not evenly spaced"):
        Batch(load_model(data, "nfet_01v8"), np.array([1.0]))


def test_the_final_level_is_the_line_s():
    model = load_model(fits(), "nfet_01v8")
    assert model.final_level(1.0) == pytest.approx((1.8 - 0.612) / 1.148)
    for wave in model.evaluate("numerical", [1.0, 0.7], [20 * FF, 5 * FF], [0.2 * NS, 0.05 * NS]):
        assert wave.final_level() == pytest.approx((1.8 - 0.612) / 1.148)


def test_the_numerical_charge_is_the_integral_of_its_current_and_charges_the_whole_node():
    model = load_model(fits(), "nfet_01v8")
    wave = model.evaluate("numerical", [1.0], [20 * FF], [0.3 * NS])[0]
    first, last = 0.1 * NS, 0.6 * NS
    times = np.linspace(first, last, 100001)
    assert wave.charge(first, last) == pytest.approx(np.trapezoid(wave.current(times), times), rel=1e-3)
    # with no coupling to the gate, the switch charges the load and the node's own capacitance
    inside = (wave.times >= first) & (wave.times <= last)
    steps, levels = wave.times[inside], wave.voltages[inside]
    gates = VDD * np.minimum(steps / (0.3 * NS), 1.0)
    total = 20 * FF + model.node(np.full(len(steps), 1.0), gates, levels)[0]
    stored = np.trapezoid(total, levels)
    assert wave.charge(steps[0], steps[-1]) == pytest.approx(stored, rel=2e-3)
    assert wave.charge(steps[0], steps[-1]) > 20 * FF * (levels[-1] - levels[0])
    assert float(wave.voltage(wave.delay() + 0.15 * NS)) == pytest.approx(0.9, abs=1e-9)


def test_the_numerical_variant_meets_the_closed_form_where_both_hold():
    # a slow ramp into a large load keeps the switch near the plateau, where the laws are close
    model = load_model(fits(), "nfet_01v8")
    numerical = model.evaluate("numerical", [1.0], [100 * FF], [1.0 * NS])[0]
    exact = model.evaluate("exact", [1.0], [100 * FF], [1.0 * NS])[0]
    assert numerical.delay() == pytest.approx(exact.delay(), rel=0.3)


def test_no_delay_where_the_final_level_lies_below_half_of_vdd():
    model = load_model(fits(d2=1.3), "nfet_01v8")
    assert model.final_level(1.0) < 0.9
    wave = model.evaluate("numerical", [1.0], [10 * FF], [0.1 * NS])[0]
    assert wave.delay() is None


def test_an_unknown_variant_or_device_is_refused():
    with pytest.raises(ModelError, match="no variant table"):
        load_model(fits(), "nfet_01v8").evaluate("table", [1.0], [1e-14], [1e-10])
    with pytest.raises(ModelError, match="no device pfet_01v8_hvt"):
        load_model(fits(), "pfet_01v8_hvt")
    with pytest.raises(ModelError, match="2 widths, 1 loads and 1 ramps"):
        load_model(fits(), "nfet_01v8").evaluate("paper", [1.0, 2.0], [1e-14], [1e-10])


def test_the_closed_forms_count_the_node_s_own_capacitance_in_the_load():
    model = load_model(fits(), "nfet_01v8")
    wave = model.evaluate("paper", [1.0], [10 * FF], [0.2 * NS])[0]
    own = model.node(1.0, VDD, model.final_level(1.0) / 2)[0]
    assert wave.load_f == pytest.approx(10 * FF + own)
    assert isinstance(wave, ClosedForm)


@pytest.mark.parametrize("spoil", [lambda entry: entry["widths"]["2"].pop("pass"),
                                   lambda entry: entry["charges"].pop("vs"),
                                   lambda entry: entry["widths"]["0.5"]["line"].update(d1="steep")])
def test_garbled_fits_are_refused_with_one_error(spoil):
    data = fits()
    spoil(data["devices"]["nfet_01v8"])
    with pytest.raises(ModelError, match="the model cannot be built from the fits of nfet_01v8"):
        load_model(data, "nfet_01v8").switch(1.0)
