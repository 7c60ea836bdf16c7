import os
import subprocess
import sys
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent


def square(t, rises, falls, low, high, ramp):
    """A wave between low and high whose linear edges cross mid-level at the given times."""
    edges = sorted([(time, low, high) for time in rises] + [(time, high, low) for time in falls])
    start_level = high if edges and edges[0][1] == high else low
    corners_t, corners_v = [t[0]], [start_level]
    for time, before, after in edges:
        corners_t += [time - ramp / 2, time + ramp / 2]
        corners_v += [before, after]
    return np.interp(t, corners_t, corners_v)


def write_wrdata(path, columns):
    """Write columns ({name: array}, time first) as ngspice wrdata with vector names."""
    names = list(columns)
    data = np.column_stack([columns[name] for name in names])
    lines = ["".join(f" {name:<16}" for name in names)]
    lines += ["".join(f" {value: .10e}" for value in row) for row in data]
    Path(path).write_text("\n".join(lines) + "\n")


def write_log(folder, figures=(), elapsed=12.5):
    lines = ["Note: Simulation executed from .control section"]
    lines += [f"{name} = {value}" for name, value in figures]
    if elapsed is not None:
        lines.append(f"Total elapsed time (seconds) = {elapsed} ")
    (Path(folder) / "run.log").write_text("\n".join(lines) + "\n")


def parse(text):
    figures = {}
    for line in text.splitlines():
        name, value = line.split(" = ")
        figures[name] = float(value)
    return figures


def run_main(module, monkeypatch, capsys, folder, vdd=2.5, vddl=1.2):
    """Call a post script's main as signoff would and return its figures in printed order."""
    monkeypatch.setenv("SIGNOFF_DIR", str(folder))
    monkeypatch.setenv("SIGNOFF_VDD", str(vdd))
    monkeypatch.setenv("SIGNOFF_VDDL", str(vddl))
    module.main()
    return parse(capsys.readouterr().out)


def run_script(name, folder, vdd=2.5, vddl=1.2):
    """Run a post script as signoff does, from the project root."""
    env = dict(os.environ, SIGNOFF_DIR=str(folder), SIGNOFF_VDD=str(vdd), SIGNOFF_VDDL=str(vddl))
    return subprocess.run([sys.executable, f"benches/{name}"], cwd=ROOT, env=env,
                          capture_output=True, text=True)
