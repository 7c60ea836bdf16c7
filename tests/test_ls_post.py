import sys
from pathlib import Path

import numpy as np
import pytest

from wavefiles import run_main, run_script, square, write_log, write_wrdata

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "benches"))

import ls_post  # noqa: E402

PS = 1e-12
NS = 1e-9
VDD = 2.5
VDDL = 1.2
UP, DOWN = 5.05 * NS, 15.05 * NS  # input crossings of the deck's 100 ps ramps


def ls_run(folder, delays=(0.30, 0.35, 0.40, 0.25), static=(1.0, 2.0, 0.5), invert=False):
    """A shifter run. delays in ns: out rise, outb fall, out fall, outb rise.
    static in uA: supply current in the 2 ns before each input edge and the end."""
    t = np.arange(0, 25 * NS, 5 * PS)
    rise_out, fall_outb, fall_out, rise_outb = np.array(delays) * NS
    vin = square(t, [UP], [DOWN], 0.0, VDDL, 100 * PS)
    out = square(t, [UP + rise_out], [DOWN + fall_out], 0.0, VDD, 60 * PS)
    outb = square(t, [DOWN + rise_outb], [UP + fall_outb], 0.0, VDD, 60 * PS)
    if invert:
        out, outb = outb, out

    # A spike at each edge lies outside the static windows.
    idda = np.zeros_like(t)
    for stop, current in zip((5 * NS, 15 * NS, 25 * NS), static):
        idda[(t > stop - 2.5 * NS) & (t <= stop)] = -0.7 * current * 1e-6
    iddl = idda * 0.3 / 0.7
    for edge in (UP, DOWN):
        idda[(t > edge) & (t < edge + 0.5 * NS)] = -1e-3
    write_wrdata(folder / "ls.dat", {"time": t, "v(in)": vin, "v(out)": out, "v(outb)": outb,
                                     "iddl": iddl, "idda": idda})
    write_log(folder, elapsed=1.6)
    return folder


def test_known_figures(tmp_path, monkeypatch, capsys):
    figures = run_main(ls_post, monkeypatch, capsys, ls_run(tmp_path), VDD, VDDL)
    assert list(figures) == ["delay_ns", "static_ua", "cpu_s"]
    assert figures["delay_ns"] == pytest.approx(0.40, abs=1e-4)
    assert figures["static_ua"] == pytest.approx(2.0, abs=1e-4)
    assert figures["cpu_s"] == pytest.approx(1.6)


@pytest.mark.parametrize("delays, expected", [
    ((0.52, 0.35, 0.40, 0.25), 0.52),
    ((0.30, 0.52, 0.40, 0.25), 0.52),
    ((0.30, 0.35, 0.52, 0.25), 0.52),
    ((0.30, 0.35, 0.40, 0.52), 0.52),
    ((0.10, 0.11, 0.12, 0.13), 0.13),
])
def test_worst_delay_any_edge(tmp_path, monkeypatch, capsys, delays, expected):
    figures = run_main(ls_post, monkeypatch, capsys, ls_run(tmp_path, delays), VDD, VDDL)
    assert figures["delay_ns"] == pytest.approx(expected, abs=1e-4)


@pytest.mark.parametrize("static, expected", [
    ((3.0, 2.0, 0.5), 3.0),
    ((0.5, 2.0, 3.0), 3.0),
    ((0.5, 0.2, 0.1), 0.5),
])
def test_worst_static_both_orders(tmp_path, monkeypatch, capsys, static, expected):
    figures = run_main(ls_post, monkeypatch, capsys, ls_run(tmp_path, static=static), VDD, VDDL)
    assert figures["static_ua"] == pytest.approx(expected, abs=1e-4)


def test_static_counts_both_supplies(tmp_path, monkeypatch, capsys):
    ls_run(tmp_path, static=(1.0, 1.0, 1.0))
    path = tmp_path / "ls.dat"
    lines = path.read_text().splitlines()
    # iddl (fifth column) flipped in sign still adds its magnitude
    rows = [line.split() for line in lines[1:]]
    for row in rows:
        row[4] = str(-float(row[4]))
    path.write_text(lines[0] + "\n" + "\n".join(" ".join(row) for row in rows) + "\n")
    figures = run_main(ls_post, monkeypatch, capsys, tmp_path, VDD, VDDL)
    assert figures["static_ua"] == pytest.approx(1.0, abs=1e-4)


def test_inverted_output_fails(tmp_path, monkeypatch, capsys):
    with pytest.raises(ValueError):
        run_main(ls_post, monkeypatch, capsys, ls_run(tmp_path, invert=True), VDD, VDDL)


def test_output_that_never_switches(tmp_path, monkeypatch, capsys):
    with pytest.raises(ValueError):
        run_main(ls_post, monkeypatch, capsys, ls_run(tmp_path, delays=(0.3, 0.3, 12.0, 0.3)), VDD, VDDL)


@pytest.mark.parametrize("spoil", ["no_data", "garbled", "no_log", "no_time"])
def test_bad_run_fails(tmp_path, spoil):
    ls_run(tmp_path)
    data = tmp_path / "ls.dat"
    if spoil == "no_data":
        data.unlink()
    elif spoil == "garbled":
        lines = data.read_text().splitlines()
        lines[2000] = lines[2000].replace("e", "E+", 1)
        data.write_text("\n".join(lines) + "\n")
    elif spoil == "no_log":
        (tmp_path / "run.log").unlink()
    elif spoil == "no_time":
        write_log(tmp_path, elapsed=None)
    result = run_script("ls_post.py", tmp_path, VDD, VDDL)
    assert result.returncode != 0
    assert result.stdout == ""
    assert "ls_post:" in result.stderr
