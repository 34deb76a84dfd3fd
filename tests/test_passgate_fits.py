import json
import math

import numpy as np
import pytest

from salix.errors import SalixError
from salix.passgate import fits, sweeps
from salix.passgate.devices import DEVICES, I0_A, device
from salix.passgate.fit import read_fits
from salix.passgate.fits import (FitError, alpha_power, crossing, final_level, fit_general, fit_line, fit_region,
                                 general_current, residuals, threshold_line)
from salix.passgate.sweeps import Sweep, SweepError
from salix.spice.runner import SimulationError, parse_log

VDD = 1.8


def test_currents_of_a_known_law_give_back_its_k_s_and_alpha():
    overdrive = [0.1 + 0.05 * number for number in range(12)]
    current = [2.5e-4 * value ** 1.37 for value in overdrive]
    k_s, alpha = alpha_power(overdrive, current, "here")
    assert k_s == pytest.approx(2.5e-4, rel=1e-9)
    assert alpha == pytest.approx(1.37, rel=1e-9)


def test_a_region_with_too_few_points_is_refused():
    with pytest.raises(FitError, match="here: 3 points to fit, at least 4 are needed"):
        alpha_power([0.1, 0.2, 0.3], [1e-5, 2e-5, 3e-5], "here")


def test_a_region_fit_is_judged_on_the_points_it_did_not_use():
    vtn = 0.6
    gates = [round(0.01 * number, 2) for number in range(181)]
    current = [1e-4 * max(gate - vtn, 1e-3) ** 1.5 for gate in gates]
    # spoil only the judged (odd) points of the window, which the fit must not see
    window = [number for number, gate in enumerate(gates) if 0.05 <= gate - vtn <= 0.3 + 1e-9]
    for position, number in enumerate(window):
        if position % 2:
            current[number] *= 1.1
    found = fit_region(Sweep("nfet", 1.0, 0.0, VDD, gates, current), "low", vtn, VDD, "here")
    assert found.alpha == pytest.approx(1.5, rel=1e-9)
    assert found.residuals.rms == pytest.approx(1 - 1 / 1.1, rel=1e-6)
    assert found.residuals.worst == pytest.approx(1 / 1.1 - 1, rel=1e-6)
    assert found.residuals.used == found.residuals.judged == len(window) // 2


@pytest.mark.parametrize("order", [0, 1])
def test_the_worst_error_is_the_largest_either_way(order):
    model, measured = [1.10, 0.80, 1.02], [1.0, 1.0, 1.0]
    if order:
        model, measured = model[::-1], measured[::-1]
    found = residuals(model, measured, 3)
    assert found.worst == pytest.approx(-0.2)
    assert found.rms == pytest.approx(math.sqrt((0.01 + 0.04 + 0.0004) / 3))


def test_no_judged_point_fails():
    with pytest.raises(FitError, match="no point to judge"):
        residuals([], [], 0)


def test_the_threshold_is_interpolated_in_log_current_between_its_two_points():
    target = 1e-7
    vg = [0.50, 0.51, 0.52, 0.53]
    current = [1e-9, 4e-8, 2.5e-7, 1e-6]
    # by hand: ln(1e-7 / 4e-8) / ln(2.5e-7 / 4e-8) = 0.916291 / 1.832581 = 0.5
    assert crossing(vg, current, target, "here") == pytest.approx(0.515, abs=1e-9)


@pytest.mark.parametrize("current, message", [
    ([1e-9, 2e-9, 3e-9, 4e-9], None),
    ([2e-7, 3e-7, 4e-7, 5e-7], "above the threshold current"),
    ([1e-9, -2e-9, 3e-7, 4e-7], "which a conducting switch cannot carry"),
    ([1e-9, float("nan"), 3e-7, 4e-7], "which a conducting switch cannot carry"),
])
def test_a_sweep_below_above_or_garbled_around_the_threshold(current, message):
    vg = [0.5, 0.51, 0.52, 0.53]
    if message is None:
        assert crossing(vg, current, 1e-7, "here") is None
    else:
        with pytest.raises(FitError, match=f"here: .*{message}"):
            crossing(vg, current, 1e-7, "here")


def test_a_line_through_two_thresholds_against_a_hand_calculation():
    # through (0.5, 0.686) and (0.75, 0.723): d1 = 0.037 / 0.25 = 0.148, d2 = 0.686 - 0.148 * 0.5 = 0.612
    d1, d2 = fit_line([(0.5, 0.686), (0.75, 0.723)])
    assert d1 == pytest.approx(0.148, rel=1e-9)
    assert d2 == pytest.approx(0.612, rel=1e-9)
    # a falling threshold gives a negative slope, not the same one
    d1, d2 = fit_line([(0.5, 0.723), (0.75, 0.686)])
    assert d1 == pytest.approx(-0.148, rel=1e-9)
    assert d2 == pytest.approx(0.797, rel=1e-9)


def test_a_line_needs_two_source_voltages():
    with pytest.raises(FitError, match="needs two source voltages"):
        fit_line([(0.5, 0.686), (0.5, 0.690)])


def test_the_line_is_taken_about_half_of_vdd_less_v_to():
    points = [(round(0.05 * number, 2), 0.6 + 0.15 * 0.05 * number + 0.02 * (0.05 * number) ** 2)
              for number in range(21)]
    line = threshold_line(points, VDD, 1.03)
    assert line.v_to == pytest.approx(0.6)
    assert line.vout0 == pytest.approx(0.6)
    assert line.points == pytest.approx([0.5, 0.55, 0.6, 0.65, 0.7])
    # the tangent of 0.6 + 0.15 v + 0.02 v^2 at 0.6
    assert line.d1 == pytest.approx(0.15 + 0.04 * 0.6, rel=1e-6)
    assert line.at(0.6) == pytest.approx(0.6 + 0.09 + 0.0072 + 0.02 * 0.01 / 2.5, abs=1e-4)


