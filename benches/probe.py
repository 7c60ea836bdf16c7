import sys
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from rawpi import bench, lineset, measure, search, spice  # noqa: E402
from rawpi.top import CLOCK_SWING, clock_source, top_deck  # noqa: E402

RUN_TIME = 10e-9
READ_TIME = 3e-9           # delays and sampler outputs are read over the last part of the run
EDGE_SHARPNESS = 3.0       # tanh of a sine: edges near a third of the period's slope of a square
LOGIC_MARGIN = 0.2         # a sampler output within this share of vddl of a rail has decided
# The kit's npn13G2 thermal node can turn NaN at an unlucky time step and stop a
# run. Such a run is repeated with a smaller maximum step.
STEP_SCALES = ((1.0, ""), (0.5, ""), (0.35, ""), (0.25, ""))

WAVES = {
    "ref": "v(xtop.xloop.refp)-v(xtop.xloop.refn)",
    "t1": "v(xtop.xloop.xline.t1p)-v(xtop.xloop.xline.t1n)",
    "t2": "v(xtop.xloop.xline.t2p)-v(xtop.xloop.xline.t2n)",
    "t3": "v(xtop.xloop.xline.t3p)-v(xtop.xloop.xline.t3n)",
    "t4": "v(xtop.xloop.fbn)-v(xtop.xloop.fbp)",
    "ck": "v(xtop.xloop.xline.ckp)-v(xtop.xloop.xline.ckn)",
    "q1": "v(samp1)",
    "q2": "v(samp2)",
    "q3": "v(samp3)",
    "q4": "v(samp4)",
    "vctrl": "v(vctrl)",
}


# DECK

def clock_lines(fin):
    """Forwarded clock through 50 ohm, started at its common level with no breakpoint."""
    return clock_source(f"{CLOCK_SWING / 2:.4f} * tanh({EDGE_SHARPNESS} * sin(2 * pi * {fin:.6e} * time))"
                        f" / tanh({EDGE_SHARPNESS})")


def probe_deck(env, band):
    """The top level held as the sequencer holds it during a probe: preset high, pump off, code 0."""
    sources = "\n".join([
        "vsupply vdda 0 dc {vdd}",
        "* 100 uA into iref from 101 V through 1 Mohm, because an ideal source stops vref's operating point",
        "virefsrc irefsrc 0 101",
        "riref irefsrc iref 1meg",
        "vlogic vddl 0 dc {vddl}",
        "vl_preset preset 0 {vddl}",
        "vl_cp_en cp_en 0 0",
        "vl_rst_n rst_n 0 {vddl}",
    ])
    step = 1.0 / env["fin"] / 50
    lets = [f"let {name} = {expression}" for name, expression in WAVES.items()]
    control = "\n".join([
        f"tran {step:.4e} {RUN_TIME:.4e} 0 {step:.4e}",
        *lets,
        f"wrdata probe_band{band}.dat {' '.join(WAVES)}",
    ])
    return top_deck(env, band, control, sources, clock_lines(env["fin"]))


# MEASUREMENT

def sampler_reading(t, outputs, vddl, start):
    """(q1, q2, q3, q4) as the logic reads them at the end of the run.

    Each output must sit at a rail at the end and keep that level from start
    on, so a sampler that toggles or hangs between the rails fails the probe.
    """
    reading = []
    for index, q in enumerate(outputs, start=1):
        q = np.asarray(q, dtype=float)
        window = q[t >= start]
        if len(window) < 2:
            raise ValueError(f"q{index} has no samples after {start:.3g} s")
        level = int(window[-1] > vddl / 2)
        rail = level * vddl
        if np.max(np.abs(window - rail)) > LOGIC_MARGIN * vddl:
            raise ValueError(f"q{index} does not hold {rail:.2f} V over the read window")
        reading.append(level)
    return tuple(reading)


def short_of_half_period(residual_by_band, band):
    """How far the band's line delay at the preset is below half a period, in s."""
    return -residual_by_band[band]


def lockable_missed(outcome, residual_by_band):
    """1 when the search failed although band 0, the shortest, is short at the preset."""
    if outcome.chosen is not None:
        return 0
    if 0 not in residual_by_band:
        raise ValueError("the search failed without reading band 0")
    return int(residual_by_band[0] < 0)


# BENCH

def main():
    env = bench.environment("probe")
    folder = env["folder"]
    period = 1.0 / env["fin"]
    start = spice.cpu_seconds()
    residuals = {}

    def read_band(band):
        name = f"probe_band{band}"
        spice.run(probe_deck(env, band), folder, name, retries=STEP_SCALES)
        wave = measure.read_wrdata(folder / f"{name}.dat", list(WAVES))
        t = wave["time"]
        if t[-1] < RUN_TIME * 0.999:
            raise spice.SimulationError(f"{name} stopped at {t[-1]:.4g} s")
        window = t[-1] - READ_TIME
        residuals[band] = lineset.residual(wave, period, window - period, 3)
        reading = sampler_reading(t, [wave[f"q{index}"] for index in range(1, 5)], env["vddl"], window)
        print(f"band{band}_residual_ps = {residuals[band] * 1e12:.3f}")
        print(f"band{band}_ck_skew_ps = {measure.mean_skew(t, wave['ref'], wave['ck'], window) * 1e12:.3f}")
        print(f"band{band}_vctrl_v = {float(np.mean(wave['vctrl'][t >= window])):.4f}")
        print(f"band {band} reads q1 to q4 {' '.join(str(bit) for bit in reading)}")
        return reading

    outcome, _ = search.search(read_band)
    print("search reads bands " + " ".join(str(band) for band, _ in outcome.probes))
    print(f"search_failed = {int(outcome.failed)}")
    print(f"lockable_missed = {lockable_missed(outcome, residuals)}")
    if outcome.chosen is not None:
        print(f"chosen_band = {outcome.chosen}")
        print(f"chosen_short_ps = {short_of_half_period(residuals, outcome.chosen) * 1e12:.3f}")
    print(f"cpu_s = {spice.cpu_seconds() - start:.1f}")


if __name__ == "__main__":
    try:
        main()
    except (bench.BenchError, spice.SimulationError, search.SearchError, ValueError) as error:
        sys.exit(f"probe: {error}")
