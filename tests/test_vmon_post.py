import sys
from pathlib import Path

import numpy as np
import pytest

from wavefiles import run_main, run_script, write_log, write_wrdata

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "benches"))

import vmon_post  # noqa: E402

VDD = 2.5
VDDL = 1.2
NAMES = ["trip_hi_v", "trip_lo_v", "hysteresis_mv", "power_mw", "cpu_s"]


def flag(x, edge, level):
    """A CMOS flag that crosses VDDL/2 at level, rising or falling with x over 4 mV."""
    ramp = np.clip((x - level) / 0.004 + 0.5, 0, 1)
    return VDDL * (ramp if edge == "rise" else 1 - ramp)


def vmon_run(folder, trip_hi=2.0, release_hi=1.98, trip_lo=1.1, release_lo=1.12):
    """Both sweeps as the deck writes them, the falling one against 3.2 V minus vctrl."""
    x = np.linspace(1.0, 2.2, 1201)
    vctrl_down = 3.2 - x
    write_wrdata(folder / "vmon_up.dat", {
        "time": x, "hi": flag(x, "rise", trip_hi), "lo": flag(x, "fall", release_lo),
        "isupply": -40e-6 - 1e-6 * (x - 1.5), "isupplyl": np.full_like(x, -10e-6),
    })
    write_wrdata(folder / "vmon_down.dat", {
        "time": x, "hi": flag(vctrl_down, "rise", release_hi), "lo": flag(vctrl_down, "fall", trip_lo),
    })
    write_log(folder, elapsed=3.4)
    return folder


def test_known_figures(tmp_path, monkeypatch, capsys):
    figures = run_main(vmon_post, monkeypatch, capsys, vmon_run(tmp_path), VDD, VDDL)
    assert list(figures) == NAMES
    assert figures["trip_hi_v"] == pytest.approx(2.0, abs=1e-4)
    assert figures["trip_lo_v"] == pytest.approx(1.1, abs=1e-4)
    assert figures["hysteresis_mv"] == pytest.approx(20.0)
    assert figures["power_mw"] == pytest.approx(0.1 + 0.012)
    assert figures["cpu_s"] == pytest.approx(3.4)


def test_trip_points_come_from_their_own_sweep(tmp_path, monkeypatch, capsys):
    # Wide hysteresis shows which sweep each trip point is read from.
    folder = vmon_run(tmp_path, trip_hi=2.05, release_hi=1.9, trip_lo=1.05, release_lo=1.2)
    figures = run_main(vmon_post, monkeypatch, capsys, folder, VDD, VDDL)
    assert figures["trip_hi_v"] == pytest.approx(2.05, abs=1e-4)
    assert figures["trip_lo_v"] == pytest.approx(1.05, abs=1e-4)


@pytest.mark.parametrize("release_hi, release_lo, expected", [
    (1.98, 1.11, 20.0),
    (1.99, 1.12, 20.0),
    (1.995, 1.103, 5.0),
])
def test_hysteresis_worst_both_orders(tmp_path, monkeypatch, capsys, release_hi, release_lo, expected):
    folder = vmon_run(tmp_path, release_hi=release_hi, release_lo=release_lo)
    figures = run_main(vmon_post, monkeypatch, capsys, folder, VDD, VDDL)
    assert figures["hysteresis_mv"] == pytest.approx(expected)


def test_chattering_flag(tmp_path, monkeypatch, capsys):
    vmon_run(tmp_path)
    x = np.linspace(1.0, 2.2, 1201)
    hi = flag(x, "rise", 2.0) + flag(x, "rise", 2.1) - flag(x, "rise", 2.05)
    write_wrdata(tmp_path / "vmon_up.dat", {"time": x, "hi": hi, "lo": flag(x, "fall", 1.12),
                                            "isupply": np.full_like(x, -40e-6),
                                            "isupplyl": np.full_like(x, -10e-6)})
    with pytest.raises(ValueError, match="expected one"):
        run_main(vmon_post, monkeypatch, capsys, tmp_path, VDD, VDDL)


def test_flag_that_never_trips(tmp_path, monkeypatch, capsys):
    folder = vmon_run(tmp_path, trip_hi=2.3)
    with pytest.raises(ValueError):
        run_main(vmon_post, monkeypatch, capsys, folder, VDD, VDDL)


@pytest.mark.parametrize("spoil", ["no_up", "no_down", "garbled", "no_log", "short_sweep"])
def test_bad_run_fails(tmp_path, spoil):
    vmon_run(tmp_path)
    if spoil == "no_up":
        (tmp_path / "vmon_up.dat").unlink()
    elif spoil == "no_down":
        (tmp_path / "vmon_down.dat").unlink()
    elif spoil == "garbled":
        path = tmp_path / "vmon_down.dat"
        path.write_text(path.read_text().replace("\n", "\n--\n", 1))
    elif spoil == "no_log":
        (tmp_path / "run.log").unlink()
    elif spoil == "short_sweep":
        # a sweep that stops short of the power point
        x = np.linspace(1.6, 2.2, 601)
        write_wrdata(tmp_path / "vmon_up.dat", {"time": x, "hi": flag(x, "rise", 2.0),
                                                "lo": flag(x, "fall", 1.7), "isupply": np.full_like(x, -4e-5),
                                                "isupplyl": np.full_like(x, -1e-5)})
    result = run_script("vmon_post.py", tmp_path, VDD, VDDL)
    assert result.returncode != 0
    assert result.stdout == ""
    assert "vmon_post:" in result.stderr
