import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "benches"))

import samp_post  # noqa: E402

PS = 1e-12
NS = 1e-9


def beat_sweep(offset, cycles=40, beat=1 * PS, first=-20 * PS, period=1 * NS):
    """Clock and data sines whose skew walks by beat a cycle, and a slave that
    decides as an ideal sampler placed offset after the clock rise."""
    t = np.arange(0, (cycles + 2) * period, period / 400)
    clock = np.sin(2 * np.pi * t / period)
    data_period = period + beat
    data = np.sin(2 * np.pi * (t - first) / data_period)
    slave = np.zeros_like(t)
    for k in range(1, cycles + 2):
        edge = k * period
        decision = np.sin(2 * np.pi * (edge + offset - first) / data_period) > 0
        window = (t > edge) & (t <= edge + period)
        slave[window] = 1.0 if decision else -1.0
    return t, clock, data, slave


def test_sweep_finds_a_known_offset():
    t, clock, data, slave = beat_sweep(-7 * PS)
    rises, skews, decisions = samp_post.sweep(t, clock, data, slave, 0.5 * NS)
    offset, first = samp_post.decision_flip(skews, decisions)
    assert offset == pytest.approx(-7 * PS, abs=0.6 * PS)
    assert decisions[first - 1] and not decisions[first]


def test_sweep_sign_of_a_late_sampler():
    t, clock, data, slave = beat_sweep(5 * PS)
    _, skews, decisions = samp_post.sweep(t, clock, data, slave, 0.5 * NS)
    offset, _ = samp_post.decision_flip(skews, decisions)
    assert offset == pytest.approx(5 * PS, abs=0.6 * PS)


def test_flip_midpoint_and_index():
    offset, first = samp_post.decision_flip([-3, -2, -1, 0, 1], [False, False, False, True, True])
    assert offset == -0.5
    assert first == 3


def test_flip_rejects_chatter_and_no_flip():
    with pytest.raises(ValueError):
        samp_post.decision_flip([0, 1, 2, 3], [True, False, True, False])
    with pytest.raises(ValueError):
        samp_post.decision_flip([0, 1, 2], [True, True, True])


def test_flip_rejects_unsorted_or_ragged_input():
    with pytest.raises(ValueError):
        samp_post.decision_flip([0, 2, 1], [True, False, False])
    with pytest.raises(ValueError):
        samp_post.decision_flip([0, 1], [True])


def test_sweep_rejects_a_short_trace():
    t = np.linspace(0, 1 * NS, 50)
    with pytest.raises(ValueError):
        samp_post.sweep(t, np.sin(2 * np.pi * t / NS), np.zeros_like(t), np.zeros_like(t), 0.0)


def test_clock_to_q_known_delay_and_bad_levels():
    t = np.linspace(0, 4 * NS, 4001)
    q = np.where(t < 1.5 * NS, 0.0, 1.2)
    assert samp_post.clock_to_q(t, q, 1.0 * NS, 1.2, True) == pytest.approx(0.5 * NS, abs=2e-12)
    with pytest.raises(ValueError):
        samp_post.clock_to_q(t, q, 1.0 * NS, 1.2, False)
    with pytest.raises(ValueError):
        samp_post.clock_to_q(t, np.full_like(t, 0.6), 1.0 * NS, 1.2, True)
