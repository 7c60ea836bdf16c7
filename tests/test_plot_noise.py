import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
TOOL = ROOT / "tools" / "plot_noise.py"


def table(path, rows):
    lines = ["frequency_hz,rx_dbc_hz,pump_dbc_hz,total_dbc_hz"]
    lines += [f"{1e5 * 2 ** k:.4e},{-150 + k:.2f},{-140 - k:.2f},{-139:.2f}" for k in range(rows)]
    path.write_text("\n".join(lines) + "\n")


def run(source, target):
    return subprocess.run([sys.executable, str(TOOL), str(source), str(target)], capture_output=True, text=True)


def test_plot_is_written(tmp_path):
    table(tmp_path / "noise.csv", 20)
    result = run(tmp_path / "noise.csv", tmp_path / "noise.png")
    assert result.returncode == 0, result.stderr
    assert (tmp_path / "noise.png").stat().st_size > 1000


def test_short_table_fails(tmp_path):
    table(tmp_path / "noise.csv", 3)
    assert run(tmp_path / "noise.csv", tmp_path / "noise.png").returncode != 0


def test_missing_or_garbled_table_fails(tmp_path):
    assert run(tmp_path / "none.csv", tmp_path / "noise.png").returncode != 0
    table(tmp_path / "noise.csv", 20)
    text = (tmp_path / "noise.csv").read_text().replace("-139.00", "loud", 1)
    (tmp_path / "noise.csv").write_text(text)
    assert run(tmp_path / "noise.csv", tmp_path / "noise.png").returncode != 0
    assert not (tmp_path / "noise.png").exists()
