import csv
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from rawpi import bench, lineset, measure, spice  # noqa: E402
from rawpi.spice import SimulationError  # noqa: E402

HOLD = 0.4e-9              # plus two periods, above the window, from the operating point
RAMP = 2.0e-9              # or five periods, whichever is longer
OVERSHOOT = 0.1            # V beyond each end, so both ends are inside the sweep
SPAN_TOLERANCE = 0.03      # V of the window that the fit may extrapolate at either end
MISSED_EDGE = 0.4          # of a period, for one stage
STEP = 0.1e-9              # band and vctrl change between the two parts of a sweep
FIRST_BAND_FIN = 3e9
TEST_FIN_RANGE = (1.0e9, 3.5e9)
CVCTRL_AT = 1.55
CVCTRL_FREQUENCY = 20e6
VARACTOR_NODES = [f"v(xline.xs2.v{side}{index})" for side in "pn" for index in range(3)]


# TUNING SWEEP

def sweep_band(setter, band, window, fin, previous=None):
    """Line delay against vctrl for one band, vctrl ramped down through the window.

    With previous, the run opens with that band at the window's lower end,
    so that the overlap of the two bands is read at one clock frequency.
    The varactors see vctrl less the excursion of their coupled nodes, which
    follow a vctrl step through the cmim and relax through the bias rppd.
    That excursion, averaged over the six varactors of S2 and over a period,
    is taken off vctrl to give the effective vctrl of each edge.

    Returns rows of (time, effective vctrl, line delay, band).
    """
    low, high = window
    period = 1 / fin
    top, bottom = high + OVERSHOOT, low - OVERSHOOT
    hold = HOLD + 2 * period
    ramp = max(RAMP, 5 * period)

    if previous is None:
        opening, first = 0.0, band
        vctrl = [(0, top)]
    else:
        opening, first = HOLD + 3.5 * period, previous
        vctrl = [(0, low), (opening, low), (opening + STEP, top)]
    begin = opening + STEP if previous is not None else 0.0
    vctrl += [(begin + hold, top), (begin + hold + ramp, bottom)]
    stop = begin + hold + ramp + 1.5 * period
    source = "pwl(" + " ".join(f"{t:.4e} {v:.5f}" for t, v in vctrl) + ")"

    name = f"sweep_b{band}"
    expressions = {"vc": "v(vctrl)"}
    expressions.update({f"x{index}": node for index, node in enumerate(VARACTOR_NODES)})
    extra = [name for name in expressions if name != "vc"]
    control = lineset.wave_control(stop, period / 50, f"{name}.dat", expressions)
    deck = lineset.line_deck(setter.header, setter.netlist, fin, first, source, setter.loads, control=control)
    if previous is not None:
        for bit in range(3):
            old = f"vband{bit} band{bit} 0 {{vdd * {(previous >> bit) & 1}}}"
            levels = [(previous >> bit) & 1, (band >> bit) & 1]
            new = (f"vband{bit} band{bit} 0 pwl(0 {{vdd * {levels[0]}}} {opening:.4e} {{vdd * {levels[0]}}} "
                   f"{opening + STEP:.4e} {{vdd * {levels[1]}}})")
            if old not in deck:
                raise SimulationError(f"no band source {bit} in the sweep deck")
            deck = deck.replace(old, new)
    spice.run(deck, setter.folder, name)
    wave = measure.read_wrdata(setter.folder / f"{name}.dat", list(lineset.WAVES) + ["vc"] + extra)
    t = wave["time"]
    if t[-1] < stop * 0.999:
        raise SimulationError(f"{name} stopped at {t[-1]:.4g} s")

    excursion = np.mean([wave[x] - wave[x][0] for x in extra], axis=0)
    effective = wave["vc"] - excursion

    # Each rising line edge is paired with the falling one after it, which
    # cancels any slow differential offset left after the start.
    rises = lineset.line_edges(wave, 0.2e-9 + period, "rise")
    falls = lineset.line_edges(wave, 0.2e-9 + period, "fall")
    rows = []
    for rise in rises:
        later = falls[falls[:, 0] > rise[0]]
        if not len(later):
            break
        fall = later[0]
        # A stage that seems to take most of a half period has missed an edge
        # while the swing builds up after the start, so the pair is dropped.
        if max(np.diff(rise).max(), np.diff(fall).max()) > MISSED_EDGE * period:
            continue
        owner = band
        if previous is not None:
            if fall[-1] < opening:
                owner = previous
            elif rise[0] < opening + period:
                # straddles the band change or its settling
                continue
        middle = 0.25 * (rise[0] + rise[-1] + fall[0] + fall[-1])
        window_mask = (t >= middle - period / 2) & (t <= middle + period / 2)
        delay = 0.5 * ((rise[-1] - rise[0]) + (fall[-1] - fall[0]))
        rows.append((middle, float(np.mean(effective[window_mask])), delay, owner))
    rows.sort(key=lambda row: row[0])
    if sum(1 for row in rows if row[3] == band) < 5:
        raise SimulationError(f"{name}: only {len(rows)} line edges")
    if previous is not None and not any(row[3] == previous for row in rows):
        raise SimulationError(f"{name}: no edges of band {previous} at the window's lower end")
    return rows


