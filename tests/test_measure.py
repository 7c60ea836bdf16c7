from pathlib import Path

import numpy as np
import pytest

from rawpi import measure

CASES = Path(__file__).parent / "cases"
PS = 1e-12
NS = 1e-9


def trapezoid(periods=4, step=0.0137 * NS):
    """Swing -1 to 1, period 1 ns, 0.1 ns ramps, crossing 0 at 0.15 ns (rise) and 0.55 ns (fall)."""
    corners_t, corners_v = [], []
    for k in range(periods):
        corners_t += [k + 0.1, k + 0.2, k + 0.5, k + 0.6]
        corners_v += [-1, 1, 1, -1]
    t = np.arange(0, periods * NS, step)
    return t, np.interp(t, np.array(corners_t) * NS, corners_v, left=-1, right=-1)


# WRDATA

def test_wrdata_written_by_ngspice():
    # Written by ngspice 45 with a name holding spaces and one over 15 characters.
    data = measure.read_wrdata(CASES / "wrdata_ngspice45.txt")
    assert list(data) == ["time", "v(a)", "v(a) - v(long_node_name_of_the_divider)",
                          "v(long_node_name_of_the_divider)", "i(v1)"]
    assert data["time"][3] == pytest.approx(4e-13)
    assert data["i(v1)"][3] == pytest.approx(-2e-7)
    assert data["v(a) - v(long_node_name_of_the_divider)"][3] == pytest.approx(2e-4)


def test_wrdata_names_selected():
    data = measure.read_wrdata(CASES / "wrdata_ngspice45.txt", ["I(V1)", "v(a)"])
    assert list(data) == ["time", "I(V1)", "v(a)"]
    assert data["v(a)"][4] == pytest.approx(8e-4)


def test_wrdata_missing_name():
    with pytest.raises(ValueError, match="no vector"):
        measure.read_wrdata(CASES / "wrdata_ngspice45.txt", ["v(b)"])


def test_wrdata_missing_file(tmp_path):
    with pytest.raises(ValueError):
        measure.read_wrdata(tmp_path / "absent.txt")


@pytest.mark.parametrize("text", [
    "",
    " time            v(a)\n",
    " time            v(a)\n 0.0e+00  1.0e+00\n 1.0e-12  1.0e+0x\n",
    " time            v(a)\n 0.0e+00  1.0e+00\n 1.0e-12  1.0e+00  2.0e+00\n",
    " time            v(a)\n 0.0e+00  1.0e+00\n 1.0e-12  nan\n",
    " time            v(a)\n 1.0e-12  1.0e+00\n 0.0e+00  1.0e+00\n",
])
def test_wrdata_garbled(tmp_path, text):
    path = tmp_path / "bad.txt"
    path.write_text(text)
    with pytest.raises(ValueError):
        measure.read_wrdata(path)


# EDGES AND DUTY

def test_crossings_trapezoid():
    t, v = trapezoid()
    rises = measure.crossings(t, v, 0.0, "rise")
    falls = measure.crossings(t, v, 0.0, "fall")
    assert rises == pytest.approx((np.arange(4) + 0.15) * NS, abs=1e-6 * PS)
    assert falls == pytest.approx((np.arange(4) + 0.55) * NS, abs=1e-6 * PS)
    both = measure.crossings(t, v, 0.0, "both")
    assert both == pytest.approx(np.sort(np.concatenate([rises, falls])))


def test_crossings_level():
    t, v = trapezoid()
    assert measure.crossings(t, v, 0.5, "rise")[0] == pytest.approx(0.175 * NS)
    assert measure.crossings(t, v, 0.5, "fall")[0] == pytest.approx(0.525 * NS)


def test_crossings_sine():
    t = np.linspace(0, 3 * NS, 3001)
    v = np.sin(2 * np.pi * 1e9 * t + 0.3)
    rises = measure.crossings(t, v, edge="rise")
    expected = (np.arange(1, 4) - 0.3 / (2 * np.pi)) * NS
    assert rises == pytest.approx(expected, abs=0.01 * PS)


def test_crossings_bad_edge():
    t, v = trapezoid()
    with pytest.raises(ValueError):
        measure.crossings(t, v, 0.0, "rising")


def test_duty_and_period():
    t, v = trapezoid()
    assert measure.duty_pct(t, v) == pytest.approx(40.0, abs=1e-6)
    assert measure.duty_pct(t, -v) == pytest.approx(60.0, abs=1e-6)
    assert measure.duty_pct(t, v, level=0.5) == pytest.approx(35.0, abs=1e-6)
    assert measure.mean_period(t, v) == pytest.approx(1 * NS)


def test_duty_too_few_periods():
    t, v = trapezoid()
    with pytest.raises(ValueError, match="whole periods"):
        measure.duty_pct(t, v, start=1.5 * NS)


# TAPS

