import json
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

from rawpi.model import plant, tables
from rawpi.model.parameters import ParameterError

ROOT = Path(__file__).resolve().parent.parent
LINE_FIGURES = "window_hi_v = 1.9073\nwindow_lo_v = 1.2036\nck_skew_ps = 4.160\ncpu_s = 300\n"
MODEL_FIGURES = "\n".join([
    "c_vctrl_pf = 1.60", "c_slow_pf = 0.1", "icp_up_ua = 800", "icp_dn_ua = 790", "up_pole1_ns = 0.5", "up_pole2_ns = 0.4",
    "dn_pole1_ns = 0.6", "dn_pole2_ns = 0.3", "fast_fraction = 0.82", "slow_time_ns = 4.4",
    "standing_ua = -1.5", "reset_width_ps = 61", "fin_ghz = 3",
]) + "\n"


def header(folder, corner="typ", temperature=27, vdd=2.5):
    folder.mkdir(parents=True, exist_ok=True)
    (folder / "header.spice").write_text(f"* {corner}\n.lib models mos_tt\n.temp {temperature}\n"
                                         f".param vdd={vdd}\n.param vddl=1.2\n")


def line_run(folder, corner="typ", figures=LINE_FIGURES, rows=None):
    header(folder, corner)
    (folder / "command.log").write_text(figures)
    if rows is None:
        rows = []
        for band in range(tables.BANDS):
            for vctrl in np.linspace(1.1, 2.0, 10):
                delay = 150e-12 + 40e-12 * band - 80e-12 * (vctrl - 1.55) + 5e-12 * (vctrl - 1.55) ** 2
                rows.append(f"{band},3e9,{vctrl:.4f},{delay:.6e}")
    (folder / "tuning.csv").write_text("band,fin_hz,vctrl_v,line_delay_s\n" + "\n".join(rows) + "\n")
    return folder


def samp_run(folder, corner="typ", figures="offset_ps = -5.40\noffset_rise_ps = -3.10\noffset_fall_ps = -5.40\n"):
    header(folder, corner)
    (folder / "command.log").write_text(figures)
    return folder


def model_run(folder, corner="typ"):
    header(folder, f"{corner} fin=3000000000.0")
    (folder / "command.log").write_text(MODEL_FIGURES)
    return folder


def test_table_holds_the_line_figures_and_fits(tmp_path):
    table = tables.make_table(line_run(tmp_path / "typ"), samp_run(tmp_path / "samp"))
    assert table["generated"].startswith("by tools/band_tables.py")
    assert list(table)[0] == "generated"
    line = table["line"]
    assert line["preset"] == pytest.approx(1.9073)
    assert line["window_low"] == pytest.approx(1.2036)
    assert line["ck_skew"] == pytest.approx(4.16e-12)
    band = line["bands"][2]
    assert np.polyval(band["fit"], 1.55) == pytest.approx(230e-12, rel=1e-6)
    assert -np.polyval(np.polyder(band["fit"]), 1.55) == pytest.approx(80e-12, rel=1e-6)
    assert band["span"] == pytest.approx([1.1, 2.0])
    assert "first transistor loop" in table["sources"][1]
    assert table["samplers"]["decision"] == pytest.approx(-5.4e-12)


def test_model_run_gives_the_loop_figures(tmp_path):
    table = tables.make_table(line_run(tmp_path / "line"), samp_run(tmp_path / "samp"), model_run(tmp_path / "model"))
    loop = table["loop"]
    assert loop["capacitance"] == pytest.approx(1.6e-12)
    assert loop["slow_capacitance"] == pytest.approx(0.1e-12)
    assert loop["icp_up"] == pytest.approx(800e-6)
    assert loop["icp_down"] == pytest.approx(790e-6)
    assert loop["up_poles"] == pytest.approx([0.5e-9, 0.4e-9])
    assert loop["down_poles"] == pytest.approx([0.6e-9, 0.3e-9])
    assert loop["standing"] == pytest.approx(-1.5e-6)
    assert loop["pfd_offset"] == 0.0


def test_model_run_at_another_corner_fails(tmp_path):
    with pytest.raises(ParameterError):
        tables.make_table(line_run(tmp_path / "line"), samp_run(tmp_path / "samp"), model_run(tmp_path / "model", corner="slow"))


def test_missing_figure_fails(tmp_path):
    with pytest.raises(ParameterError):
        tables.make_table(line_run(tmp_path / "typ", figures="window_hi_v = 1.9\nck_skew_ps = 4\n"), samp_run(tmp_path / "samp"))


