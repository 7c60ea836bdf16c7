import sys
from pathlib import Path

import numpy as np
import pytest

from wavefiles import run_main, run_script, square, write_log, write_wrdata

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "benches"))

import pfdcp_post  # noqa: E402

PS = 1e-12
NS = 1e-9
PERIOD = 1 / 3e9
VDD = 2.5
ON = 4.25 * PERIOD
CYCLE = 5.875 * PERIOD
GAP = 30 * PS  # leader to late output
NAMES = ["sign_errors", "reset_pulse_ps", "reset_pulse_min_ps", "reset_pulse_max_ps", "icp_up_ua",
         "icp_dn_ua", "mismatch_pct", "standing_ua", "offset_ps", "offset_window_ps", "power_pfd_mw",
         "power_cp_mw", "power_mw", "cpu_s"]


def pfd_case(leader="dn", direction=-1, widths=None, releases=8):
    """Eight en releases, four compares each. The leader rises at each compare and the
    late output GAP later, both fall a reset width after that, and vctrl moves by
    direction times 10 mV a period while en is high."""
    widths = np.full(releases, 57 * PS) if widths is None else np.asarray(widths)
    t = np.arange(0, 1 * NS + releases * CYCLE, 2 * PS)
    begins = 1 * NS + np.arange(releases) * CYCLE
    starts = begins + 50 * PS
    stops = begins + 100 * PS + ON + 50 * PS
    ven = square(t, starts, stops, 0.0, VDD, 100 * PS)

    lead_rises, lead_falls, late_rises, late_falls = [], [], [], []
    vc = np.full_like(t, 1.9)
    for start, stop, width in zip(starts, stops, widths):
        compares = start + 0.4 * PERIOD + np.arange(4) * PERIOD
        lead_rises += list(compares)
        late_rises += list(compares + GAP)
        lead_falls += list(compares + GAP + width)
        late_falls += list(compares + GAP + width)
        inside = (t >= start) & (t < stop)
        vc[inside] += direction * 0.01 * (t[inside] - start) / PERIOD
    lead = square(t, lead_rises, lead_falls, -0.3, 0.3, 6 * PS)
    late = square(t, late_rises, late_falls, -0.3, 0.3, 6 * PS)
    up, dn = (late, lead) if leader == "dn" else (lead, late)
    return {"time": t, "up": up, "dn": dn, "ven": ven, "vc": vc,
            "ipfd": np.full_like(t, -4e-3), "icp": np.full_like(t, -2e-3)}


def pump_sweep(up=1.5e-3, down=1.5e-3, standing=0.0):
    vctrl = np.linspace(1.1, 2.0, 19)
    ones = np.ones_like(vctrl)
    return {"time": vctrl, "iup": up * ones, "idn": -down * ones, "ioff": standing * ones}


def pfdcp_run(folder, widths_a=None, widths_b=None, sweep=None):
    write_wrdata(folder / "pfdcp_a.dat", pfd_case("dn", -1, widths_a))
    write_wrdata(folder / "pfdcp_b.dat", pfd_case("up", 1, widths_b))
    write_wrdata(folder / "pfdcp_dc.dat", sweep or pump_sweep())
    write_log(folder, elapsed=133.7)
    return folder


# SIGN AND RESET PULSE

def test_known_figures(tmp_path, monkeypatch, capsys):
    sweep = pump_sweep(1.5e-3, 1.53e-3, 1e-6)
    figures = run_main(pfdcp_post, monkeypatch, capsys, pfdcp_run(tmp_path, sweep=sweep))
    assert list(figures) == NAMES
    assert figures["sign_errors"] == 0
    assert figures["reset_pulse_ps"] == pytest.approx(57.0, abs=0.01)
    assert figures["reset_pulse_min_ps"] == pytest.approx(57.0, abs=0.01)
    assert figures["reset_pulse_max_ps"] == pytest.approx(57.0, abs=0.01)
    assert figures["icp_up_ua"] == pytest.approx(1500.0)
    assert figures["icp_dn_ua"] == pytest.approx(1530.0)
    assert figures["mismatch_pct"] == pytest.approx(200 * (1.5 - 1.53) / 3.03, abs=1e-3)
    assert figures["standing_ua"] == pytest.approx(1.0)
    # DN stronger needs a later feedback edge, a standing current into vctrl an earlier one
    offset = (0.03 / 1.5 * 57 - 1e-6 * PERIOD / 1.5e-3 / PS)
    assert figures["offset_ps"] == pytest.approx(offset, abs=2e-3)
    assert figures["offset_window_ps"] == pytest.approx(offset, abs=2e-3)
    assert figures["power_pfd_mw"] == pytest.approx(10.0)
    assert figures["power_cp_mw"] == pytest.approx(5.0)
    assert figures["power_mw"] == pytest.approx(15.0)
    assert figures["cpu_s"] == pytest.approx(133.7)


@pytest.mark.parametrize("case, leader, direction, errors", [
    ("a", "dn", -1, 0),
    ("b", "up", 1, 0),
    ("a", "up", -1, 8),
    ("a", "dn", 1, 8),
    ("b", "dn", 1, 8),
    ("b", "up", -1, 8),
])
def test_sign_check(case, leader, direction, errors):
    counted, widths, period = pfdcp_post.analyse(case, pfd_case(leader, direction), VDD)
    assert counted == errors
    assert period == pytest.approx(PERIOD)
    assert len(widths) == 24


