import sys

import matplotlib
matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402
import numpy as np  # noqa: E402


def main(source, target):
    data = np.genfromtxt(source, delimiter=",", names=True)
    if data.size < 10:
        raise SystemExit(f"{source} holds too few periods to plot")

    figure, (phase, control) = plt.subplots(2, 1, sharex=True, figsize=(7, 4.5))
    time_ns = data["time_s"] * 1e9
    phase.plot(time_ns, data["error_s"] * 1e12, lw=1)
    phase.axhline(0, color="grey", lw=0.5)
    phase.set_ylabel("phase error (ps)")
    control.plot(time_ns, data["vctrl_v"], lw=1, color="tab:red")
    control.set_ylabel("vctrl (V)")
    control.set_xlabel("time (ns)")
    phase.set_title("Transistor loop, typical corner, 3 GHz (schematic)")
    figure.tight_layout()
    figure.savefig(target, dpi=90)


if __name__ == "__main__":
    if len(sys.argv) != 3:
        raise SystemExit("usage: plot_lock.py PHASE_ERROR_CSV OUT_PNG")
    main(sys.argv[1], sys.argv[2])
