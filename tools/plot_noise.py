import csv
import re
import sys
from pathlib import Path

import matplotlib
matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402
import numpy as np  # noqa: E402

LABELS = {
    "rx": "receiver",
    "line": "line, C0 to S4",
    "tapsel": "tap select",
    "pi": "interpolator",
    "obuf": "buffer",
    "pump": "pump through the loop",
    "total": "total",
}


def read(folder):
    """The phase noise table of a model bench run that finished."""
    folder = Path(folder)
    log = folder / "command.log"
    if not log.is_file() or not re.search(r"^cpu_s = ", log.read_text(errors="replace"), re.MULTILINE):
        raise SystemExit(f"the model bench in {folder} did not finish")
    path = folder / "phase_noise.csv"
    if not path.is_file():
        raise SystemExit(f"no phase noise table {path}")
    with open(path, newline="") as source:
        rows = list(csv.DictReader(source))
    if len(rows) < 10:
        raise SystemExit(f"{path} holds too few points to plot")
    columns = {}
    for name in rows[0]:
        try:
            columns[name] = np.array([float(row[name]) for row in rows])
        except ValueError:
            raise SystemExit(f"{path}: column {name} is not numbers")
    return columns


def main(source, target, title):
    columns = read(source)
    frequency = columns.pop("frequency_hz")
    figure, axes = plt.subplots(figsize=(6.5, 4))
    for name, values in columns.items():
        block = name.removesuffix("_dbc_hz")
        style = {"lw": 2.0, "color": "black"} if block == "total" else {"lw": 1.0}
        axes.semilogx(frequency, values, label=LABELS.get(block, block), **style)
    axes.set_xlabel("offset frequency (Hz)")
    axes.set_ylabel("phase noise (dBc/Hz)")
    axes.set_title(title, fontsize=9)
    axes.grid(True, which="both", lw=0.3)
    axes.legend(fontsize=7)
    figure.tight_layout()
    figure.savefig(target, dpi=80)


if __name__ == "__main__":
    if len(sys.argv) != 3:
        raise SystemExit("usage: plot_noise.py MODEL_RUN_FOLDER OUT_PNG")
    main(sys.argv[1], sys.argv[2],
         "Sampling clock phase noise by source, typical corner, 3 GHz, schematic\n"
         "(estimate from .noise densities and simulated slews)")