def fit(rows):
    """Cubic fit of line delay against effective vctrl."""
    v = np.array([row[1] for row in rows])
    delay = np.array([row[2] for row in rows])
    return np.polyfit(v, delay, 3 if len(v) > 5 else 2), v.min(), v.max()


def check_span(name, band, limits, low, high):
    if limits[0] > low + SPAN_TOLERANCE or limits[1] < high - SPAN_TOLERANCE:
        raise SimulationError(f"{name} band {band}: sweep covers {limits[0]:.3f} to {limits[1]:.3f} V, "
                              f"window is {low:.3f} to {high:.3f} V")


# TAPS

def tap_times(wave, start):
    """Sets of t1 to t8 rise times: S1 to S4 rising after a C0 rise, then
    S1 to S4 falling after the following C0 fall."""
    rises = lineset.line_edges(wave, start, "rise")
    falls = lineset.line_edges(wave, start, "fall")
    sets = []
    for row in rises:
        after = falls[falls[:, 0] > row[0]]
        if len(after):
            sets.append(np.concatenate([row[1:], after[0][1:]]))
    return sets


# MAIN

def main():
    env = bench.environment("line")
    folder, header, netlist, fin = env["folder"], env["header"], env["netlist"], env["fin"]
    sample = bool(env["seed"])
    cpu_start = spice.cpu_seconds()
    period = 1 / fin

    setter = lineset.LineSetter(folder, header, netlist, fin)

    # LEVELS AND VCTRL CAPACITANCE
    control = "\n".join([
        "op",
        "print v(v1p9) v(v1p1) v(v2p0) v(vbn)",
        f"ac lin 1 {CVCTRL_FREQUENCY:.4e} {CVCTRL_FREQUENCY:.4e}",
        f"let cvctrl = -imag(i(vvctrl)) / (2 * pi * {CVCTRL_FREQUENCY:.4e})",
        "print cvctrl",
    ])
    log = spice.run(lineset.line_deck(header, netlist, fin, 0, f"dc {CVCTRL_AT} ac 1", control=control),
                    folder, "levels")
    levels = spice.print_values(log, ["v(v1p9)", "v(v1p1)", "cvctrl"])
    low, high = levels["v(v1p1)"] + lineset.WINDOW_FLOOR, levels["v(v1p9)"]
    setter.window = (low, high)
    cvctrl = levels["cvctrl"]
    if not cvctrl > 0:
        raise SimulationError(f"capacitance on vctrl is {cvctrl}")

    # TUNING
    guess = None
    band = None
    if not sample:
        fits = {}
        handover_delay = {}
        with open(folder / "tuning.csv", "w", newline="") as out:
            writer = csv.writer(out)
            writer.writerow(["band", "fin_hz", "vctrl_v", "line_delay_s"])
            test_fin = FIRST_BAND_FIN
            for k in range(lineset.BANDS):
                previous = None
                if k:
                    # Each band is clocked where the one below it hands over, and the
                    # run opens with that band at the lower end, so the overlap of the
                    # pair is read at one frequency.
                    test_fin = float(np.clip(0.5 / np.polyval(fits[k - 1], low), *TEST_FIN_RANGE))
                    previous = k - 1
                rows = sweep_band(setter, k, (low, high), test_fin, previous)
                own = [row for row in rows if row[3] == k]
                for row in own:
                    writer.writerow([k, f"{test_fin:.6g}", f"{row[1]:.5f}", f"{row[2]:.6e}"])
                fits[k], first, last = fit(own)
                check_span("sweep", k, (first, last), low, high)
                handover = [row[2] for row in rows if row[3] == previous]
                if previous is not None:
                    handover_delay[k] = float(np.mean(handover))

        middle = 0.5 * (low + high)
        delay_high = {k: np.polyval(fits[k], high) for k in fits}
        delay_low = {k: np.polyval(fits[k], low) for k in fits}
        gain = {k: -np.polyval(np.polyder(fits[k]), middle) for k in fits}
        for k in fits:
            grid = np.linspace(low, high, 50)
            if np.any(np.diff(np.polyval(fits[k], grid)) >= 0):
                raise SimulationError(f"band {k}: delay does not fall monotonically across the window")

        overlaps = [100 * (handover_delay[k + 1] - delay_high[k + 1]) / handover_delay[k + 1]
                    for k in range(lineset.BANDS - 1)]
        print(f"lock_fmax_ghz = {1e-9 / (2 * delay_high[0]):.4f}")
        print(f"lock_fmin_ghz = {1e-9 / (2 * delay_low[lineset.BANDS - 1]):.4f}")
        print(f"band_overlap_pct = {min(overlaps):.3f}")
        for k in fits:
            print(f"kdl_b{k}_ps_per_v = {gain[k] * 1e12:.3f}")
            print(f"delay_hi_b{k}_ps = {delay_high[k] * 1e12:.3f}")
            print(f"delay_lo_b{k}_ps = {delay_low[k] * 1e12:.3f}")
        for k, value in enumerate(overlaps):
            print(f"overlap_b{k}_b{k + 1}_pct = {value:.3f}")

        # Sequencer rule on the sweep: the highest band short at the preset.
        short = [k for k in fits if delay_high[k] < period / 2]
        if not short:
            raise SimulationError("band 0 is long at the preset")
        band = max(short)
        grid = np.linspace(low - 0.1, high, 400)
        delays = np.polyval(fits[band], grid)
        start = grid[np.argmin(np.abs(delays - period / 2))]
        guess = (start, np.polyval(np.polyder(fits[band]), start))

    # HALF A PERIOD AT FIN
    if guess is not None:
        setting = setter.set(band=band, guess=guess)
    else:
        setting = setter.set()
    final = setter.run(setting.band, setting.vctrl, lineset.TAP_PERIODS)
    start = lineset.SETTLE
    sets = tap_times(final, start)
    if len(sets) < 2:
        raise SimulationError(f"only {len(sets)} whole tap sets")
    spacings = np.mean([measure.tap_spacing(taps, period)[0] for taps in sets[-2:]], axis=0)
    errors = spacings - period / 8
    worst = errors[np.argmax(np.abs(errors))]
    final_residual = lineset.residual(final, period, start, lineset.TAP_PERIODS)

    print(f"tap_spacing_error_ps = {worst * 1e12:.3f}")
    for index, value in enumerate(spacings, start=1):
        print(f"spacing{index}_ps = {value * 1e12:.3f}")
    print(f"vctrl_lock_v = {setting.vctrl:.4f}")
    print(f"band_lock = {setting.band}")
    print(f"lock_residual_ps = {final_residual * 1e12:.3f}")
    print(f"ck_skew_ps = {measure.mean_skew(final['time'], final['ref'], final['ck'], start) * 1e12:.3f}")
    print(f"cvctrl_ff = {cvctrl * 1e15:.2f}")
    print(f"window_hi_v = {high:.4f}")
    print(f"window_lo_v = {low:.4f}")
    print(f"cpu_s = {spice.cpu_seconds() - cpu_start:.1f}")


if __name__ == "__main__":
    try:
        main()
    except (SimulationError, bench.BenchError, ValueError) as error:
        print(f"line bench failed: {error}", file=sys.stderr)
        sys.exit(1)