def taps(shifts, period=333.3 * PS, start=50 * PS):
    times = start + np.arange(8) * period / 8
    for tap, shift in shifts.items():
        times[tap - 1] += shift
    return times, period


@pytest.mark.parametrize("shifts, expected", [
    ({4: 2.0 * PS, 5: 0.5 * PS}, 2.0 * PS),
    ({4: -3.0 * PS, 5: -0.5 * PS}, -3.0 * PS),
])
def test_tap_spacing_worst(shifts, expected):
    times, period = taps(shifts)
    spacings, error = measure.tap_spacing(times, period)
    assert error == pytest.approx(expected)
    assert spacings.sum() == pytest.approx(period)
    assert spacings[3] - period / 8 == pytest.approx(shifts[5] - shifts[4])


def test_tap_spacing_last_interval_and_capture():
    times, period = taps({8: 1.5 * PS})
    times[1] -= period
    times[5] += 2 * period
    spacings, error = measure.tap_spacing(times, period)
    assert spacings[6] - period / 8 == pytest.approx(1.5 * PS)
    assert spacings[7] - period / 8 == pytest.approx(-1.5 * PS)
    assert abs(error) == pytest.approx(1.5 * PS)


def test_tap_spacing_needs_eight():
    with pytest.raises(ValueError):
        measure.tap_spacing(np.arange(7) * PS, 333 * PS)


# INTERPOLATOR

PERIOD = 333.3 * PS
STEP = PERIOD / 128


def bowed(bows, tap_errors=None):
    """Delays for codes 0 to 128 with a half-sine bow of the given peak in each listed interval."""
    codes = np.arange(129)
    delays = 20 * PS + codes * STEP
    for interval, peak in bows.items():
        within = np.arange(17)
        delays[interval * 16 + within] += peak * np.sin(np.pi * within / 16)
    for tap, error in (tap_errors or {}).items():
        # Move an interval end and both neighbouring intervals along with it.
        ramp = np.interp(codes, [(tap - 1) * 16, tap * 16, (tap + 1) * 16], [0, error, 0])
        delays += ramp
    return delays


@pytest.mark.parametrize("bows, expected", [
    ({2: 0.5 * PS, 5: -0.8 * PS}, -0.8 * PS),
    ({2: 0.9 * PS, 5: -0.3 * PS}, 0.9 * PS),
])
def test_interval_inl(bows, expected):
    assert measure.interval_inl(bowed(bows)) == pytest.approx(expected)


def test_interval_inl_against_measured_ends():
    delays = bowed({3: 0.6 * PS}, tap_errors={2: 2.0 * PS, 6: -1.0 * PS})
    assert measure.interval_inl(delays) == pytest.approx(0.6 * PS)
    assert measure.phase_inl(delays, PERIOD) > 1.0 * PS


def test_interval_inl_wrong_length():
    with pytest.raises(ValueError):
        measure.interval_inl(np.arange(128) * STEP)


def test_phase_inl():
    delays = 20 * PS + np.arange(129) * STEP
    delays[40] += 3.0 * PS
    delays[90] -= 1.0 * PS
    assert measure.phase_inl(delays, PERIOD) == pytest.approx(2.0 * PS)
    assert measure.phase_inl(delays[:-1], PERIOD, closed=False) == pytest.approx(2.0 * PS)


def test_phase_inl_period():
    # A grid of the wrong period shows as a tilt: 0.1 ps a code over 128 codes.
    delays = np.arange(129) * (STEP + 0.1 * PS)
    assert measure.phase_inl(delays, PERIOD) == pytest.approx(6.4 * PS)


def test_monotonic():
    delays = np.arange(129) * STEP
    assert measure.monotonic(delays) == 1
    flat = delays.copy()
    flat[50] = flat[49]
    assert measure.monotonic(flat) == 0
    backward = delays.copy()
    backward[50] -= 1.5 * STEP
    assert measure.monotonic(backward) == 0


def test_unwrap_delays():
    true = 100 * PS + np.arange(129) * 2.6 * PS
    wrapped = np.mod(true, PERIOD)
    wrapped[7] += PERIOD
    assert measure.unwrap_delays(wrapped, PERIOD) == pytest.approx(true)


# WORST AND POWER

def test_worst_both_orders():
    assert measure.worst([49.0, 51.5, 50.2], 50) == 51.5
    assert measure.worst([51.5, 47.9], 50) == 47.9
    assert measure.worst([47.9, 51.5], 50) == 47.9
    with pytest.raises(ValueError):
        measure.worst([], 50)


