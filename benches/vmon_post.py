import os
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from rawpi import measure  # noqa: E402

MIRROR = 3.2  # the falling sweep is written against 3.2 V minus vctrl
WORKING = 1.5  # vctrl for the power figure, inside the window


def main():
    folder = Path(os.environ["SIGNOFF_DIR"])
    vdd = float(os.environ["SIGNOFF_VDD"])
    vddl = float(os.environ["SIGNOFF_VDDL"])
    half = vddl / 2

    rising = measure.read_wrdata(folder / "vmon_up.dat", ["hi", "lo", "isupply", "isupplyl"])
    falling = measure.read_wrdata(folder / "vmon_down.dat", ["hi", "lo"])
    up, down = rising["time"], falling["time"]

    # TRIP POINTS
    # hi asserts on the way up and releases on the way down, lo the reverse
    trip_hi = measure.one_crossing(up, rising["hi"], half, "rise")
    release_lo = measure.one_crossing(up, rising["lo"], half, "fall")
    release_hi = MIRROR - measure.one_crossing(down, falling["hi"], half, "fall")
    trip_lo = MIRROR - measure.one_crossing(down, falling["lo"], half, "rise")

    # POWER INSIDE THE WINDOW
    current = measure.value_at(up, rising["isupply"], WORKING)
    current_l = measure.value_at(up, rising["isupplyl"], WORKING)
    power = -(current * vdd + current_l * vddl) * 1e3

    # ngspice here logs wall time only, so cpu_s is the elapsed time of the run.
    cpu = measure.cpu_seconds((folder / "run.log").read_text(errors="replace"), elapsed_ok=True)

    print(f"trip_hi_v = {trip_hi:.4f}")
    print(f"trip_lo_v = {trip_lo:.4f}")
    print(f"hysteresis_mv = {max(trip_hi - release_hi, release_lo - trip_lo) * 1e3:.1f}")
    print(f"power_mw = {power:.3f}")
    print(f"cpu_s = {cpu:.1f}")


if __name__ == "__main__":
    try:
        main()
    except (IndexError, KeyError, OSError, ValueError) as error:
        sys.exit(f"vmon_post: {error}")
