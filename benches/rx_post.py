import os
import sys
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from rawpi import measure  # noqa: E402

SETTLE = 3e-9  # coupling and bias settled
SLOPE_SPAN = 2e-12  # half width of the slope estimate at a crossing
LEAST = 4  # edges after settling for a delay or slope


def pair_duties(t, v, period):
    """Duty of every two whole periods of v after settling, one value per rise."""
    rises = measure.crossings(t, v, 0.0, "rise")
    rises = rises[rises >= SETTLE]
    if len(rises) < LEAST + 1:
        raise ValueError(f"only {len(rises)} output rises after {SETTLE} s")
    duties = []
    for begin, end in zip(rises[:-2], rises[2:]):
        window = (t >= begin - period / 4) & (t <= end + period / 4)
        duties.append(measure.duty_pct(t[window], v[window], 0.0))
    return duties, rises


def path_delays(t, vin, vout, edge, period):
    """Input crossing to the next output crossing of the same sense, one per input edge."""
    delays = measure.edge_delays(t, vin, vout, edge, start=SETTLE, limit=period)
    if len(delays) < LEAST:
        raise ValueError(f"only {len(delays)} {edge} delays after {SETTLE} s")
    return delays


def main():
    folder = Path(os.environ["SIGNOFF_DIR"])
    vdd = float(os.environ["SIGNOFF_VDD"])

    wave = measure.read_wrdata(folder / "rx.dat", ["vin", "vout", "vaux", "v(outp)", "v(auxp)", "idda"])
    t = wave["time"]
    period = measure.mean_period(t, wave["vin"], 0.0, start=SETTLE)

    # DUTY
    # Each value covers two whole output periods, so the worst of them is the
    # worst cycle pair after settling.
    duties, rises = pair_duties(t, wave["vout"], period)
    duty = measure.worst(duties, 50.0)
    aux_duty = measure.duty_pct(t, wave["vaux"], 0.0, start=SETTLE)

    # DELAY
    rise_delay = path_delays(t, wave["vin"], wave["vout"], "rise", period)
    fall_delay = path_delays(t, wave["vin"], wave["vout"], "fall", period)
    delay = (rise_delay.mean() + fall_delay.mean()) / 2

    # SWING AND POWER
    span = (t >= rises[0]) & (t <= rises[-1])
    swing = np.ptp(wave["v(outp)"][span])
    aux_swing = np.ptp(wave["v(auxp)"][span])
    power = measure.average_power_mw(t, [(wave["idda"], vdd)], rises[0], rises[-1])

    # JITTER ESTIMATE
    # Output noise at the balanced operating point over the output slope at
    # the crossings. The transient itself is noiseless.
    log = (folder / "run.log").read_text(errors="replace")
    noise = measure.logged_figure(log, "noise_uv") * 1e-6
    slope = measure.crossing_slope(t, wave["vout"], SLOPE_SPAN, start=SETTLE,
                                   stop=t[-1] - period / 4, least=LEAST)
    jitter = noise / slope

    # ngspice here logs wall time only, so cpu_s is the elapsed time of the run.
    cpu = measure.cpu_seconds(log, elapsed_ok=True)

    print(f"duty_pct = {duty:.3f}")
    print(f"aux_duty_pct = {aux_duty:.3f}")
    print(f"delay_ps = {delay * 1e12:.2f}")
    print(f"rise_fall_skew_ps = {(rise_delay.mean() - fall_delay.mean()) * 1e12:.3f}")
    print(f"swing_mv = {swing * 1e3:.1f}")
    print(f"aux_swing_mv = {aux_swing * 1e3:.1f}")
    print(f"power_mw = {power:.3f}")
    print(f"slope_mv_per_ps = {slope * 1e-9:.2f}")
    print(f"noise_jitter_fs = {jitter * 1e15:.1f}")
    print(f"cpu_s = {cpu:.1f}")


if __name__ == "__main__":
    try:
        main()
    except (IndexError, KeyError, OSError, ValueError) as error:
        sys.exit(f"rx_post: {error}")
