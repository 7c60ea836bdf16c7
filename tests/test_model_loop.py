import math

import numpy as np
import pytest

from rawpi.model import response
from rawpi.model.loop import Loop, bandwidth
from rawpi.model.parameters import ParameterError, Parameters, Spectrum

FIN = 3e9
PERIOD = 1 / FIN


def first_order(a, **changes):
    """A loop with no poles and no slow part, gain a per cycle."""
    values = dict(fin=FIN, line_gain=80e-12, fast_fraction=1.0, slow_time=4.5e-9,
                  capacitance=80e-12 * 1e-3 / a, icp_up=1e-3, icp_down=1e-3)
    values.update(changes)
    return Parameters(**values)


def typical(**changes):
    values = dict(fin=FIN, line_gain=89.5e-12, fast_fraction=74 / 89.5, slow_time=4.5e-9,
                  capacitance=1.55e-12, icp_up=1.09e-3, icp_down=1.09e-3, up_poles=(1.3e-9, 1.3e-9),
                  down_poles=(1.3e-9, 1.3e-9), reset_width=60e-12)
    values.update(changes)
    return Parameters(**values)


# BANDWIDTH

def test_first_order_bandwidth_is_a_fin_over_two_pi():
    a = 0.01
    assert bandwidth(first_order(a)) == pytest.approx(a * FIN / (2 * math.pi), rel=0.01)


def test_first_order_bandwidth_matches_the_sampled_loop_exactly():
    a = 0.1
    # |a / (z - (1 - a))| = 1/sqrt(2) on the unit circle
    cosine = (2 - 2 * a - a * a) / (2 * (1 - a))
    exact = math.acos(cosine) * FIN / (2 * math.pi)
    assert bandwidth(first_order(a)) == pytest.approx(exact, rel=1e-6)


def test_bandwidth_follows_icp_and_not_twice():
    low = bandwidth(first_order(0.005))
    high = bandwidth(first_order(0.01))
    assert high / low == pytest.approx(2, rel=0.01)


def test_bandwidth_at_another_fin():
    parameters = first_order(0.01)
    assert bandwidth(parameters, 2e9) == pytest.approx(0.01 * 2e9 / (2 * math.pi), rel=0.01)


def test_pump_poles_widen_the_three_db_bandwidth():
    # two poles at 1.3 ns against a 30 MHz first-order loop give a damping
    # near 0.7, whose -3 dB point lies near 1.4 times the first-order one
    plain = bandwidth(typical(up_poles=(0, 0), down_poles=(0, 0), fast_fraction=1.0))
    poles = bandwidth(typical(fast_fraction=1.0))
    assert 1.3 < poles / plain < 1.7


def test_bandwidth_uses_the_pump_side_of_the_lock_point():
    # a standing current into vctrl puts the lock on the DN side, one out of it on the UP side
    base = bandwidth(typical(reset_width=0.0))
    strong_down = typical(icp_down=2.18e-3, standing=20e-6, reset_width=0.0)
    strong_up = typical(icp_up=2.18e-3, standing=-20e-6, reset_width=0.0)
    assert Loop(strong_down).locked_reading() < 0
    assert Loop(strong_up).locked_reading() > 0
    assert bandwidth(strong_down) > 1.5 * base
    assert bandwidth(strong_up) > 1.5 * base
    assert bandwidth(typical(icp_down=2.18e-3, standing=-20e-6, reset_width=0.0)) == pytest.approx(base, rel=1e-3)
    assert bandwidth(typical(icp_up=2.18e-3, standing=20e-6, reset_width=0.0)) == pytest.approx(base, rel=1e-3)


# CHARGE AND LOCK

def test_pump_path_delivers_its_whole_charge():
    loop = Loop(typical(slow_time=1e-6))
    state = np.zeros(len(loop.names))
    state = loop.transition @ (state + loop.kick_up * 1e-13)
    for _ in range(200):
        state = loop.transition @ state
    assert state[loop.vctrl] == pytest.approx(1e-13 / 1.55e-12, rel=1e-6)


def test_down_charge_lowers_vctrl():
    loop = Loop(typical())
    state = loop.transition @ (np.zeros(len(loop.names)) + loop.kick_down * 1e-13)
    for _ in range(100):
        state = loop.transition @ state
    assert state[loop.vctrl] == pytest.approx(-1e-13 / 1.55e-12, rel=1e-6)


