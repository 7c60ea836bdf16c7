import pytest

from rawpi.model import coldstart
from rawpi.model.parameters import ParameterError, Parameters

FIN = 3e9
LOGIC = 32 / FIN


def parameters(**changes):
    values = dict(fin=FIN, line_gain=90e-12, fast_fraction=0.83, slow_time=4.5e-9, capacitance=1.55e-12,
                  icp_up=1e-3, icp_down=1e-3, up_poles=(1.3e-9, 1.3e-9), down_poles=(1.3e-9, 1.3e-9),
                  reset_width=60e-12, band=1, window=(1.2, 1.9), offset_acquire=25e-9)
    values.update(changes)
    return Parameters(**values)


def straight(at_lock_v=1.55):
    # half a period of 3 GHz at at_lock_v, 90 ps/V
    return coldstart.curve_of([-90e-12, 0.5 / FIN + 90e-12 * at_lock_v], [1.1, 2.0])


def test_cold_start_adds_reset_search_and_lock_count():
    parts = coldstart.cold_start(parameters(), FIN, straight(), preset=1.9)
    assert parts["reset"] == pytest.approx(3 * LOGIC)          # 25 ns in 10.7 ns cycles
    assert parts["search"] == pytest.approx(36 * LOGIC)
    assert parts["lock_count"] == pytest.approx(32 * LOGIC)
    assert parts["settle"] < parts["lock_count"]
    assert parts["total"] == pytest.approx(71 * LOGIC)


def test_band_zero_costs_a_fourth_search_step():
    parts = coldstart.cold_start(parameters(band=0), FIN, straight(), preset=1.9)
    assert parts["search"] == pytest.approx(48 * LOGIC)
    assert parts["total"] == pytest.approx(83 * LOGIC)


def test_cold_start_at_two_gigahertz_takes_longer_cycles():
    curve = coldstart.curve_of([-90e-12, 0.25e-9 + 90e-12 * 1.55], [1.1, 2.0])
    parts = coldstart.cold_start(parameters(fin=2e9), 2e9, curve, preset=1.9)
    assert parts["total"] == pytest.approx((2 + 36 + 32) * 16e-9)


def test_slow_settling_sets_the_cold_start():
    # a pump a hundred times weaker settles after the lock count is done
    weak = parameters(icp_up=1e-5, icp_down=1e-5)
    parts = coldstart.cold_start(weak, FIN, straight(), preset=1.9)
    assert parts["settle"] > parts["lock_count"]
    assert parts["total"] == pytest.approx(parts["reset"] + parts["search"] + parts["settle"])


def test_no_lock_in_reach_fails():
    # the band stays short of half a period down to 0 V, so vctrl runs out of range
    short = coldstart.curve_of([-20e-12, 100e-12], [1.1, 2.0])
    with pytest.raises(ParameterError):
        coldstart.cold_start(parameters(), FIN, short, preset=1.9)
