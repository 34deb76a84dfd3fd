import math

import numpy as np
import pytest

from salix.passgate.waveform import ClosedForm, ModelError, Switch

FF, PS, NS = 1e-15, 1e-12, 1e-9
SWITCH = Switch(vdd=1.8, v_to=0.6, d1=0.148, d2=0.612, start=(4e-4, 1.8), tail=(4e-4, 1.9))


def test_region_one_follows_eq_5_at_the_moved_matching_point():
    form = ClosedForm(SWITCH, 30 * FF, 0.5 * NS)
    # by hand: 1.3 t_n = 1.3 * 0.6 * 0.5 ns / 1.8 = 0.216667 ns, t_1 = 0.216667 + (0.5 - 0.216667) / 4 = 0.2875 ns,
    # V_in(t_1) - V_TN(0) = 1.8 * 0.575 - 0.612 = 0.423 V, gamma = 4e-4 * 0.423^1.8 / 0.0708333 ns
    gamma = 4e-4 * 0.423 ** 1.8 / 0.0708333e-9
    assert form.t_start == pytest.approx(0.216667 * NS, rel=1e-5)
    assert form.t_match == pytest.approx(0.2875 * NS, rel=1e-5)
    assert form.gamma == pytest.approx(gamma, rel=1e-5)
    # in region 1, V_out = gamma (t - 1.3 t_n)^2 / (2 C_L)
    assert float(form.voltage(0.25 * NS)) == pytest.approx(gamma * (0.033333e-9) ** 2 / (2 * 30 * FF), rel=1e-4)
    assert float(form.voltage(0.2 * NS)) == 0.0


def test_the_final_level_is_vdd_less_d2_over_one_plus_d1():
    assert ClosedForm(SWITCH, 30 * FF, 0.5 * NS).final_level() == pytest.approx((1.8 - 0.612) / 1.148)
    # with d1 at zero, as the planted fault makes it, the level moves by about 15%
    flat = Switch(1.8, 0.6, 0.0, 0.612, (4e-4, 1.8), (4e-4, 1.9))
    assert flat.final_level / SWITCH.final_level - 1 == pytest.approx(0.148, abs=1e-3)


def test_the_exact_tail_is_the_solution_of_eq_3_with_the_gate_at_vdd():
    form = ClosedForm(SWITCH, 30 * FF, 0.1 * NS, "exact")
    final, missing = SWITCH.final_level, SWITCH.final_level - form.v_tau
    rate = 4e-4 * 1.148 ** 1.9 / (30 * FF)
    after = 0.2 * NS
    # du/dt = -rate u^1.9 gives u^-0.9 = u_tau^-0.9 + 0.9 rate t
    expected = final - (missing ** -0.9 + 0.9 * rate * after) ** (-1 / 0.9)
    assert float(form.voltage(form.tau_s + after)) == pytest.approx(expected, rel=1e-9)
    # and it solves eq. 3 there: C_L dV/dt = k_s (1 + d1)^alpha (V_inf - V)^alpha
    step = 1e-16
    slope = (float(form.voltage(form.tau_s + after + step)) - float(form.voltage(form.tau_s + after - step))) / (2 * step)
    assert 30 * FF * slope == pytest.approx(4e-4 * (1.148 * (final - expected)) ** 1.9, rel=1e-5)


@pytest.mark.parametrize("load_ff, fast", [(5.0, False), (60.0, True)])
def test_fast_and_slow_inputs_either_side_of_the_plateau(load_ff, fast):
    form = ClosedForm(SWITCH, load_ff * FF, 0.2 * NS)
    plateau = form.t_start + load_ff * FF * 1.8 / (0.2 * NS * form.gamma * 1.148)
    assert (plateau >= 0.2 * NS) is fast
    assert form.fast is fast


@pytest.mark.parametrize("variant", ["paper", "exact"])
@pytest.mark.parametrize("tau_ns", [0.02, 0.5])
def test_the_charge_is_the_integral_of_the_current_and_c_l_times_the_voltage_step(variant, tau_ns):
    form = ClosedForm(SWITCH, 20 * FF, tau_ns * NS, variant)
    first, last = 0.3 * tau_ns * NS, 3 * tau_ns * NS + 0.3 * NS
    times = np.linspace(first, last, 200001)
    integral = np.trapezoid(form.current(times), times)
    assert form.charge(first, last) == pytest.approx(integral, rel=1e-5)
    assert form.charge(first, last) == pytest.approx(20 * FF * float(form.voltage(last) - form.voltage(first)))


@pytest.mark.parametrize("variant", ["paper", "exact"])
def test_the_delay_runs_between_the_fifty_percent_points(variant):
    form = ClosedForm(SWITCH, 20 * FF, 0.4 * NS, variant)
    crossing = form.delay() + 0.2 * NS
    assert float(form.voltage(crossing)) == pytest.approx(0.9, rel=1e-9)


def test_no_delay_when_the_final_level_lies_below_half_of_vdd():
    low = Switch(1.8, 1.19, 0.148, 1.2, (4e-4, 1.8), (4e-4, 1.9))
    form = ClosedForm(low, 20 * FF, 0.4 * NS)
    assert low.final_level < 0.9
    assert form.delay() is None


@pytest.mark.parametrize("load, tau, message", [(0.0, 1e-10, "a load of 0"), (1e-14, -1e-10, "a ramp of -1e-10")])
def test_a_point_without_load_or_ramp_is_refused(load, tau, message):
    with pytest.raises(ModelError, match=message):
        ClosedForm(SWITCH, load, tau)


def test_an_unknown_variant_is_refused():
    with pytest.raises(ModelError, match="no closed-form variant numerical"):
        ClosedForm(SWITCH, 1e-14, 1e-10, "numerical")
    assert math.isfinite(ClosedForm(SWITCH, 1e-14, 1e-10).delay())
