import shutil
import subprocess
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]


def test_yosys_synthesises_rawpi_ctrl(tmp_path):
    if shutil.which("yosys") is None:
        pytest.fail("yosys not found")
    sources = " ".join(str(path) for path in sorted((ROOT / "rtl").glob("*.sv")))
    script = f"read_slang {sources} --top rawpi_ctrl; synth -top rawpi_ctrl; stat"
    done = subprocess.run(["yosys", "-q", "-l", str(tmp_path / "synth.log"), "-p", script],
                          capture_output=True, text=True)
    log = (tmp_path / "synth.log").read_text() if (tmp_path / "synth.log").exists() else ""
    assert done.returncode == 0, done.stdout + done.stderr
    assert "Found and reported 0 problems" in log

    # every register kept: synchronisers, registers, sequencer and slew
    flops = sum(int(line.split()[0]) for line in log.split("=== rawpi_ctrl ===")[-1].splitlines()
                if "$_DFF" in line)
    assert flops >= 90, flops
