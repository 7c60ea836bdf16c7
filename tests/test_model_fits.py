import numpy as np
import pytest

from rawpi.model import fits

PERIOD = 1 / 3e9


# LINE SWEEP

def line_wave(delay_of_time, stop=12e-9, step=1e-12):
    """C0 and S1 to S4 as sines, each stage a quarter of the line's delay later."""
    t = np.arange(0.0, stop, step)
    delay = delay_of_time(t)
    wave = {"time": t, "ref": np.sin(2 * np.pi * t / PERIOD)}
    for index, name in enumerate(("t1", "t2", "t3", "t4"), start=1):
        wave[name] = np.sin(2 * np.pi * (t - index * delay / 4) / PERIOD)
    return wave


def test_sweep_points_read_the_line_delay():
    wave = line_wave(lambda t: np.full_like(t, 150e-12))
    points = fits.sweep_points(wave, PERIOD, 0.5e-9, np.full_like(wave["time"], 1.5))
    assert points[:, 2] == pytest.approx(150e-12, abs=0.05e-12)
    assert points[:, 1] == pytest.approx(1.5)


def test_sweep_points_follow_a_ramp_and_its_effective_vctrl():
    ramp = lambda t: 140e-12 + 3e-12 * t / 1e-9   # noqa: E731
    wave = line_wave(ramp)
    effective = 2.0 - 0.1 * wave["time"] / 1e-9
    points = fits.sweep_points(wave, PERIOD, 0.5e-9, effective)
    middle = points[:, 0]
    assert points[:, 2] == pytest.approx(ramp(middle), abs=1e-12)
    slope = np.polyfit(middle, points[:, 2], 1)[0]
    assert slope == pytest.approx(3e-12 / 1e-9, rel=0.02)
    assert points[:, 1] == pytest.approx(2.0 - 0.1 * middle / 1e-9, abs=2e-3)


def test_sweep_without_edges_fails():
    t = np.arange(0, 5e-9, 1e-12)
    wave = {"time": t, "ref": np.sin(2 * np.pi * t / PERIOD)}
    for name in ("t1", "t2", "t3", "t4"):
        wave[name] = np.full_like(t, -0.1)
    with pytest.raises(fits.FitError):
        fits.sweep_points(wave, PERIOD, 0.5e-9, np.ones_like(t))


def test_lock_point_of_a_straight_line():
    vctrl = np.linspace(1.1, 2.0, 20)
    delay = 180e-12 - 90e-12 * (vctrl - 1.2)
    point, slope, _ = fits.lock_point(vctrl, delay, PERIOD / 2)
    assert point == pytest.approx(1.2 + (180e-12 - PERIOD / 2) / 90e-12, abs=1e-6)
    assert slope == pytest.approx(90e-12, rel=1e-6)


def test_lock_point_outside_the_sweep_fails():
    vctrl = np.linspace(1.1, 2.0, 20)
    with pytest.raises(fits.FitError):
        fits.lock_point(vctrl, 400e-12 - 90e-12 * vctrl, PERIOD / 2)


def test_rising_delay_fails():
    vctrl = np.linspace(1.1, 2.0, 20)
    with pytest.raises(fits.FitError):
        fits.lock_point(vctrl, 100e-12 + 40e-12 * vctrl, PERIOD / 2)


# VARACTOR NETWORK

def network(frequency, share, tau):
    w = 2 * np.pi * frequency
    return (1 + 1j * w * share * tau) / (1 + 1j * w * tau)


def test_pole_zero_of_a_known_network():
    frequency = np.geomspace(1e6, 10e9, 30)
    share, tau = fits.pole_zero(frequency, network(frequency, 0.83, 4.5e-9))
    assert share == pytest.approx(0.83, rel=1e-4)
    assert tau == pytest.approx(4.5e-9, rel=1e-4)


def test_pole_zero_tells_a_fast_network_from_a_slow_one():
    frequency = np.geomspace(1e6, 10e9, 30)
    fast = fits.pole_zero(frequency, network(frequency, 0.6, 1e-9))
    slow = fits.pole_zero(frequency, network(frequency, 0.9, 9e-9))
    assert fast[1] == pytest.approx(1e-9, rel=1e-3) and slow[1] == pytest.approx(9e-9, rel=1e-3)
    assert fast[0] == pytest.approx(0.6, rel=1e-3) and slow[0] == pytest.approx(0.9, rel=1e-3)


def test_pole_zero_rejects_a_network_it_does_not_fit():
    frequency = np.geomspace(1e6, 10e9, 30)
    two = network(frequency, 0.8, 10e-9) * network(frequency, 0.7, 0.1e-9)
    with pytest.raises(fits.FitError):
        fits.pole_zero(frequency, two)


def test_capacitance_of_a_capacitor_and_its_sign():
    frequency = np.array([1e6, 20e6])
    current = 1j * 2 * np.pi * frequency * 1.6e-12 + 1e-6
    assert fits.capacitance(frequency, current) == pytest.approx([1.6e-12, 1.6e-12])
    with pytest.raises(fits.FitError):
        fits.capacitance(frequency, -current)


# PUMP STEP

def test_two_pole_step_ends_at_one_and_starts_flat():
    t = np.array([-1e-9, 0.0, 1e-12, 50e-9])
    for taus in ((1.3e-9, 0.4e-9), (1.3e-9, 1.3e-9), (1.3e-9, 0.0)):
        response = fits.two_pole_step(t, *taus)
        assert response[0] == 0 and response[-1] == pytest.approx(1)
    assert fits.two_pole_step(t, 1.3e-9, 0.4e-9)[2] < 1e-5


