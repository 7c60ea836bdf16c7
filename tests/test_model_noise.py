import math

import numpy as np
import pytest

from rawpi.model import noise
from rawpi.model.parameters import ParameterError, Parameters, Spectrum

FIN = 3e9


def loop(**changes):
    values = dict(fin=FIN, line_gain=80e-12, fast_fraction=1.0, slow_time=4.5e-9,
                  capacitance=80e-12 * 1e-3 / 0.01, icp_up=1e-3, icp_down=1e-3)
    values.update(changes)
    return Parameters(**values)


def lowpass(level, corner, top=1e13, points=200):
    frequency = np.geomspace(1e4, top, points)
    return Spectrum(frequency, level / (1 + (frequency / corner) ** 2))


# INTEGRALS

def test_flat_spectrum_integrates_to_level_times_width():
    flat = Spectrum([1e3, 1e6, 1e9, 1e10], [4e-18] * 4)
    assert noise.integrate(flat, 1e5, 1.5e9) == pytest.approx(4e-18 * (1.5e9 - 1e5), rel=1e-12)


def test_one_over_f_integrates_to_a_logarithm():
    frequency = np.geomspace(1e3, 1e9, 7)
    spectrum = Spectrum(frequency, 1e-12 * 1e3 / frequency)
    assert noise.integrate(spectrum, 1e4, 1e8) == pytest.approx(1e-12 * 1e3 * math.log(1e4), rel=1e-9)


def test_band_outside_the_spectrum_fails():
    flat = Spectrum([1e5, 1e9], [1.0, 1.0])
    with pytest.raises(ParameterError):
        noise.integrate(flat, 1e4, 1e8)
    with pytest.raises(ParameterError):
        noise.integrate(flat, 1e8, 1e6)


def test_lowpass_total_is_pi_over_two_of_level_times_corner():
    spectrum = lowpass(1e-18, 1e10)
    assert noise.integrate(spectrum) == pytest.approx(1e-18 * 1e10 * math.pi / 2, rel=2e-3)


# FOLDING

def test_folding_keeps_the_whole_power_inside_half_fin():
    spectrum = lowpass(1e-18, 1e10, top=1e12)
    frequency = np.geomspace(1.0, FIN / 2, 1000)
    folded = noise.fold(spectrum, FIN, frequency)
    total = noise.integrate(Spectrum(frequency, folded), frequency[0], frequency[-1])
    assert total == pytest.approx(noise.integrate(spectrum), rel=0.01)


def test_folding_leaves_a_narrow_spectrum_alone():
    spectrum = lowpass(1e-18, 1e6, top=1e12)
    frequency = np.array([1e5, 3e5])
    assert noise.fold(spectrum, FIN, frequency) == pytest.approx(
        1e-18 / (1 + (frequency / 1e6) ** 2), rel=1e-3)


def test_folding_takes_nothing_above_the_last_point():
    flat = Spectrum(np.geomspace(1e4, 1e10, 20), np.full(20, 1e-18))
    frequency = np.geomspace(1e4, FIN / 2, 500)
    folded = noise.fold(flat, FIN, frequency)
    total = noise.integrate(Spectrum(frequency, folded), frequency[0], frequency[-1])
    assert total == pytest.approx(1e-18 * (1e10 - 1e4), rel=0.02)


def test_folding_rejects_frequencies_past_half_fin():
    with pytest.raises(ParameterError):
        noise.fold(lowpass(1e-18, 1e10), FIN, [2e9])


def test_timing_divides_by_slew_squared():
    voltage = Spectrum([1e5, 1e9], [1e-16, 1e-16])
    assert noise.timing(voltage, 1e10).density == pytest.approx([1e-36, 1e-36])
    with pytest.raises(ParameterError):
        noise.timing(voltage, -1e10)


def test_negative_density_fails():
    with pytest.raises(ParameterError):
        Spectrum([1e5, 1e9], [1e-16, -1e-16])
    with pytest.raises(ParameterError):
        Spectrum([1e9, 1e5], [1e-16, 1e-16])


# PUMP THROUGH THE LOOP

def test_pump_noise_inside_the_bandwidth_is_flat_at_t_over_icp():
    # far inside the loop bandwidth the loop cancels the charge each cycle,
    # so S_D = S_i (T / Icp)**2
    current = Spectrum([1e3, 1e10], [1e-22, 1e-22])
    density = noise.pump_timing(loop(), FIN, current, [1e5])
    assert density[0] == pytest.approx(1e-22 * (1 / FIN / 1e-3) ** 2, rel=1e-3)


def test_pump_noise_outside_the_bandwidth_falls_as_one_over_f_squared():
    current = Spectrum([1e3, 1e10], [1e-22, 1e-22])
    density = noise.pump_timing(loop(), FIN, current, [5e8, 1e9])
    assert density[0] / density[1] == pytest.approx(4, rel=0.15)


# BUDGET

def budget_parameters(**spectra):
    voltage = lowpass(1e-17, 1e10, top=1e12)
    blocks = {name: noise.timing(voltage, 1e11) for name in ("rx", "line", "tapsel", "pi", "obuf")}
    blocks.update(spectra)
    return loop(noise=blocks, noise_stages={"line": 5}, pump_noise=Spectrum([1e3, 1e10], [1e-24, 1e-24]))


def test_budget_counts_every_line_stage():
    rms = noise.budget(budget_parameters(), FIN)
    assert rms["line"] / rms["receiver"] == pytest.approx(math.sqrt(5), rel=1e-3)
    assert rms["interp"] / rms["receiver"] == pytest.approx(math.sqrt(2), rel=1e-3)


def test_budget_total_is_the_root_sum():
    rms = noise.budget(budget_parameters(), FIN)
    parts = [rms[name] for name in noise.BUDGET]
    assert rms["total"] == pytest.approx(math.sqrt(sum(value ** 2 for value in parts)))


def test_budget_of_a_flat_edge_noise_is_its_whole_power():
    rms = noise.budget(budget_parameters(), FIN)
    expected = math.sqrt(1e-17 * 1e10 * math.pi / 2) / 1e11
    assert rms["receiver"] == pytest.approx(expected, rel=0.01)


def test_budget_without_a_block_fails():
    parameters = budget_parameters()
    blocks = dict(parameters.noise)
    del blocks["obuf"]
    with pytest.raises(ParameterError):
        noise.budget(parameters.at(noise=blocks), FIN)


def test_phase_noise_of_a_known_timing_density():
    # 1e-30 s**2/Hz at 3 GHz is (2 pi 3e9)**2 1e-30 / 2 = 1.78e-10 /Hz, -97.5 dBc/Hz
    assert noise.phase_noise_dbc([1e-30], FIN)[0] == pytest.approx(-97.50, abs=0.01)