def test_slow_part_acts_after_its_time_constant():
    parameters = first_order(0.01, fast_fraction=0.8, slow_time=4.5e-9)
    loop = Loop(parameters, period=4.5e-9)
    state = np.zeros(len(loop.names))
    state = state + loop.kick_up * parameters.capacitance * 0.01     # 10 mV
    assert loop.delay(state) == pytest.approx(-0.8 * 80e-12 * 0.01, rel=1e-9)
    state = loop.transition @ state
    expected = -80e-12 * 0.01 * (0.8 + 0.2 * (1 - math.exp(-1)))
    assert loop.delay(state) == pytest.approx(expected, rel=1e-9)


def test_standing_current_sets_the_offset_in_both_signs():
    into = Loop(typical(standing=10e-6, reset_width=0.0))
    out = Loop(typical(standing=-10e-6, reset_width=0.0))
    assert into.locked_reading() == pytest.approx(-10e-6 * PERIOD / 1.09e-3)
    assert out.locked_reading() == pytest.approx(10e-6 * PERIOD / 1.09e-3)


def test_offset_divides_by_the_current_of_its_own_side():
    # standing current into vctrl is taken out by DN, out of vctrl by UP
    loop = Loop(typical(icp_up=1.1e-3, icp_down=2.2e-3, standing=11e-6))
    assert loop.locked_reading() == pytest.approx(-11e-6 * PERIOD / 2.2e-3)
    loop = Loop(typical(icp_up=1.1e-3, icp_down=2.2e-3, standing=-11e-6))
    assert loop.locked_reading() == pytest.approx(11e-6 * PERIOD / 1.1e-3)


def test_reset_width_leaves_no_charge_of_its_own():
    assert Loop(typical(reset_width=60e-12)).charges(0.0) == (0.0, 0.0)
    assert Loop(typical()).charges(2e-12) == pytest.approx((1.09e-3 * 2e-12, 0.0))
    assert Loop(typical()).charges(-2e-12) == pytest.approx((0.0, 1.09e-3 * 2e-12))


def test_pfd_offset_moves_the_input_skew():
    loop = Loop(typical(pfd_offset=2e-12))
    assert loop.locked_error() == pytest.approx(-2e-12)


def test_locked_state_is_a_fixed_point():
    loop = Loop(typical(standing=5e-6, icp_up=1.12e-3))
    state = loop.locked_state()
    reading = loop.locked_reading()
    assert loop.delay(state) == pytest.approx(loop.locked_error(), abs=1e-18)
    following = loop.cycle(state, reading)
    assert np.allclose(following, state, rtol=0, atol=1e-12)


# FREQUENCY STEP

def test_first_order_step_decays_geometrically():
    a = 0.05
    fraction = 0.01
    new_period = PERIOD / (1 + fraction)
    jump = 0.5 * (PERIOD - new_period)
    times = np.arange(1, 30) * new_period
    errors = response.frequency_step(first_order(a), FIN, fraction, times)
    expected = jump * (1 - a) ** np.arange(0, 29)
    assert np.allclose(errors, expected, rtol=1e-9, atol=1e-20)


def test_step_down_gives_the_other_sign():
    times = np.array([1, 5, 10]) / (FIN * 0.99)
    up = response.frequency_step(first_order(0.05), FIN, 0.01, times)
    down = response.frequency_step(first_order(0.05), FIN, -0.01, times)
    assert np.all(up > 0) and np.all(down < 0)


def test_step_before_time_zero_reads_the_locked_error():
    parameters = typical(standing=5e-6)
    errors = response.frequency_step(parameters, FIN, 0.01, [-1e-9, 0.0])
    assert errors == pytest.approx([response.locked_error(parameters, FIN)] * 2)


def test_typical_step_settles_with_little_overshoot():
    times = np.arange(0, 200e-9, 1e-9)
    errors = response.frequency_step(typical(), FIN, 0.01, times)
    peak = errors.max()
    assert peak == pytest.approx(0.5 * (PERIOD - PERIOD / 1.01), rel=0.05)
    assert abs(errors[-1]) < 0.01 * peak
    assert -errors.min() < 0.2 * peak


def test_step_rejects_garbage():
    with pytest.raises(ParameterError):
        response.frequency_step(typical(), FIN, 0.01, [float("nan")])
    with pytest.raises(ParameterError):
        response.frequency_step(typical(), -FIN, 0.01, [1e-9])


# PARAMETERS