def test_cycle_average_removes_ripple():
    t = np.arange(0, 10 * PERIOD, PERIOD / 200)
    y = 2.0 + np.sin(2 * np.pi * t / PERIOD) + 0.3 * np.sin(6 * np.pi * t / PERIOD)
    _, mean = fits.cycle_average(t, y, PERIOD)
    assert mean == pytest.approx(2.0, abs=1e-3)


@pytest.mark.parametrize("taus", [(1.3e-9, 0.4e-9), (0.5e-9, 0.45e-9), (2.0e-9, 0.1e-9)])
def test_fit_step_finds_two_poles_under_ripple(taus):
    t = np.arange(0, 14e-9, PERIOD / 100)
    edge = 4e-9
    y = 50e-6 + 300e-6 * fits.two_pole_step(t - edge, *taus) + 200e-6 * np.sin(2 * np.pi * t / PERIOD)
    before, size, tau1, tau2 = fits.fit_step(t, y, 1e-9, 13.5e-9, edge, PERIOD)
    assert before == pytest.approx(50e-6, rel=1e-3)
    assert size == pytest.approx(300e-6, rel=1e-3)
    assert tau1 == pytest.approx(taus[0], rel=0.03)
    assert tau2 == pytest.approx(taus[1], rel=0.05)


def test_fit_step_of_a_falling_step():
    t = np.arange(0, 14e-9, PERIOD / 100)
    y = 50e-6 - 300e-6 * fits.two_pole_step(t - 4e-9, 1.3e-9, 0.4e-9)
    _, size, tau1, _ = fits.fit_step(t, y, 1e-9, 13.5e-9, 4e-9, PERIOD)
    assert size == pytest.approx(-300e-6, rel=1e-3)
    assert tau1 == pytest.approx(1.3e-9, rel=0.03)


def test_fit_step_rejects_a_shape_it_cannot_fit():
    t = np.arange(0, 14e-9, PERIOD / 100)
    y = np.where(t > 4e-9, 1.0, 0.0) * np.where(t > 8e-9, -1.0, 1.0)
    with pytest.raises(fits.FitError):
        fits.fit_step(t, y, 1e-9, 13.5e-9, 4e-9, PERIOD)


def test_fit_step_without_a_step_fails():
    t = np.arange(0, 14e-9, PERIOD / 100)
    with pytest.raises(fits.FitError):
        fits.fit_step(t, np.full_like(t, 1e-6), 1e-9, 13.5e-9, 4e-9, PERIOD)


# PFD PULSES AND STEPS

def test_mean_pulse_width():
    t = np.arange(0, 10 * PERIOD, 0.1e-12)
    phase = (t % PERIOD)
    up = np.where(phase < 60e-12, 1.0, -1.0)
    assert fits.mean_pulse_width(t, up, PERIOD, 9 * PERIOD) == pytest.approx(60e-12, abs=0.2e-12)
    with pytest.raises(fits.FitError):
        fits.mean_pulse_width(t, -np.ones_like(t), 0, 9 * PERIOD)


def test_step_table_of_an_even_interpolator():
    t = np.arange(0, 54 * PERIOD, 0.2e-12)
    changes = np.arange(0, 18) * 3 * PERIOD
    code = np.clip(np.searchsorted(changes, t, side="right") - 1, 0, 17)
    reference = np.sin(2 * np.pi * t / PERIOD)
    output = np.sin(2 * np.pi * (t - 10e-12 - code * PERIOD / 128) / PERIOD)
    table = fits.step_table(t, output, reference, list(changes) + [t[-1]], PERIOD)
    assert len(table) == 18
    assert table[:17] == pytest.approx(np.arange(17) * PERIOD / 128, abs=0.1e-12)


def test_step_table_keeps_a_backward_step():
    t = np.arange(0, 6 * PERIOD, 0.2e-12)
    changes = [0.0, 2 * PERIOD, 4 * PERIOD, t[-1]]
    reference = np.sin(2 * np.pi * t / PERIOD)
    shift = np.select([t < 2 * PERIOD, t < 4 * PERIOD], [20e-12, 25e-12], 22e-12)
    output = np.sin(2 * np.pi * (t - shift) / PERIOD)
    table = fits.step_table(t, output, reference, changes, PERIOD)
    assert table == pytest.approx([0.0, 5e-12, 2e-12], abs=0.1e-12)


def test_fit_steps_finds_each_size_and_the_shared_poles():
    t = np.arange(0, 14e-9, PERIOD / 100)
    edges = [3e-9, 6e-9, 9e-9]
    sizes = [20e-6, 35e-6, 80e-6]
    y = 10e-6 + 100e-6 * np.sin(2 * np.pi * t / PERIOD)
    for edge, size in zip(edges, sizes):
        y = y + size * fits.two_pole_step(t - edge, 1.2e-9, 0.5e-9)
    before, found, tau1, tau2 = fits.fit_steps(t, y, 1e-9, 13.9e-9, edges, PERIOD)
    assert before == pytest.approx(10e-6, rel=1e-3)
    assert found == pytest.approx(sizes, rel=2e-3)
    assert (tau1, tau2) == pytest.approx((1.2e-9, 0.5e-9), rel=0.03)


def test_fit_steps_needs_time_after_the_last_step():
    t = np.arange(0, 10e-9, PERIOD / 100)
    y = fits.two_pole_step(t - 3e-9, 1e-9, 0.3e-9)
    with pytest.raises(fits.FitError):
        fits.fit_steps(t, y, 1e-9, 9.9e-9, [3e-9, 9.8e-9], PERIOD)


def test_step_table_without_output_edges_says_so():
    t = np.arange(0, 6 * PERIOD, 0.2e-12)
    reference = np.sin(2 * np.pi * t / PERIOD)
    with pytest.raises(fits.NoEdge):
        fits.step_table(t, np.full_like(t, 0.3), reference, [0.0, 3 * PERIOD, t[-1]], PERIOD)
