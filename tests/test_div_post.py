import sys
from pathlib import Path

import numpy as np
import pytest

from wavefiles import run_main, run_script, square, write_log, write_wrdata

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "benches"))

import div_post  # noqa: E402

PS = 1e-12
NS = 1e-9
PERIOD = 0.5 * NS  # 2 GHz input
VDDL = 1.2
NAMES = ["ratio", "duty_pct", "ck_duty_pct", "div2_mw", "c2c_div8_mw", "power_mw", "cpu_s"]


def div_run(folder, ratio=32, ck_duty=0.45, logic_duty=0.5, extra_ck=None):
    """A divider run: input sine, ck at a quarter of it and the logic clock at 1/ratio."""
    t = np.arange(0, 3 * NS + 100 * PERIOD, PERIOD / 50)
    vin = 0.3 * np.sin(2 * np.pi * t / PERIOD)
    ck_rises = 3.1 * NS + np.arange(0, 100, 4) * PERIOD
    if extra_ck is not None:
        ck_rises = np.sort(np.append(ck_rises, extra_ck))
    ck = square(t, ck_rises, ck_rises + ck_duty * 4 * PERIOD, 0.0, VDDL, 30 * PS)
    logic_rises = 3.1 * NS + 60 * PS + np.arange(0, 100, ratio) * PERIOD
    logic = square(t, logic_rises, logic_rises + logic_duty * ratio * PERIOD, 0.0, VDDL, 60 * PS)
    ones = np.ones_like(t)
    write_wrdata(folder / "div.dat", {
        "time": t, "vin": vin, "v1": 0 * t, "v2": 0 * t, "v(ck)": ck, "v(clk_logic)": logic,
        "ia1": -2e-3 * ones, "ia2": -1.5e-3 * ones, "iac": -1e-3 * ones, "il": -0.5e-3 * ones,
        "v(vbn)": 0.95 * ones,
    })
    write_log(folder, elapsed=41.9)
    return folder


def test_known_figures(tmp_path, monkeypatch, capsys):
    figures = run_main(div_post, monkeypatch, capsys, div_run(tmp_path), vdd=2.5, vddl=VDDL)
    assert list(figures) == NAMES
    assert figures["ratio"] == pytest.approx(32.0, abs=1e-4)
    assert figures["duty_pct"] == pytest.approx(50.0, abs=1e-3)
    assert figures["ck_duty_pct"] == pytest.approx(45.0, abs=1e-3)
    assert figures["div2_mw"] == pytest.approx(3.5 * 2.5)
    assert figures["c2c_div8_mw"] == pytest.approx(2.5 + 0.6)
    assert figures["power_mw"] == pytest.approx(3.5 * 2.5 + 3.1)
    assert figures["cpu_s"] == pytest.approx(41.9)


def test_duty_of_the_logic_clock(tmp_path, monkeypatch, capsys):
    figures = run_main(div_post, monkeypatch, capsys, div_run(tmp_path, logic_duty=0.4), vddl=VDDL)
    assert figures["duty_pct"] == pytest.approx(40.0, abs=1e-3)
    assert figures["ck_duty_pct"] == pytest.approx(45.0, abs=1e-3)


def test_wrong_ratio_is_reported(tmp_path, monkeypatch, capsys):
    # a logic clock at 1/16 of the input holds four converter edges a period
    with pytest.raises(ValueError, match="per logic period"):
        run_main(div_post, monkeypatch, capsys, div_run(tmp_path, ratio=16), vddl=VDDL)


def test_extra_converter_edge(tmp_path, monkeypatch, capsys):
    folder = div_run(tmp_path, extra_ck=[3.1 * NS + 38 * PERIOD])
    with pytest.raises(ValueError, match="expected 8"):
        run_main(div_post, monkeypatch, capsys, folder, vddl=VDDL)


@pytest.mark.parametrize("spoil", ["no_data", "garbled", "no_log", "no_column", "no_logic_clock"])
def test_bad_run_fails(tmp_path, spoil):
    div_run(tmp_path)
    data = tmp_path / "div.dat"
    if spoil == "no_data":
        data.unlink()
    elif spoil == "garbled":
        lines = data.read_text().splitlines()
        lines[100] = lines[100] + " 1.0"
        data.write_text("\n".join(lines) + "\n")
    elif spoil == "no_log":
        (tmp_path / "run.log").unlink()
    elif spoil == "no_column":
        data.write_text(data.read_text().replace("v(clk_logic)", "v(clk_logix)", 1))
    elif spoil == "no_logic_clock":
        write_wrdata(data, {"time": np.linspace(0, 50 * NS, 1000), "vin": np.zeros(1000),
                            "v(ck)": np.zeros(1000), "v(clk_logic)": np.zeros(1000), "ia1": np.zeros(1000),
                            "ia2": np.zeros(1000), "iac": np.zeros(1000), "il": np.zeros(1000)})
    result = run_script("div_post.py", tmp_path)
    assert result.returncode != 0
    assert result.stdout == ""
    assert "div_post:" in result.stderr
