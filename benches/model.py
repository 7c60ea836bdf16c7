import csv
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from rawpi import bench, spice  # noqa: E402
from rawpi.model import blocks, coldstart, noise, response  # noqa: E402
from rawpi.model.fits import FitError  # noqa: E402
from rawpi.model.loop import bandwidth  # noqa: E402
from rawpi.model.parameters import ParameterError  # noqa: E402
from rawpi.spice import SimulationError  # noqa: E402


def window_bandwidths(parameters, ends):
    """Bandwidth with the line's gain, C and network at each end of the window."""
    values = []
    for gain, (capacitance, slow, _, share, tau) in zip(parameters.window_gain, ends):
        values.append(bandwidth(parameters.at(line_gain=gain, capacitance=capacitance, slow_capacitance=slow,
                                              fast_fraction=share, slow_time=tau)))
    return values


def write_phase_noise(path, parameters, fin):
    frequencies, parts = noise.contributions(parameters, fin)
    with open(path, "w", newline="") as out:
        writer = csv.writer(out)
        names = list(parts)
        writer.writerow(["frequency_hz"] + [f"{name}_dbc_hz" for name in names] + ["total_dbc_hz"])
        total = sum(parts.values())
        for index, frequency in enumerate(frequencies):
            row = [noise.phase_noise_dbc([parts[name][index]], fin)[0] for name in names]
            writer.writerow([f"{frequency:.6e}"] + [f"{value:.3f}" for value in row]
                            + [f"{noise.phase_noise_dbc([total[index]], fin)[0]:.3f}"])


def main():
    env = bench.environment("model")
    fin = env["fin"]
    start = spice.cpu_seconds()

    parameters, report = blocks.measure_all(env)
    ends = report.pop("window_ends")

    # LOOP
    figures = {
        "bandwidth_mhz": bandwidth(parameters) * 1e-6,
        "first_order_bandwidth_mhz": parameters.cycle_gain * fin / (2 * np.pi) * 1e-6,
    }
    low, high = window_bandwidths(parameters, ends)
    figures["bandwidth_window_lo_mhz"] = low * 1e-6
    figures["bandwidth_window_hi_mhz"] = high * 1e-6
    figures["static_offset_ps"] = response.locked_error(parameters, fin) * 1e12

    # JITTER
    # An estimate: .noise densities of each block's own devices at the bias
    # point where its output crosses, over the square of the simulated slew
    # there, folded at fin and integrated over the row's band. The pump's
    # current noise reaches the taps through the loop.
    rms = noise.budget(parameters, fin)
    figures["jitter_rms_ps"] = rms["total"] * 1e12
    for part in noise.BUDGET:
        figures[f"jitter_{part}_ps"] = rms[part] * 1e12
    write_phase_noise(env["folder"] / "phase_noise.csv", parameters, fin)

    # COLD START
    curve = coldstart.curve_of(*report.pop("curve"))
    parts = coldstart.cold_start(parameters, fin, curve, preset=parameters.window[1],
                                 temperature=env["temp"], vdd=env["vdd"])
    figures["cold_start_us"] = parts["total"] * 1e6
    for name in ("reset", "search", "settle", "lock_count"):
        figures[f"cold_{name}_ns"] = parts[name] * 1e9

    # INTERPOLATOR STEPS
    # Against the straight line through codes 0 to 15, so a skew between
    # the two muxes does not count.
    steps = np.array(parameters.steps)
    codes = np.arange(len(steps))
    line = np.polyval(np.polyfit(codes, steps, 1), codes)
    figures["step_min_ps"] = float(np.diff(steps).min()) * 1e12
    figures["step_max_ps"] = float(np.diff(steps).max()) * 1e12
    figures["step_inl_ps"] = float(np.max(np.abs(steps - line))) * 1e12

    print("note: jitter figures are estimates from .noise densities and simulated slews; "
          "the transient runs are noiseless")
    for name, value in list(figures.items()) + list(report.items()):
        print(f"{name} = {value:.6g}")
    print(f"cpu_s = {spice.cpu_seconds() - start:.1f}")


if __name__ == "__main__":
    try:
        main()
    except (SimulationError, FitError, ParameterError, bench.BenchError, ValueError) as error:
        print(f"model bench failed: {error}", file=sys.stderr)
        sys.exit(1)
