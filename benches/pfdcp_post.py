import os
import sys
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from rawpi import measure  # noqa: E402

# the first output and the vctrl direction expected in the deck's two cases
EXPECTED = {"a": "dn", "b": "up"}
RELEASES = 8
CYCLES_PER_RELEASE = 5.875  # en period in clock periods
BEFORE = 20e-12  # vctrl is read this long before a compare
WORKING = 1.5  # vctrl for the pump current figures


def releases(wave, vdd):
    t = wave["time"]
    starts = measure.crossings(t, wave["ven"], vdd / 2, "rise")
    ends = measure.crossings(t, wave["ven"], vdd / 2, "fall")
    if len(starts) != RELEASES:
        raise ValueError(f"{len(starts)} en releases, expected {RELEASES}")
    period = np.mean(np.diff(starts)) / CYCLES_PER_RELEASE
    return starts, ends, period


def analyse(name, wave, vdd):
    """Sign errors and late-pulse widths of one case.

    A release counts as an error when the first PFD output to rise is not the
    expected one, or when vctrl over the compares before en falls moves the
    wrong way. The pump mirrors smear each pulse over about a nanosecond, so
    the sign is read over all compares and not over the first alone.
    """
    t = wave["time"]
    starts, ends, period = releases(wave, vdd)
    errors, widths = 0, []
    late = "up" if EXPECTED[name] == "dn" else "dn"

    for start in starts:
        stop = ends[ends > start]
        if not len(stop):
            raise ValueError(f"case {name}: en never falls after {start:.4g} s")
        stop = stop[0]

        # FIRST PULSE
        first = {}
        for output in ("up", "dn"):
            rises = measure.crossings(t, wave[output], 0.0, "rise")
            rises = rises[(rises > start) & (rises < start + 3 * period)]
            if len(rises):
                first[output] = rises[0]
        if not first:
            raise ValueError(f"case {name}: no pump pulse within 3 periods of en at {start:.4g} s")
        leader = min(first, key=first.get)
        compare = first[leader]

        # NET CHARGE
        cycles = int((stop - compare) / period)
        if cycles < 2:
            raise ValueError(f"case {name}: only {cycles + 1} compares before en falls")
        change = (measure.value_at(t, wave["vc"], compare + cycles * period - BEFORE)
                  - measure.value_at(t, wave["vc"], compare - BEFORE))
        sign = -1 if EXPECTED[name] == "dn" else 1
        if leader != EXPECTED[name] or sign * change <= 0:
            errors += 1

        widths += list(measure.pulse_widths(t, wave[late], 0.0, compare + 0.5 * period, stop))

    if not widths:
        raise ValueError(f"case {name}: no {late} pulse found")
    return errors, widths, period


def pump_figures(folder, width, period):
    """Pump currents, their worst mismatch and the static offset they imply.

    The offset is the feedback skew (feedback edge minus reference edge) at
    which a cycle leaves no net charge: UP then lasts width plus skew, DN
    lasts width, and the standing current flows all period. It is given over
    the 1.1 to 2.0 V of the sweep and over the 1.2 to 1.9 V working window.
    """
    sweep = measure.read_wrdata(folder / "pfdcp_dc.dat", ["iup", "idn", "ioff"])
    vctrl = sweep["time"]
    up, down, standing = sweep["iup"], -sweep["idn"], sweep["ioff"]
    if not (np.all(up > 0) and np.all(down > 0)):
        raise ValueError("pump currents have the wrong sign")
    if vctrl[0] > 1.1 + 1e-6 or vctrl[-1] < 2.0 - 1e-6:
        raise ValueError(f"sweep covers {vctrl[0]:.3g} to {vctrl[-1]:.3g} V, not 1.1 to 2.0 V")

    mismatch = 200 * (up - down) / (up + down)
    offset = (down - up) * width / up - standing * period / up
    window = (vctrl >= 1.2 - 1e-6) & (vctrl <= 1.9 + 1e-6)
    return {
        "icp_up_ua": measure.value_at(vctrl, up, WORKING) * 1e6,
        "icp_dn_ua": measure.value_at(vctrl, down, WORKING) * 1e6,
        "mismatch_pct": measure.worst(mismatch, 0.0),
        "standing_ua": measure.worst(standing, 0.0) * 1e6,
        "offset_ps": measure.worst(offset, 0.0) * 1e12,
        "offset_window_ps": measure.worst(offset[window], 0.0) * 1e12,
    }


def main():
    folder = Path(os.environ["SIGNOFF_DIR"])
    vdd = float(os.environ["SIGNOFF_VDD"])
    names = ["up", "dn", "ven", "vc", "ipfd", "icp"]

    errors, widths = 0, []
    for name in ("a", "b"):
        wave = measure.read_wrdata(folder / f"pfdcp_{name}.dat", names)
        case_errors, case_widths, period = analyse(name, wave, vdd)
        errors += case_errors
        widths += case_widths
        if name == "a":
            t = wave["time"]
            start = releases(wave, vdd)[0][0]
            power_pfd = measure.average_power_mw(t, [(wave["ipfd"], vdd)], start=start)
            power_cp = measure.average_power_mw(t, [(wave["icp"], vdd)], start=start)

    width = float(np.mean(widths))
    pump = pump_figures(folder, width, period)
    # ngspice here logs wall time only, so cpu_s is the elapsed time of the run.
    cpu = measure.cpu_seconds((folder / "run.log").read_text(errors="replace"), elapsed_ok=True)

    print(f"sign_errors = {errors}")
    print(f"reset_pulse_ps = {width * 1e12:.2f}")
    print(f"reset_pulse_min_ps = {min(widths) * 1e12:.2f}")
    print(f"reset_pulse_max_ps = {max(widths) * 1e12:.2f}")
    print(f"icp_up_ua = {pump['icp_up_ua']:.1f}")
    print(f"icp_dn_ua = {pump['icp_dn_ua']:.1f}")
    print(f"mismatch_pct = {pump['mismatch_pct']:.3f}")
    print(f"standing_ua = {pump['standing_ua']:.3f}")
    print(f"offset_ps = {pump['offset_ps']:.3f}")
    print(f"offset_window_ps = {pump['offset_window_ps']:.3f}")
    print(f"power_pfd_mw = {power_pfd:.3f}")
    print(f"power_cp_mw = {power_cp:.3f}")
    print(f"power_mw = {power_pfd + power_cp:.3f}")
    print(f"cpu_s = {cpu:.1f}")


if __name__ == "__main__":
    try:
        main()
    except (IndexError, KeyError, OSError, ValueError) as error:
        sys.exit(f"pfdcp_post: {error}")