def test_garbled_figure_fails(tmp_path):
    with pytest.raises(ParameterError):
        tables.make_table(line_run(tmp_path / "typ", figures=LINE_FIGURES.replace("1.2036", "nan")), samp_run(tmp_path / "samp"))


def test_missing_band_fails(tmp_path):
    rows = [f"{band},3e9,{v:.3f},{200e-12 - 80e-12 * v:.4e}" for band in range(7) for v in np.linspace(1.1, 2, 8)]
    with pytest.raises(ParameterError):
        tables.make_table(line_run(tmp_path / "typ", rows=rows), samp_run(tmp_path / "samp"))


def test_unreadable_row_fails(tmp_path):
    rows = [f"{band},3e9,{v:.3f},{300e-12 - 80e-12 * v:.4e}" for band in range(8) for v in np.linspace(1.1, 2, 8)]
    rows[5] = "0,3e9,one,2e-10"
    with pytest.raises(ParameterError):
        tables.make_table(line_run(tmp_path / "typ", rows=rows), samp_run(tmp_path / "samp"))


def test_rising_band_fails(tmp_path):
    rows = [f"{band},3e9,{v:.3f},{100e-12 + 80e-12 * v:.4e}" for band in range(8) for v in np.linspace(1.1, 2, 8)]
    with pytest.raises(ParameterError):
        tables.make_table(line_run(tmp_path / "typ", rows=rows), samp_run(tmp_path / "samp"))


def test_header_without_a_corner_fails(tmp_path):
    folder = line_run(tmp_path / "typ")
    (folder / "header.spice").write_text("* \n.temp 27\n.param vdd=2.5\n")
    with pytest.raises(ParameterError):
        tables.make_table(folder, samp_run(tmp_path / "samp"))


def test_missing_header_fails(tmp_path):
    folder = line_run(tmp_path / "typ")
    (folder / "header.spice").unlink()
    with pytest.raises(ParameterError):
        tables.make_table(folder, samp_run(tmp_path / "samp"))


def test_generator_writes_a_table_the_plant_reads(tmp_path):
    folder = line_run(tmp_path / "run")
    out = tmp_path / "tables"
    result = subprocess.run([sys.executable, str(ROOT / "tools" / "band_tables.py"), str(folder),
                             "--samp", str(samp_run(tmp_path / "samp")), "--out", str(out)],
                            capture_output=True, text=True)
    assert result.returncode == 0, result.stderr
    table = plant.load_table("typ", out)
    assert table.preset == pytest.approx(1.9073)
    assert json.loads((out / "typ.json").read_text())["corner"] == "typ"


def test_generator_fails_on_a_bad_run(tmp_path):
    folder = line_run(tmp_path / "run", figures="nothing here\n")
    result = subprocess.run([sys.executable, str(ROOT / "tools" / "band_tables.py"), str(folder),
                             "--samp", str(samp_run(tmp_path / "samp")), "--out", str(tmp_path / "tables")],
                            capture_output=True, text=True)
    assert result.returncode != 0
    assert not (tmp_path / "tables" / "typ.json").exists()


def test_samp_run_at_another_corner_fails(tmp_path):
    with pytest.raises(ParameterError):
        tables.make_table(line_run(tmp_path / "line"), samp_run(tmp_path / "samp", corner="slow"))


def test_samp_run_without_its_figure_fails(tmp_path):
    with pytest.raises(ParameterError):
        tables.make_table(line_run(tmp_path / "line"), samp_run(tmp_path / "samp", figures="offset_rise_ps = -3.1\n"))
    with pytest.raises(ParameterError):
        tables.make_table(line_run(tmp_path / "line"), samp_run(tmp_path / "samp", figures="offset_ps = -\n"))


def test_generator_needs_a_samp_run_at_each_corner(tmp_path):
    folder = line_run(tmp_path / "run")
    result = subprocess.run([sys.executable, str(ROOT / "tools" / "band_tables.py"), str(folder),
                             "--samp", str(samp_run(tmp_path / "samp", corner="slow")),
                             "--out", str(tmp_path / "tables")], capture_output=True, text=True)
    assert result.returncode != 0
    assert not (tmp_path / "tables" / "typ.json").exists()
    result = subprocess.run([sys.executable, str(ROOT / "tools" / "band_tables.py"), str(folder),
                             "--out", str(tmp_path / "tables")], capture_output=True, text=True)
    assert result.returncode != 0
