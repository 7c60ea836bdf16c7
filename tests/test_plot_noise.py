import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
TOOL = ROOT / "tools" / "plot_noise.py"


def table(path, rows, finished=True):
    lines = ["frequency_hz,rx_dbc_hz,pump_dbc_hz,total_dbc_hz"]
    lines += [f"{1e5 * 2 ** k:.4e},{-150 + k:.2f},{-140 - k:.2f},{-139:.2f}" for k in range(rows)]
    path.write_text("\n".join(lines) + "\n")
    (path.parent / "command.log").write_text("jitter_rms_ps = 0.4\n" + ("cpu_s = 200\n" if finished else ""))


def run(source, target):
    return subprocess.run([sys.executable, str(TOOL), str(source), str(target)], capture_output=True, text=True)


def test_plot_is_written(tmp_path):
    table(tmp_path / "phase_noise.csv", 20)
    result = run(tmp_path, tmp_path / "noise.png")
    assert result.returncode == 0, result.stderr
    assert (tmp_path / "noise.png").stat().st_size > 1000


def test_short_table_fails(tmp_path):
    table(tmp_path / "phase_noise.csv", 3)
    assert run(tmp_path, tmp_path / "noise.png").returncode != 0


def test_unfinished_bench_fails(tmp_path):
    table(tmp_path / "phase_noise.csv", 20, finished=False)
    assert run(tmp_path, tmp_path / "noise.png").returncode != 0


def test_missing_or_garbled_table_fails(tmp_path):
    assert run(tmp_path / "none", tmp_path / "noise.png").returncode != 0
    table(tmp_path / "phase_noise.csv", 20)
    text = (tmp_path / "phase_noise.csv").read_text().replace("-139.00", "loud", 1)
    (tmp_path / "phase_noise.csv").write_text(text)
    assert run(tmp_path, tmp_path / "noise.png").returncode != 0
    assert not (tmp_path / "noise.png").exists()
