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


def bench_waves(offset_rise, offset_fall, delay=0.3 * NS, vddl=1.2, period=1 * NS):
    """Waveforms as the samp bench writes them: xdut1 samples the data and xdut2
    its inverse, each offset after the clock rise, with q following the slave."""
    t, clock, data, slave1 = beat_sweep(offset_rise, period=period)
    _, _, _, slave2 = beat_sweep(offset_fall, period=period)
    slave2 = -slave2

    def follow(slave):
        # samples on a clock edge belong to neither window, so q holds the last decision there
        held = slave[np.maximum.accumulate(np.where(slave != 0, np.arange(len(slave)), 0))]
        return np.where(np.interp(t - delay, t, held) > 0, vddl, 0.0)

    return {
        "time": t, "ck": clock, "data": data,
        "slave1": slave1, "slave2": slave2, "q1": follow(slave1), "q2": follow(slave2),
        "idut": np.full_like(t, -1e-3), "idutl": np.full_like(t, -0.5e-3),
    }


def test_figures_of_a_known_sampler():
    wave = bench_waves(-7 * PS, -3 * PS)
    figures = samp_post.figures(wave, 2.5, 1.2, 0.5 * NS)
    assert figures["offset_rise_ps"] == pytest.approx(-7, abs=0.6)
    assert figures["offset_fall_ps"] == pytest.approx(-3, abs=0.6)
    assert figures["offset_ps"] == figures["offset_rise_ps"]
    assert figures["clk_to_q_ns"] == pytest.approx(0.3, abs=0.01)
    assert figures["power_mw"] == pytest.approx(3.1, rel=1e-6)


def test_figures_worst_offset_keeps_its_sign():
    figures = samp_post.figures(bench_waves(-2 * PS, 6 * PS), 2.5, 1.2, 0.5 * NS)
    assert figures["offset_ps"] == pytest.approx(6, abs=0.6)


def test_figures_reject_swapped_samplers_and_garbled_waves():
    wave = bench_waves(-7 * PS, -3 * PS)
    swapped = dict(wave, slave1=wave["slave2"], slave2=wave["slave1"])
    with pytest.raises(ValueError):
        samp_post.figures(swapped, 2.5, 1.2, 0.5 * NS)
    garbled = dict(wave, data=np.where(np.arange(len(wave["time"])) == 5000, np.nan, wave["data"]))
    with pytest.raises(ValueError):
        samp_post.figures(garbled, 2.5, 1.2, 0.5 * NS)
    with pytest.raises(ValueError):
        samp_post.figures(dict(wave, q1=np.full_like(wave["time"], 0.6)), 2.5, 1.2, 0.5 * NS)