def test_the_final_level_lies_where_the_current_at_vdd_falls_to_the_threshold_current():
    levels = [(1.00, 4e-7), (1.05, 2.5e-8)]
    # ln(4e-7 / 1e-7) / ln(4e-7 / 2.5e-8) = 1.386294 / 2.772589 = 0.5
    assert final_level(levels, 1e-7, "here") == pytest.approx(1.025, abs=1e-9)
    with pytest.raises(FitError, match="never falls to"):
        final_level([(0.9, 4e-7), (0.95, 2e-7)], 1e-7, "here")


def test_the_general_fit_gives_back_the_law_it_was_made_from():
    truth = (math.log(3e-4), 1.3, -0.2, 0.15, 0.6, 0.6, 0.04, 2.0, -0.05, 0.02)
    phi, vout0 = 0.0257, 0.6
    points = []
    for vout in (0.0, 0.3, 0.6):
        for vds in (0.05, 0.2, 0.5, 1.0, VDD - vout):
            for overdrive in np.arange(0.05, VDD - vout - 0.6, 0.02):
                current = general_current(truth, phi, overdrive, vds, VDD - vout, vout - vout0)
                points.append((overdrive, vds, vout, float(current)))
    found = fit_general(points, (3e-4, 1.3), phi, VDD, vout0, "here")
    assert found.residuals.rms < 1e-6
    assert found.current(0.4, 1.0, 0.3) == pytest.approx(general_current(truth, phi, 0.4, 1.0, 1.5, -0.3), rel=1e-6)


def test_a_general_fit_with_too_few_points_is_refused():
    with pytest.raises(FitError, match="here general fit: 5 points"):
        fit_general([(0.1, 1.0, 0.0, 1e-5)] * 10, (1e-4, 1.5), 0.0257, VDD, 0.6, "here")


def test_the_sweeps_cover_the_pass_bias_and_the_general_biases():
    found = sweeps.biases(VDD)
    assert found[:3] == [(0.0, VDD), (0.05, VDD), (0.1, VDD)]
    assert (1.2, VDD) in found and (0.6, 0.65) in found and (0.3, 1.8) not in found[25:]
    assert all(vd > vs for vs, vd in found)


def test_a_pmos_sweep_is_the_mirror_of_an_nmos_one():
    nmos, pmos = device("nfet_01v8"), device("pfet_01v8_hvt")
    run = sweeps.sweep_run(pmos, VDD, 0.54, 0.3, VDD)
    assert run.echo["echo_vs"][0] == pytest.approx(1.5) and run.echo["echo_vd"][0] == pytest.approx(0.0)
    assert "vg top g {vgate}" in pmos.supplies() and "vb b 0 {vdd}" in pmos.supplies()
    assert nmos.current() == "-vd#branch" and pmos.current() == "vd#branch"
    assert run.analysis == "dc vg 0 1.8 0.01" and len(run.results) == 181


def test_an_unknown_device_is_refused():
    with pytest.raises(SalixError, match="no switch device pfet_01v8; known: nfet_01v8, pfet_01v8_hvt"):
        device("pfet_01v8")


def test_the_threshold_current_scales_with_w_over_l():
    assert DEVICES[0].current_threshold(1.5) == pytest.approx(I0_A * 10)


def test_a_garbled_sweep_result_names_the_deck(tmp_path):
    run = sweeps.sweep_run(DEVICES[0], VDD, 1.0, 0.0, VDD)
    deck = sweeps.make_deck("sweeps", tmp_path, DEVICES[0], type("C", (), {"name": "tt", "section": "tt",
                            "temp": 25, "vdd": VDD})(), "models.spice", [run])
    values = " ".join(f"i_{number}=1e-6" for number in range(181)).replace("i_7=1e-6", "i_7=nan")
    log = (f"@@begin 0\n@@result 0 {values} points=181 echo_w=1e-06 echo_vs=0 echo_vd=1.8\n@@end 0\n")
    with pytest.raises(SimulationError, match=rf"{tmp_path}/deck.sp, run 0: measure i_7 gave 'nan'"):
        parse_log(log, deck)


def test_a_sweep_whose_count_differs_fails():
    with pytest.raises(SweepError, match="1 sweep results for 2 sweeps"):
        sweeps.collect(DEVICES[0], VDD, [(1.0, 0.0, VDD), (1.0, 0.05, VDD)], [{}])


@pytest.mark.parametrize("text, message", [(None, "is missing"), ("{", "JSONDecodeError"), ("{}", "KeyError")])
def test_a_missing_or_garbled_fits_file_names_the_file(tmp_path, text, message):
    path = tmp_path / "fits.json"
    if text is not None:
        path.write_text(text)
    with pytest.raises(SalixError, match=rf"{path}.*{message}"):
        read_fits(path)


def test_held_parameters_keep_their_starting_values():
    truth = (math.log(3e-4), 1.3, -0.2, 0.15, 1.0, 0.5, 0.0, 2.0, -0.05, 0.02)
    phi, vout0 = 0.0257, 0.6
    points = [(overdrive, VDD - vout, vout, float(general_current(truth, phi, overdrive, VDD - vout, VDD - vout,
                                                                   vout - vout0)))
              for vout in (0.0, 0.2, 0.4, 0.6) for overdrive in np.arange(0.05, 0.9, 0.02)]
    found = fit_general(points, (3e-4, 1.3), phi, VDD, vout0, "here", held=("kappa", "m", "sigma"))
    assert (found.kappa, found.m, found.sigma) == (1.0, 0.5, 0.0)
    assert found.residuals.rms < 1e-6