def test_average_power():
    t = np.concatenate([np.linspace(0, 1, 7), np.linspace(1.1, 4, 30)]) * NS
    vdda_current = -0.04 * t / t[-1]
    vddl_current = np.full_like(t, -0.01)
    power = measure.average_power_mw(t, [(vdda_current, 2.5), (vddl_current, 1.2)])
    assert power == pytest.approx(50.0 + 12.0)
    assert measure.average_power_mw(t, [(-vddl_current, 1.2)]) == pytest.approx(-12.0)
    window = measure.average_power_mw(t, [(vdda_current, 2.5)], start=1.95 * NS)
    assert window == pytest.approx(0.04 * 2.5 * 0.75 * 1e3)


def test_average_power_short_window():
    t = np.linspace(0, 1, 11) * NS
    with pytest.raises(ValueError):
        measure.average_power_mw(t, [(np.zeros(11), 2.5)], start=2 * NS)


# LOGS

def test_cpu_seconds():
    assert measure.cpu_seconds("x\nTotal CPU time (seconds) = 12.345 \n") == pytest.approx(12.345)
    calls = "CPU time since last call: 1.500 seconds.\nCPU time since last call: 2.250 seconds.\n"
    assert measure.cpu_seconds(calls) == pytest.approx(3.75)


def test_cpu_seconds_elapsed_only():
    log = "No. of Data Rows : 208\nTotal analysis time (seconds) = 0.0018\n\nTotal elapsed time (seconds) = 0.013 \n"
    with pytest.raises(ValueError):
        measure.cpu_seconds(log)
    assert measure.cpu_seconds(log, elapsed_ok=True) == pytest.approx(0.013)
    with pytest.raises(ValueError):
        measure.cpu_seconds("")


# LOCK

def test_lock_settled():
    times = np.arange(200) * 0.333 * NS
    settling = 30 * PS * np.exp(-np.arange(200) / 20) + 0.2 * PS * np.sin(np.arange(200))
    assert measure.lock_settled(times, settling, 1 * PS, 32)
    assert not measure.lock_settled(times[:60], settling[:60], 1 * PS, 32)

    drifting = np.linspace(0, 3.6 * PS, 200)
    assert not measure.lock_settled(times, drifting, 1 * PS, 100)



def test_settling_time():
    times = np.arange(40) * 0.5 * NS
    errors = np.full(40, 0.5 * PS)
    errors[:10] = 5 * PS
    errors[6] = 0.2 * PS
    assert measure.settling_time(times, errors, 1 * PS, 0.0) == pytest.approx(5 * NS)
    errors[-1] = -1.5 * PS
    with pytest.raises(ValueError):
        measure.settling_time(times, errors, 1 * PS, 0.0)


def test_lock_too_few_samples():
    with pytest.raises(ValueError):
        measure.lock_settled(np.arange(10.0), np.zeros(10), 1e-12, 32)


def test_phase_errors_sign_and_size():
    reference = np.arange(10) * 333e-12
    early = reference[1:-1] - 30e-12
    late = reference[1:-1] + 12e-12
    assert np.allclose(measure.phase_errors(reference, early)[1], -30e-12)
    assert np.allclose(measure.phase_errors(reference, late)[1], 12e-12)


def test_phase_errors_nearest_edge_either_side():
    reference = np.array([0.0, 1.0, 2.0, 3.0])
    edges, errors = measure.phase_errors(reference, np.array([0.9, 2.2]))
    assert np.allclose(errors, [-0.1, 0.2])
    edges, errors = measure.phase_errors(reference, np.array([1.2, 2.9]))
    assert np.allclose(errors, [0.2, -0.1])


def test_phase_errors_drops_edges_outside():
    edges, errors = measure.phase_errors(np.array([1.0, 2.0]), np.array([0.5, 1.1, 2.5]))
    assert np.allclose(edges, [1.1])


@pytest.mark.parametrize("reference, edges", [
    ([1.0], [1.0]),
    ([1.0, 0.5, 2.0], [1.0]),
    ([0.0, 1.0], [5.0]),
])
def test_phase_errors_bad_input(reference, edges):
    with pytest.raises(ValueError):
        measure.phase_errors(np.array(reference), np.array(edges))


def test_mean_skew_has_its_sign_and_size():
    t = np.linspace(0, 10e-9, 2001)
    ref = np.sin(2 * np.pi * 3e9 * t)
    late = np.sin(2 * np.pi * 3e9 * (t - 4e-12))
    early = np.sin(2 * np.pi * 3e9 * (t + 3e-12))
    assert measure.mean_skew(t, ref, late, 2e-9) == pytest.approx(4e-12, abs=0.05e-12)
    assert measure.mean_skew(t, ref, early, 2e-9) == pytest.approx(-3e-12, abs=0.05e-12)


def test_mean_skew_without_edges_fails():
    t = np.linspace(0, 10e-9, 2001)
    ref = np.sin(2 * np.pi * 3e9 * t)
    with pytest.raises(ValueError):
        measure.mean_skew(t, ref, np.zeros_like(t) - 1.0, 2e-9)
    with pytest.raises(ValueError):
        measure.mean_skew(t, ref, ref, 11e-9)