def test_sign_of_one_release():
    wave = pfd_case("dn", -1)
    late_release = wave["time"] > 1 * NS + 5 * CYCLE
    wave["vc"][late_release] = 3.8 - wave["vc"][late_release]
    assert pfdcp_post.analyse("a", wave, VDD)[0] == 3


@pytest.mark.parametrize("widths", [
    np.arange(8) * 0.5 * PS + 55 * PS,
    np.arange(8)[::-1] * 0.5 * PS + 55 * PS,
])
def test_reset_pulse_spread_both_orders(tmp_path, monkeypatch, capsys, widths):
    figures = run_main(pfdcp_post, monkeypatch, capsys, pfdcp_run(tmp_path, widths_a=widths))
    assert figures["reset_pulse_min_ps"] == pytest.approx(55.0, abs=0.01)
    assert figures["reset_pulse_max_ps"] == pytest.approx(58.5, abs=0.01)
    assert figures["reset_pulse_ps"] == pytest.approx((np.mean(widths) + 57 * PS) / 2 / PS, abs=0.01)


def test_wrong_release_count():
    with pytest.raises(ValueError, match="releases"):
        pfdcp_post.analyse("a", pfd_case(releases=7), VDD)


def test_no_pulse_after_release():
    wave = pfd_case()
    wave["up"][:] = -0.3
    wave["dn"][:] = -0.3
    with pytest.raises(ValueError):
        pfdcp_post.analyse("a", wave, VDD)


# PUMP CURRENTS

def sweep_file(tmp_path, **columns):
    write_wrdata(tmp_path / "pfdcp_dc.dat", columns)
    return tmp_path


@pytest.mark.parametrize("low, high, expected", [
    (1.6e-3, 1.45e-3, 200 * 0.1 / 3.1),
    (1.45e-3, 1.6e-3, 200 * 0.1 / 3.1),
    (1.55e-3, 1.4e-3, -200 * 0.1 / 2.9),
    (1.4e-3, 1.55e-3, -200 * 0.1 / 2.9),
])
def test_mismatch_worst_both_orders(tmp_path, low, high, expected):
    # UP runs from low to high over the sweep, DN holds at 1.5 mA
    vctrl = np.linspace(1.1, 2.0, 19)
    folder = sweep_file(tmp_path, time=vctrl, iup=np.linspace(low, high, 19),
                        idn=np.full(19, -1.5e-3), ioff=np.zeros(19))
    figures = pfdcp_post.pump_figures(folder, 57 * PS, PERIOD)
    assert figures["mismatch_pct"] == pytest.approx(expected)
    window = figures["offset_window_ps"]
    assert abs(window) < abs(figures["offset_ps"])
    assert np.sign(window) == np.sign(figures["offset_ps"]) == -np.sign(expected)


def test_standing_worst_keeps_sign(tmp_path):
    vctrl = np.linspace(1.1, 2.0, 19)
    standing = np.linspace(0.5e-6, -2e-6, 19)
    folder = sweep_file(tmp_path, time=vctrl, iup=np.full(19, 1.5e-3), idn=np.full(19, -1.5e-3), ioff=standing)
    figures = pfdcp_post.pump_figures(folder, 57 * PS, PERIOD)
    assert figures["standing_ua"] == pytest.approx(-2.0)
    assert figures["offset_ps"] == pytest.approx(2e-6 * PERIOD / 1.5e-3 / PS)


@pytest.mark.parametrize("iup, idn, vctrl", [
    (-1.5e-3, -1.5e-3, (1.1, 2.0)),
    (1.5e-3, 1.5e-3, (1.1, 2.0)),
    (1.5e-3, -1.5e-3, (1.2, 2.0)),
    (1.5e-3, -1.5e-3, (1.1, 1.9)),
])
def test_pump_sweep_rejected(tmp_path, iup, idn, vctrl):
    x = np.linspace(*vctrl, 10)
    folder = sweep_file(tmp_path, time=x, iup=np.full(10, iup), idn=np.full(10, idn), ioff=np.zeros(10))
    with pytest.raises(ValueError):
        pfdcp_post.pump_figures(folder, 57 * PS, PERIOD)


# BROKEN RUNS

@pytest.mark.parametrize("spoil", ["no_case_b", "no_sweep", "garbled", "no_log", "short"])
def test_bad_run_fails(tmp_path, spoil):
    pfdcp_run(tmp_path)
    if spoil == "no_case_b":
        (tmp_path / "pfdcp_b.dat").unlink()
    elif spoil == "no_sweep":
        (tmp_path / "pfdcp_dc.dat").unlink()
    elif spoil == "garbled":
        path = tmp_path / "pfdcp_dc.dat"
        path.write_text(path.read_text().replace("e-03", "e-0x", 1))
    elif spoil == "no_log":
        (tmp_path / "run.log").unlink()
    elif spoil == "short":
        path = tmp_path / "pfdcp_a.dat"
        lines = path.read_text().splitlines()
        path.write_text("\n".join(lines[:len(lines) // 2]) + "\n")
    result = run_script("pfdcp_post.py", tmp_path)
    assert result.returncode != 0
    assert result.stdout == ""
    assert "pfdcp_post:" in result.stderr
