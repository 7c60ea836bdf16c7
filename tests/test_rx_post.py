import sys
from pathlib import Path

import numpy as np
import pytest

from wavefiles import run_main, run_script, square, write_log, write_wrdata

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "benches"))

import rx_post  # noqa: E402

PS = 1e-12
NS = 1e-9
PERIOD = 1 / 3e9
NAMES = ["duty_pct", "aux_duty_pct", "delay_ps", "rise_fall_skew_ps", "swing_mv", "aux_swing_mv",
         "power_mw", "slope_mv_per_ps", "noise_jitter_fs", "cpu_s"]


def rx_run(folder, rise_delay=12 * PS, fall_delay=12 * PS, fall_shifts=None, noise_uv=400.0):
    """A receiver run: 0.6 V input edges of 40 ps, 0.3 V output edges of 30 ps (20 mV/ps)."""
    t = np.arange(0, 3 * NS + 12 * PERIOD, 1 * PS)
    count = int(t[-1] / PERIOD) + 1
    rises = PERIOD / 4 + np.arange(count) * PERIOD
    falls = rises + PERIOD / 2
    out_falls = falls + fall_delay
    for index, shift in (fall_shifts or {}).items():
        out_falls[index] += shift

    vin = square(t, rises, falls, -0.6, 0.6, 40 * PS)
    vout = square(t, rises + rise_delay, out_falls, -0.3, 0.3, 30 * PS)
    vaux = square(t, rises + 20 * PS, falls + 20 * PS, -0.29, 0.29, 30 * PS)
    write_wrdata(folder / "rx.dat", {
        "time": t, "vin": vin, "vout": vout, "vaux": vaux,
        "v(outp)": 2.2 + vout / 2, "v(outn)": 2.2 - vout / 2,
        "v(auxp)": 2.2 + vaux / 2, "v(auxn)": 2.2 - vaux / 2,
        "idda": np.full_like(t, -3.6e-3),
    })
    write_log(folder, [("noise_uv", noise_uv)], elapsed=15.3)
    return folder


def test_known_figures(tmp_path, monkeypatch, capsys):
    figures = run_main(rx_post, monkeypatch, capsys, rx_run(tmp_path, 12 * PS, 10 * PS))
    assert list(figures) == NAMES
    assert figures["delay_ps"] == pytest.approx(11.0)
    assert figures["rise_fall_skew_ps"] == pytest.approx(2.0)
    # the output is high 2 ps short of half a period
    assert figures["duty_pct"] == pytest.approx(50 - 100 * 2 * PS / PERIOD, abs=2e-3)
    assert figures["aux_duty_pct"] == pytest.approx(50.0, abs=2e-3)
    assert figures["swing_mv"] == pytest.approx(300.0)
    assert figures["aux_swing_mv"] == pytest.approx(290.0)
    assert figures["power_mw"] == pytest.approx(9.0)
    assert figures["slope_mv_per_ps"] == pytest.approx(20.0)
    assert figures["noise_jitter_fs"] == pytest.approx(20.0)
    assert figures["cpu_s"] == pytest.approx(15.3)


def test_skew_sign(tmp_path, monkeypatch, capsys):
    figures = run_main(rx_post, monkeypatch, capsys, rx_run(tmp_path, 10 * PS, 12 * PS))
    assert figures["rise_fall_skew_ps"] == pytest.approx(-2.0)
    assert figures["duty_pct"] == pytest.approx(50 + 100 * 2 * PS / PERIOD, abs=2e-3)


@pytest.mark.parametrize("shifts, expected", [
    ({10: 3 * PS, 14: -5 * PS}, -5 * PS),
    ({10: -5 * PS, 14: 3 * PS}, -5 * PS),
    ({10: 5 * PS, 14: -3 * PS}, 5 * PS),
    ({10: -3 * PS, 14: 5 * PS}, 5 * PS),
])
def test_worst_duty_pair(tmp_path, monkeypatch, capsys, shifts, expected):
    # One late or early fall moves the duty of both periods pairs that hold it.
    figures = run_main(rx_post, monkeypatch, capsys, rx_run(tmp_path, fall_shifts=shifts))
    assert figures["duty_pct"] == pytest.approx(50 + 100 * expected / (2 * PERIOD), abs=2e-3)


def test_noise_scales_jitter(tmp_path, monkeypatch, capsys):
    figures = run_main(rx_post, monkeypatch, capsys, rx_run(tmp_path, noise_uv=800.0))
    assert figures["noise_jitter_fs"] == pytest.approx(40.0)


def test_pair_duties_too_short():
    t = np.arange(0, 4 * NS, 1 * PS)
    rises = 3.2 * NS + np.arange(2) * PERIOD
    v = square(t, rises, rises + PERIOD / 2, -0.3, 0.3, 30 * PS)
    with pytest.raises(ValueError):
        rx_post.pair_duties(t, v, PERIOD)


def test_stuck_output(tmp_path, monkeypatch, capsys):
    rx_run(tmp_path)
    text = (tmp_path / "rx.dat").read_text().splitlines()
    # flatten vout (third column) after the header
    rows = [line.split() for line in text[1:]]
    for row in rows:
        row[2] = "-3.0e-01"
    (tmp_path / "rx.dat").write_text(text[0] + "\n" + "\n".join(" ".join(row) for row in rows) + "\n")
    with pytest.raises(ValueError):
        run_main(rx_post, monkeypatch, capsys, tmp_path)


@pytest.mark.parametrize("spoil", ["no_data", "garbled", "no_noise", "two_noise", "no_time", "no_column"])
def test_bad_run_fails(tmp_path, spoil):
    rx_run(tmp_path)
    data = tmp_path / "rx.dat"
    if spoil == "no_data":
        data.unlink()
    elif spoil == "garbled":
        lines = data.read_text().splitlines()
        lines[4000] = lines[4000][:30] + "x" + lines[4000][31:]
        data.write_text("\n".join(lines) + "\n")
    elif spoil == "no_noise":
        write_log(tmp_path, [], elapsed=15.3)
    elif spoil == "two_noise":
        write_log(tmp_path, [("noise_uv", 400), ("noise_uv", 410)], elapsed=15.3)
    elif spoil == "no_time":
        write_log(tmp_path, [("noise_uv", 400)], elapsed=None)
    elif spoil == "no_column":
        data.write_text(data.read_text().replace("idda", "iddx", 1))
    result = run_script("rx_post.py", tmp_path)
    assert result.returncode != 0
    assert result.stdout == ""
    assert "rx_post:" in result.stderr
