import copy
import json
import math

import pytest

from rawpi.model import plant
from rawpi.model.parameters import ParameterError

FIN = 3e9
PERIOD = 1 / FIN
GAIN = 90e-12              # s/V


def band_entry(band):
    # straight lines, 40 ps apart, band 1 at half a period of 3 GHz at 1.55 V
    at_middle = PERIOD / 2 + (band - 1) * 40e-12
    return {"band": band, "fin": FIN, "span": [1.1, 2.0],
            "fit": [-GAIN, at_middle + GAIN * 1.55]}


def table_data(**changes):
    data = {
        "generated": "by hand for a test",
        "corner": "typ",
        "temperature": 27.0,
        "vdd": 2.5,
        "line": {"preset": 1.9, "window_low": 1.2, "window_high": 1.9, "ck_skew": 0.0,
                 "bands": [band_entry(band) for band in range(plant.BANDS)]},
        "loop": {"fin": FIN, "capacitance": 1.55e-12, "slow_capacitance": 0.1e-12, "icp_up": 1.0e-3, "icp_down": 1.0e-3,
                 "up_poles": [1.3e-9, 1.3e-9], "down_poles": [1.3e-9, 1.3e-9], "fast_fraction": 0.83,
                 "slow_time": 4.5e-9, "standing": 0.0, "reset_width": 60e-12, "pfd_offset": 0.0},
        "samplers": {"decision": 0.0, "metastable": 1e-12},
        "vmon": {"hi": 2.0, "lo": 1.1, "up": 1.85, "down": 1.25},
    }
    for path, value in changes.items():
        where = data
        keys = path.split(".")
        for key in keys[:-1]:
            where = where[key]
        where[keys[-1]] = value
    return data


def make_table(tmp_path, **changes):
    path = tmp_path / "typ.json"
    path.write_text(json.dumps(table_data(**changes)))
    return plant.read_table(path)


def run(target, cycles, band, preset=False, cp_en=True):
    observation = None
    for _ in range(cycles):
        observation = target.logic_cycle(band, preset, cp_en)
    return observation


# LOOP

def test_preset_holds_vctrl_and_the_pump_is_idle(tmp_path):
    target = plant.Plant(make_table(tmp_path), fin=FIN)
    run(target, 3, band=1, preset=True, cp_en=True)
    assert target.vctrl == pytest.approx(1.9)


def test_release_from_the_preset_locks_at_half_a_period(tmp_path):
    target = plant.Plant(make_table(tmp_path), fin=FIN)
    run(target, 3, band=1, preset=True)
    assert target.phase_error < -10e-12
    observation = run(target, 10, band=1)
    assert abs(target.phase_error) < 0.05e-12
    assert target.vctrl == pytest.approx(1.55, abs=1e-3)
    assert observation.samples[:3] == (0, 0, 0)


def test_release_less_than_a_period_long_settles_at_half_a_period(tmp_path):
    # band 2 at the preset is 8.5 ps past half a period: the arm waits for a
    # falling feedback edge, and the reference edge after it comes first
    target = plant.Plant(make_table(tmp_path), fin=FIN)
    run(target, 3, band=2, preset=True)
    assert PERIOD / 2 < target.delay < PERIOD
    assert target.phase_error > 0
    run(target, 20, band=2)
    assert target.delay == pytest.approx(PERIOD / 2, abs=0.05e-12)


def test_release_more_than_a_period_long_locks_on_the_harmonic(tmp_path):
    # band 5 made steep: 400 ps at the preset, between T and 2 T, so it
    # settles at 1.5 T (500 ps, near 1.57 V)
    bands = [band_entry(band) for band in range(plant.BANDS)]
    bands[5] = dict(bands[5], fit=[-300e-12, 400e-12 + 300e-12 * 1.9])
    target = plant.Plant(make_table(tmp_path, **{"line.bands": bands}), fin=FIN)
    run(target, 3, band=5, preset=True)
    assert PERIOD < target.delay < 2 * PERIOD
    run(target, 40, band=5)
    assert target.delay == pytest.approx(1.5 * PERIOD, abs=0.1e-12)
    assert abs(target.phase_error) < 0.1e-12


def test_cp_en_low_holds_vctrl(tmp_path):
    target = plant.Plant(make_table(tmp_path), fin=FIN)
    run(target, 3, band=1, preset=True)
    run(target, 10, band=1)
    held = target.vctrl
    run(target, 5, band=1, cp_en=False)
    assert target.vctrl == pytest.approx(held, abs=1e-6)


def test_frequency_step_relocks(tmp_path):
    target = plant.Plant(make_table(tmp_path), fin=FIN)
    run(target, 3, band=1, preset=True)
    run(target, 10, band=1)
    target.set_frequency(FIN * 1.01)
    run(target, 10, band=1)
    assert target.delay == pytest.approx(0.5 / (FIN * 1.01), abs=0.05e-12)


