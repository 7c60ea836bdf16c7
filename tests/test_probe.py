import importlib.util
from pathlib import Path

import numpy as np
import pytest

from rawpi import search

ROOT = Path(__file__).resolve().parent.parent
SPEC = importlib.util.spec_from_file_location("probe_bench", ROOT / "benches" / "probe.py")
probe = importlib.util.module_from_spec(SPEC)
SPEC.loader.exec_module(probe)

VDDL = 1.2
T = np.linspace(0, 10e-9, 2001)


def rail(level):
    return np.full_like(T, level * VDDL)


def test_reading_keeps_each_sampler_in_its_place():
    outputs = [rail(1), rail(0), rail(0), rail(1)]
    assert probe.sampler_reading(T, outputs, VDDL, 7e-9) == (1, 0, 0, 1)
    outputs = [rail(0), rail(1), rail(1), rail(0)]
    assert probe.sampler_reading(T, outputs, VDDL, 7e-9) == (0, 1, 1, 0)


def test_reading_ignores_a_change_before_the_window():
    settling = np.where(T < 5e-9, VDDL, 0.0)
    assert probe.sampler_reading(T, [settling, rail(0), rail(0), rail(0)], VDDL, 7e-9) == (0, 0, 0, 0)


def test_a_sampler_that_toggles_or_hangs_fails():
    toggling = np.where(np.sin(2 * np.pi * 3e9 * T) > 0, VDDL, 0.0)
    with pytest.raises(ValueError):
        probe.sampler_reading(T, [rail(0), toggling, rail(0), rail(0)], VDDL, 7e-9)
    with pytest.raises(ValueError):
        probe.sampler_reading(T, [rail(0), rail(0), np.full_like(T, 0.5 * VDDL), rail(0)], VDDL, 7e-9)
    with pytest.raises(ValueError):
        probe.sampler_reading(T, [rail(0)] * 4, VDDL, 11e-9)


def test_short_of_half_period_is_the_residual_negated():
    assert probe.short_of_half_period({2: -4.5e-12, 1: -30e-12}, 2) == pytest.approx(4.5e-12)
    assert probe.short_of_half_period({2: 6e-12}, 2) == pytest.approx(-6e-12)


def test_lockable_missed_only_when_band_zero_is_short():
    failed = search.Outcome(failed=True)
    assert probe.lockable_missed(failed, {0: -8e-12, 1: 14e-12}) == 1
    assert probe.lockable_missed(failed, {0: 3e-12, 1: 14e-12}) == 0
    assert probe.lockable_missed(search.Outcome(chosen=1), {1: -30e-12}) == 0
    with pytest.raises(ValueError):
        probe.lockable_missed(failed, {1: 14e-12})
