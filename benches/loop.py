import sys
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from rawpi import bench, lineset, measure, spice  # noqa: E402
from rawpi.top import edge_time, smooth_step, clock_lines, top_deck  # noqa: E402

RELEASE_OFFSET = -30e-12     # s of half-period delay, line short
ENABLE_TIME = 20e-9          # the line delay drifts while its varactor bias settles after the clock starts
RUN_TIME = 84e-9
HOLD_TIME = 30e-9            # the phase error must hold still this long at the end
LOCK_TOLERANCE = 1.5e-12
TARGET_STEPS = 4
RIPPLE_HZ = 10e6
# The kit's npn13G2 thermal node can turn NaN at an unlucky time step and stop a
# run. Such a run is repeated with a slightly smaller maximum step.
STEP_SCALES = ((1.0, ""), (0.93, ""), (0.87, ""))


# RELEASE POINT

def release_point(setter):
    """Band and vctrl with the line RELEASE_OFFSET off half a period.

    The band is the sequencer's choice, or the next shorter one while that
    leaves less than RELEASE_OFFSET of range above the lock point, so the
    release point lies inside the window.
    """
    low, preset = setter.window
    band, at_preset = setter.pick_band(preset)
    while at_preset > RELEASE_OFFSET:
        if band == 0:
            raise SystemExit("band 0 cannot start the line far enough short at the preset")
        band -= 1
        at_preset = setter.measure(band, preset)

    # false position on the residual's distance from the offset, which falls as vctrl rises
    a, fa = low, setter.measure(band, low) - RELEASE_OFFSET
    b, fb = preset, at_preset - RELEASE_OFFSET
    if fa <= 0:
        raise SystemExit(f"band {band} is already short at {low:.3f} V")
    for _ in range(TARGET_STEPS):
        c = b - fb * (b - a) / (fb - fa)
        fc = setter.measure(band, c) - RELEASE_OFFSET
        if fc > 0:
            a, fa = c, fc
        else:
            b, fb = c, fc
    best = (a, fa) if abs(fa) < abs(fb) else (b, fb)
    return band, best[0], best[1] + RELEASE_OFFSET


# DECKS

def release_deck(env, band, vstart):
    """The loop released from its operating point with vctrl at the release point."""
    period = 1.0 / env["fin"]
    supply = "dc {vdd}"
    if env["ripple"] > 0:
        supply = f"dc {{vdd}} sin({{vdd}} {env['ripple']:.4f} {RIPPLE_HZ:.4g})"
    sources = "\n".join([
        f"vsupply vdda 0 {supply}",
        "iref vdda iref dc 100u",
        "vlogic vddl 0 dc {vddl}",
        "vl_preset preset 0 0",
        f"bl_cp_en cp_en 0 {smooth_step(edge_time(round(ENABLE_TIME / period), period), '{vddl}')}",
        "vl_rst_n rst_n 0 {vddl}",
    ])
    step = period / 50
    control = "\n".join([
        f"tran {step:.4e} {RUN_TIME:.6e} 0 {step:.4e}",
        "let ref = v(xtop.xloop.refp)-v(xtop.xloop.refn)",
        "let fb = v(xtop.xloop.fbp)-v(xtop.xloop.fbn)",
        "let sclk = v(sclkp)-v(sclkn)",
        "let clk = v(clkp)-v(clkn)",
        "let idda = i(vsupply)",
        "let iddl = i(vlogic)",
        "wrdata loop.dat ref fb sclk clk vctrl clk_logic idda iddl",
    ])
    return top_deck(env, band, control, sources, clock_lines(env["fin"]), initial=f".ic v(vctrl)={vstart:.6f}")


# MEASUREMENT

def phase_errors(wave):
    """Inverted S4's rise less the nearest C0 rise, one value a period."""
    t = wave["time"]
    reference = measure.crossings(t, wave["ref"], 0.0, "rise")
    feedback = measure.crossings(t, wave["fb"], 0.0, "rise")
    if len(reference) < 10 or len(feedback) < 10:
        raise SystemExit("the loop run has too few reference or feedback edges")
    return measure.phase_errors(reference, feedback)


def release_error(times, errors, period):
    """Mean phase error over the settled periods just before the pump is enabled."""
    enable = edge_time(round(ENABLE_TIME / period), period)
    before = errors[(times > enable - 5 * period) & (times < enable)]
    if len(before) < 3:
        raise SystemExit("too few periods before the pump is enabled")
    return float(np.mean(before))


def report(env, wave, cpu):
    period = 1.0 / env["fin"]
    t = wave["time"]
    times, errors = phase_errors(wave)
    hold = round(HOLD_TIME / period)
    settled = measure.lock_settled(times, errors, LOCK_TOLERANCE, hold)
    static = float(np.mean(errors[-hold:]))
    locked = int(settled and abs(static) < period / 16)

    start = t[-1] - hold * period
    power = measure.average_power_mw(t, [(wave["idda"], env["vdd"]), (wave["iddl"], env["vddl"])],
                                     start=start)
    logic_period = measure.mean_period(t, wave["clk_logic"], env["vddl"] / 2, start=20e-9)
    ratio = logic_period * env["fin"]

    figures = {
        "locked": locked,
        "static_phase_error_ps": static * 1e12,
        "power_mw": power,
        "divide_ratio": ratio,
        "release_error_ps": release_error(times, errors, period) * 1e12,
    }
    if env["ripple"] > 0:
        clock = measure.crossings(t, wave["clk"], 0.0, "rise")
        sampling = measure.crossings(t, wave["sclk"], 0.0, "rise")
        skew = measure.phase_errors(clock, sampling[sampling > start])[1]
        drift = np.mod(skew - skew[0] + period / 2, period) - period / 2
        figures["ripple_jitter_pp_ps"] = float(np.ptp(drift)) * 1e12

    with open(env["folder"] / "phase_error.csv", "w") as out:
        out.write("time_s,error_s,vctrl_v\n")
        vctrl = np.interp(times, t, wave["vctrl"])
        for time, error, control in zip(times, errors, vctrl):
            out.write(f"{time:.6e},{error:.6e},{control:.6f}\n")
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")
    print(f"cpu_s = {cpu:.1f}")


def main():
    env = bench.environment("loop")
    folder = env["folder"]
    start = spice.cpu_seconds()

    # RELEASE POINT FROM THE LINE
    setter = lineset.LineSetter(folder / "lineset", env["header"], env["netlist"], env["fin"])
    setter.levels()
    band, vstart, offset = release_point(setter)
    print(f"band = {band}")
    print(f"vctrl_release_v = {vstart:.4f}")
    print(f"release_offset_ps = {offset * 1e12:.2f}")

    # WHOLE LOOP
    spice.run(release_deck(env, band, vstart), folder, "loop", retries=STEP_SCALES)
    wave = measure.read_wrdata(folder / "loop.dat")
    report(env, wave, spice.cpu_seconds() - start)


if __name__ == "__main__":
    main()
