import numpy as np
import pytest

from rawpi import measure
from wavefiles import square

PS = 1e-12
NS = 1e-9


def clock(delay_rise=0.0, delay_fall=0.0, periods=6, period=1 * NS, step=1 * PS):
    """A clock crossing 0 at 0.2 ns + k and 0.7 ns + k, and its copy with the given edge delays."""
    t = np.arange(0, periods * period, step)
    rises = 0.2 * NS + np.arange(periods) * period
    falls = rises + period / 2
    source = square(t, rises, falls, -1, 1, 40 * PS)
    target = square(t, rises + delay_rise, falls + delay_fall, -1, 1, 40 * PS)
    return t, source, target


# SINGLE CROSSINGS

def test_one_crossing_trip_point():
    sweep = np.linspace(1.0, 2.2, 1201)
    flag = 1.2 * np.clip((sweep - 2.0) / 0.004 + 0.5, 0, 1)
    assert measure.one_crossing(sweep, flag, 0.6, "rise") == pytest.approx(2.0, abs=1e-9)
    with pytest.raises(ValueError):
        measure.one_crossing(sweep, flag, 0.6, "fall")


def test_one_crossing_chatter_and_window():
    t, source, _ = clock()
    with pytest.raises(ValueError, match="expected one"):
        measure.one_crossing(t, source, 0.0, "rise")
    found = measure.one_crossing(t, source, 0.0, "rise", start=2.5 * NS, stop=3.5 * NS)
    assert found == pytest.approx(3.2 * NS)


# EDGE DELAYS

def test_edge_delays_rise_and_fall_apart():
    t, source, target = clock(12 * PS, 7 * PS)
    assert measure.edge_delays(t, source, target, "rise") == pytest.approx(np.full(6, 12 * PS))
    assert measure.edge_delays(t, source, target, "fall") == pytest.approx(np.full(6, 7 * PS))
    later = measure.edge_delays(t, source, target, "rise", start=2 * NS)
    assert len(later) == 4


def test_edge_delays_inverting_path():
    t, source, target = clock(9 * PS, 9 * PS)
    delays = measure.edge_delays(t, source, -target, "rise", target_edge="fall")
    assert delays == pytest.approx(np.full(6, 9 * PS))
    # Same sense on an inverted output reads half a period late.
    wrong = measure.edge_delays(t, source, -target, "rise")
    assert wrong == pytest.approx(np.full(6, 509 * PS))


def test_edge_delays_levels():
    t, source, target = clock(10 * PS, 10 * PS)
    delays = measure.edge_delays(t, source, 0.6 + 0.6 * target, "rise", target_level=0.6)
    assert delays == pytest.approx(np.full(6, 10 * PS))


def test_edge_delays_missed_edge():
    t, source, _ = clock()
    target = square(t, [0.25 * NS, 2.25 * NS], [0.75 * NS, 2.75 * NS], -1, 1, 40 * PS)
    with pytest.raises(ValueError, match="missed"):
        measure.edge_delays(t, source, target, "rise", limit=1 * NS)
    with pytest.raises(ValueError):
        measure.edge_delays(t, source, np.full_like(t, -1.0), "rise")


# SLOPE

def test_crossing_slope_sine():
    t = np.arange(0, 4 * NS, 0.5 * PS)
    frequency, amplitude = 3e9, 0.3
    v = amplitude * np.sin(2 * np.pi * frequency * t)
    slope = measure.crossing_slope(t, v, 2 * PS, start=0.1 * NS)
    assert slope == pytest.approx(2 * np.pi * frequency * amplitude, rel=1e-3)


def test_crossing_slope_ramp_both_senses():
    t, source, _ = clock()
    # 2 V in 40 ps on both edges
    assert measure.crossing_slope(t, source, 2 * PS) == pytest.approx(2 / (40 * PS))
    with pytest.raises(ValueError):
        measure.crossing_slope(t, source, 2 * PS, start=5.5 * NS, least=2)
    with pytest.raises(ValueError):
        measure.crossing_slope(t, source, 0.0)


# PULSES

def test_pulse_widths():
    t = np.arange(0, 3 * NS, 1 * PS)
    rises = np.array([0.2, 1.2, 2.2]) * NS
    widths = np.array([50, 62, 71]) * PS
    v = square(t, rises, rises + widths, -0.3, 0.3, 5 * PS)
    assert measure.pulse_widths(t, v) == pytest.approx(widths)
    assert measure.pulse_widths(t, v, start=1 * NS) == pytest.approx(widths[1:])
    # a pulse still high at stop is left out
    assert measure.pulse_widths(t, v, stop=2.25 * NS) == pytest.approx(widths[:2])
    assert len(measure.pulse_widths(t, -np.ones_like(t))) == 0


# SAMPLES

def test_value_at():
    x = np.linspace(1.1, 2.0, 19)
    assert measure.value_at(x, 2 * x, 1.5) == pytest.approx(3.0)
    with pytest.raises(ValueError):
        measure.value_at(x, 2 * x, 2.05)


def test_time_average():
    t = np.concatenate([np.linspace(0, 1, 5), np.linspace(1.5, 3, 4)]) * NS
    assert measure.time_average(t, 2 * t / NS) == pytest.approx(3.0)
    with pytest.raises(ValueError):
        measure.time_average(t[:1], t[:1])


# LOGGED FIGURES

def test_logged_figure():
    log = "noise_uv2 = 3\nnoise_uv = 567.096 \nx = 1\n"
    assert measure.logged_figure(log, "noise_uv") == pytest.approx(567.096)


@pytest.mark.parametrize("log", [
    "",
    "noise_uv = 1\nnoise_uv = 2\n",
    "noise_uv = nan\n",
    "noise_uv = 5.6.7\n",
    "noise_uv = \n",
])
def test_logged_figure_bad(log):
    with pytest.raises(ValueError):
        measure.logged_figure(log, "noise_uv")