@pytest.mark.parametrize("change", [
    {"capacitance": -1e-12}, {"capacitance": 0.0}, {"line_gain": float("nan")}, {"icp_up": "1m"},
    {"fast_fraction": 1.5}, {"fast_fraction": 0.0}, {"up_poles": (1e-9,)}, {"down_poles": (-1e-9, 1e-9)},
    {"standing": float("inf")}, {"reset_width": -1e-12},
])
def test_garbled_parameters_fail(change):
    with pytest.raises(ParameterError):
        typical(**change)


def test_missing_parameter_fails():
    data = typical().to_dict()
    del data["capacitance"]
    with pytest.raises(ParameterError):
        Parameters.from_dict(data)


def test_unknown_parameter_fails():
    data = typical().to_dict()
    data["capacity"] = 1e-12
    with pytest.raises(ParameterError):
        Parameters.from_dict(data)


def test_parameters_survive_a_round_trip():
    noise = Spectrum([1e5, 1e9], [1e-30, 1e-31])
    parameters = typical(noise={"rx": noise}, pump_noise=noise, preset_residuals={1: -3e-12}, steps=(0.0, 1e-12))
    again = Parameters.from_dict(parameters.to_dict())
    assert again.to_dict() == parameters.to_dict()


def test_slow_capacitance_takes_its_charge_late():
    parameters = first_order(0.01, capacitance=1.6e-12, slow_capacitance=0.1e-12, slow_time=4.5e-9)
    loop = Loop(parameters, period=0.1e-9)
    state = np.zeros(len(loop.names)) + loop.kick_up * 1.6e-13
    assert state[loop.vctrl] == pytest.approx(1.6e-13 / 1.5e-12, rel=1e-9)
    for _ in range(2000):
        state = loop.transition @ state
    assert state[loop.vctrl] == pytest.approx(0.1, rel=1e-6)
    assert state[loop.slow] == pytest.approx(0.1, rel=1e-6)


def test_slow_capacitance_above_the_total_fails():
    with pytest.raises(ParameterError):
        typical(slow_capacitance=1.6e-12)


# MEASURED CHARGE CURVE

def curved(**changes):
    # per cycle: 0.5 mA per second of skew up to 2 ps, then 1.1 mA
    values = dict(charge_skews=(2e-12, 5e-12, 12e-12), up_charges=(1e-15, 4.3e-15, 12.0e-15),
                  down_charges=(1e-15, 4.3e-15, 12.0e-15), icp_up=1e-3, icp_down=1e-3)
    values.update(changes)
    return typical(**values)


def test_charge_follows_the_curve_and_its_last_slope():
    loop = Loop(curved())
    assert loop.charges(1e-12) == pytest.approx((0.5e-15, 0.0))
    assert loop.charges(-3.5e-12) == pytest.approx((0.0, 2.65e-15))
    assert loop.charges(19e-12)[0] == pytest.approx(12e-15 + 7e-12 * 7.7e-15 / 7e-12)


def test_locked_reading_inverts_the_curve_on_both_sides():
    charge = 2e-15
    into = Loop(curved(standing=charge * FIN))
    out = Loop(curved(standing=-charge * FIN))
    assert into.locked_reading() == pytest.approx(-(2e-12 + 1e-15 / (3.3e-15 / 3e-12)))
    assert out.locked_reading() == pytest.approx(2e-12 + 1e-15 / (3.3e-15 / 3e-12))


def test_bandwidth_follows_the_slope_at_the_lock_point():
    # with no standing current the lock sits at zero, where the slope is 0.5 mA
    soft = bandwidth(curved(up_poles=(0, 0), down_poles=(0, 0), fast_fraction=1.0))
    plain = bandwidth(typical(icp_up=0.5e-3, icp_down=0.5e-3, up_poles=(0, 0), down_poles=(0, 0),
                              fast_fraction=1.0))
    assert soft == pytest.approx(plain, rel=1e-6)
    # pushed to 3.5 ps by a standing current the slope is 1.1 mA
    charge = 1e-15 + 1.5e-12 * 1.1e-3
    steep = bandwidth(curved(standing=-charge * FIN, up_poles=(0, 0), down_poles=(0, 0), fast_fraction=1.0))
    assert steep / soft == pytest.approx(2.2, rel=0.03)


@pytest.mark.parametrize("change", [
    {"up_charges": (1e-15, 4.3e-15)},
    {"down_charges": (1e-15, 0.5e-15, 12e-15)},
    {"charge_skews": (2e-12, 2e-12, 12e-12)},
    {"up_charges": (1e-15, float("nan"), 12e-15)},
])
def test_garbled_charge_curve_fails(change):
    with pytest.raises(ParameterError):
        curved(**change)
