import csv
import sys
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402

STAGES = 4


def read_tuning(folder):
    path = Path(folder) / "tuning.csv"
    if not path.is_file():
        raise SystemExit(f"no tuning data in {folder}")
    bands = {}
    with open(path, newline="") as source:
        for row in csv.DictReader(source):
            band = int(row["band"])
            bands.setdefault(band, []).append((float(row["vctrl_v"]), float(row["line_delay_s"]) / STAGES))
    if not bands:
        raise SystemExit(f"{path} holds no rows")
    return bands


def main():
    if len(sys.argv) != 5:
        raise SystemExit("usage: plot_tuning.py DIR_TYP DIR_SLOW DIR_FAST OUT.png")
    *folders, output = sys.argv[1:]

    figure, axes = plt.subplots(1, 3, figsize=(9, 3.2), sharey=True, dpi=90)
    for axis, folder, corner in zip(axes, folders, ("typ", "slow", "fast")):
        for band, points in sorted(read_tuning(folder).items()):
            points.sort()
            axis.plot([v for v, _ in points], [d * 1e12 for _, d in points], marker=".", markersize=3,
                      linewidth=1, label=f"band {band}")
        axis.axhline(1e12 / (3e9 * 2 * STAGES), color="grey", linewidth=0.6, linestyle="--")
        axis.axhline(1e12 / (2e9 * 2 * STAGES), color="grey", linewidth=0.6, linestyle="--")
        axis.set_title(corner)
        axis.set_xlabel("vctrl (V)")
        axis.grid(alpha=0.3)
    axes[0].set_ylabel("delay per stage (ps)")
    axes[-1].legend(fontsize=6, loc="upper right")
    figure.tight_layout()
    figure.savefig(output)


if __name__ == "__main__":
    main()