def test_heating_lengthens_the_line_by_rsil(tmp_path):
    target = plant.Plant(make_table(tmp_path), fin=FIN)
    run(target, 3, band=1, preset=True)
    run(target, 10, band=1)
    locked = target.delay
    target.set_temperature(125.0)
    assert target.delay / locked == pytest.approx(1 + 3100e-6 * 98, rel=1e-9)
    run(target, 20, band=1)
    assert target.delay == pytest.approx(PERIOD / 2, abs=0.05e-12)
    assert target.vctrl > 1.55


# SAMPLERS

def test_short_line_reads_all_low_and_long_reads_t4_high(tmp_path):
    target = plant.Plant(make_table(tmp_path), fin=FIN)
    assert run(target, 2, band=1, preset=True).samples == (0, 0, 0, 0)
    # band 2 at the preset: 40 ps longer than band 1 at 1.55 V, less 0.35 V of gain: above T/2
    observation = run(target, 2, band=2, preset=True)
    assert target.delay > PERIOD / 2
    assert observation.samples == (0, 0, 0, 1)


def test_taps_follow_the_delay_past_a_period(tmp_path):
    # band 7 at the preset is about 1.2 periods: t1 and t2 low, t3 and t4 high
    target = plant.Plant(make_table(tmp_path), fin=FIN)
    observation = run(target, 2, band=7, preset=True)
    quarter = target.delay / 4
    expected = tuple(int(((-tap * quarter) % PERIOD) < PERIOD / 2) for tap in range(1, 5))
    assert observation.samples == expected
    assert expected != (0, 0, 0, 0)


def test_metastable_tap_is_seeded(tmp_path):
    # locked with no offset, t4 sits exactly on CK's edge
    draws = []
    for seed in range(12):
        target = plant.Plant(make_table(tmp_path), fin=FIN, seed=seed)
        run(target, 3, band=1, preset=True)
        draws.append(run(target, 12, band=1).samples[3])
    assert set(draws) == {0, 1}
    again = []
    for seed in range(12):
        target = plant.Plant(make_table(tmp_path), fin=FIN, seed=seed)
        run(target, 3, band=1, preset=True)
        again.append(run(target, 12, band=1).samples[3])
    assert again == draws


# MONITOR

@pytest.mark.parametrize("level, flags", [
    (2.05, (True, False, True, False)),
    (1.88, (False, False, True, False)),
    (1.55, (False, False, False, False)),
    (1.22, (False, False, False, True)),
    (1.05, (False, True, False, True)),
])
def test_vmon_flags(tmp_path, level, flags):
    target = plant.Plant(make_table(tmp_path, **{"line.preset": level}), fin=FIN)
    observation = run(target, 1, band=1, preset=True)
    assert (observation.hi, observation.lo, observation.up, observation.down) == flags


# TABLES

def test_band_out_of_range_fails(tmp_path):
    target = plant.Plant(make_table(tmp_path), fin=FIN)
    with pytest.raises(ParameterError):
        target.logic_cycle(8, True, False)


@pytest.mark.parametrize("change", [
    {"line.bands": [band_entry(band) for band in range(7)]},
    {"line.window_low": "low"},
    {"loop.capacitance": -1e-12},
    {"loop.up_poles": [1e-9]},
    {"vmon.up": 1.2},
    {"samplers.metastable": float("nan")},
])
def test_garbled_table_fails(tmp_path, change):
    with pytest.raises(ParameterError):
        make_table(tmp_path, **change)


def test_rising_curve_fails(tmp_path):
    bands = [band_entry(band) for band in range(plant.BANDS)]
    bands[3] = dict(bands[3], fit=[GAIN, 0.1e-9])
    with pytest.raises(ParameterError):
        make_table(tmp_path, **{"line.bands": bands})


def test_missing_section_fails(tmp_path):
    data = table_data()
    del data["loop"]
    path = tmp_path / "typ.json"
    path.write_text(json.dumps(data))
    with pytest.raises(ParameterError):
        plant.read_table(path)


def test_not_json_fails(tmp_path):
    path = tmp_path / "typ.json"
    path.write_text("{band 0")
    with pytest.raises(ParameterError):
        plant.read_table(path)


def test_unknown_corner_fails():
    with pytest.raises(ParameterError):
        plant.load_table("nokit")


def test_missing_table_fails(tmp_path):
    with pytest.raises(ParameterError):
        plant.load_table("slow", folder=tmp_path)


@pytest.mark.parametrize("corner", plant.CORNERS)
def test_committed_tables_load_and_cover_the_range(corner):
    table = plant.load_table(corner)
    low, high = table.window
    # band 0 reaches 3 GHz at the top of the window and band 7 2 GHz at the bottom
    assert table.curves[0](high) < 0.5 / 3e9
    assert table.curves[7](low) > 0.5 / 2e9
    assert table.corner == corner
    copy.deepcopy(table)
    assert math.isfinite(plant.Plant(table).delay)
