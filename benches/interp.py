import sys
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from rawpi import bench, lineset, measure, spice  # noqa: E402
from rawpi.bench import CELLS, CODES, MODES  # noqa: E402
from rawpi.spice import SimulationError  # noqa: E402

HOLD_PERIODS = 2
SELECT_HOLD_PERIODS = 8    # a code that moves a mux
SETTLE = 3e-9
SWEEP_SETTLE = 8e-9        # npn and resistor self-heating settles over about 12 ns
PROBE_PERIODS = 4
EDGE = 30e-12
BIT_RESISTANCE = 1e3
STEP_SHARE = 1 / 50
TIME_GRID = 1e-13          # bit edges are put on this grid
SETTLED = 2e-12            # largest drift of the probe's output over its periods
REPLAY_POINTS = 100
HARMONICS = 9
VBN_RESISTANCE = 100
OPTIONS = ".option method=trap"
OPTRAN = "optran 0 0 0 100p 10n 0"
TAP_NODES = ["t1p", "t1n", "t2p", "t2n", "t3p", "t3n", "t4p", "t4n"]
# S4 is wired inverted onto the line's feedback port, so t4p is fbn
LINE_NODES = {"rec_t1p": "v(xline.t1p)", "rec_t1n": "v(xline.t1n)", "rec_t2p": "v(xline.t2p)",
              "rec_t2n": "v(xline.t2n)", "rec_t3p": "v(xline.t3p)", "rec_t3n": "v(xline.t3n)",
              "rec_t4p": "v(fbn)", "rec_t4n": "v(fbp)", "rec_vbn": "v(vbn)"}


def bits(entry):
    sel_a, sel_b, cells = entry
    return (sel_a & 1, sel_a >> 1, sel_b & 1, sel_b >> 1) + tuple(cells)


BIT_NAMES = ["sela0", "sela1", "selb0", "selb1"] + [f"cell{i}" for i in range(CELLS)]


def sequence(table, modes=MODES):
    """(mode, code) steps: each mode runs 0 to 127 and back to code 0, which
    stands for code 128. Code 0 is the same state in both modes, so the
    closing code 0 of one mode opens the next."""
    steps = [(modes[0], 0)]
    for mode in modes:
        if bits(table[(mode, 0)]) != bits(table[steps[-1]]):
            steps.append((mode, 0))
        steps += [(mode, code) for code in range(1, CODES)] + [(mode, 0)]
    return steps


# SCHEDULE

def holds(steps, table):
    """Periods each step is held. A step that moves a mux is held longer,
    because the tail it switches on heats over a few ns and its current
    follows. The logic holds every code for 32 periods."""
    result = [HOLD_PERIODS]
    for previous, current in zip(steps, steps[1:]):
        moved = bits(table[previous])[:4] != bits(table[current])[:4]
        result.append(SELECT_HOLD_PERIODS if moved else HOLD_PERIODS)
    return result


def schedule(steps, held, period, start):
    """Change time of every step, the first one being start.

    Each change comes a whole number of periods plus code/128 of a period after
    the one before, so it keeps its phase against the output edge, which moves
    by the same amount.
    """
    times = [start]
    for index in range(1, len(steps)):
        shift = ((steps[index][1] - steps[index - 1][1]) / CODES) % 1.0
        times.append(round((times[-1] + (held[index - 1] + shift) * period) / TIME_GRID) * TIME_GRID)
    return times


def bit_sources(steps, table, times, static=False):
    lines = ["* CODE BITS"]
    for position, name in enumerate(BIT_NAMES):
        values = [bits(table[step])[position] for step in steps]
        points = [(0.0, values[0])]
        if not static:
            for index in range(1, len(steps)):
                if values[index] != values[index - 1]:
                    points.append((times[index], values[index - 1]))
                    points.append((times[index] + EDGE, values[index]))
        pwl = " ".join(f"{time * 1e12:.1f}p {{vdd * {value}}}" for time, value in points)
        lines.append(f"vbit_{name} bitsrc_{name} 0 pwl({pwl})")
        lines.append(f"rbit_{name} bitsrc_{name} {name} {BIT_RESISTANCE:g}")
    return "\n".join(lines)


def chain_lines():
    ports = " ".join(f"cell{i}" for i in range(CELLS))
    return "\n".join([
        "* TAP SELECT",
        "vddtap vddtap 0 {vdd}",
        "xtap t1p t1n t2p t2n t3p t3n t4p t4n sela0 sela1 selb0 selb1 ap an bp bn vbn vddtap 0 tapsel",
        "",
        "* INTERPOLATOR",
        "vddpi vddpi 0 {vdd}",
        f"xpi ap an bp bn {ports} pip pin vbn vddpi 0 pi",
        "* estimate: 50 um from the interpolator to the buffer",
        "cwpip pip 0 5f",
        "cwpin pin 0 5f",
        "",
        "* BUFFER",
        "vfast fast 0 0",
        "xobuf pip pin outp outn fast vbn vdda 0 obuf",
        "",
        "* SAMPLERS' LOAD",
        "* 300 um wire as a pi of 25 fF, 30 ohm and 25 fF, then 120 fF of samplers",
        "cw1p outp 0 25f",
        "rwp outp loadp 30",
        "cw2p loadp 0 25f",
        "csp loadp 0 120f",
        "cw1n outn 0 25f",
        "rwn outn loadn 30",
        "cw2n loadn 0 25f",
        "csn loadn 0 120f",
    ])


# TAP REPLAY

def record_period(wave, period):
    """The last whole period [m T, (m + 1) T) of every recorded tap node and vbn,
    on a uniform grid, and the mean vbn."""
    t = wave["time"]
    last = int(np.floor(t[-1] / period * (1 + 1e-9))) - 1
    if last < 1:
        raise SimulationError("the line run holds no whole period")
    grid = last * period + np.arange(REPLAY_POINTS + 1) * period / REPLAY_POINTS
    nodes = {}
    for name in TAP_NODES:
        values = np.interp(grid, t, wave[f"rec_{name}"])
        values[-1] = values[0]
        nodes[name] = values
    window = (t >= grid[0]) & (t <= grid[-1])
    return nodes, float(np.mean(wave["rec_vbn"][window]))


def replay_lines(nodes, vbn, period):
    """Bench model of the line: its own recorded taps, repeated every period.

    The taps are replayed as node voltages, because the recording already
    holds the tap select's load on them. Each node is its mean and first
    harmonics as a chain of sine sources, which set no breakpoints. A PWL
    breakpoint every sample of the period costs three times the CPU. The
    whole line costs about 11 CPU seconds a simulated ns, far too much for
    the 180 ns of the sweep, so it runs only while lineset sets it.
    vbn is its recorded mean behind the 1 pF wire estimate of the line deck.

    A ramp source in each chain holds the node at its mean at the operating
    point and lets go over the first period. The operating point then sees
    every pair balanced, the average heating of a switching pair. Started
    from a switched state, the npn self-heating (a few ns) drifts the output
    by 0.2 ps a period at 3 ns.
    """
    frequency = 1.0 / period
    lines = ["* TAP REPLAY (bench model)"]
    for name, values in nodes.items():
        samples = np.asarray(values[:-1])
        spectrum = np.fft.rfft(samples) / len(samples)
        mean = spectrum[0].real
        start = mean
        chain = f"{name}_r"
        for harmonic in range(1, HARMONICS + 1):
            amplitude = 2 * abs(spectrum[harmonic])
            phase = np.degrees(np.angle(spectrum[harmonic])) + 90
            start += amplitude * np.sin(np.radians(phase))
            following = name if harmonic == HARMONICS else f"{name}_h{harmonic}"
            offset = mean if harmonic == 1 else 0
            lines.append(f"vrep_{name}_h{harmonic} {following} {chain} "
                         f"sin({offset:.6f} {amplitude:.6f} {harmonic * frequency:.6e} 0 0 {phase:.4f})")
            chain = following
        lines.append(f"vrep_{name}_r {name}_r 0 pwl(0 {mean - start:.6f} {period:.6e} 0)")
    lines += [
        "* BIAS (bench model of the rbias output)",
        f"vrep_vbn vbnsrc 0 {vbn:.6f}",
        f"rrep_vbn vbnsrc vbn {VBN_RESISTANCE:g}",
        "* estimate: vbn wire across the macro",
        "cwvbn vbn 0 1p",
    ]
    return "\n".join(lines)


def deck(env, replay, steps, table, times, stop, name, static=False):
    period = 1.0 / env["fin"]
    step = period * STEP_SHARE
    return "\n".join([
        f"* rawpi interpolator at {env['fin']:.6g} Hz",
        f".include {env['header']}",
        f".include {env['netlist']}",
        "",
        "vdd vdda 0 {vdd}",
        "",
        replay,
        "",
        chain_lines(),
        "",
        bit_sources(steps, table, times, static),
        "",
        OPTIONS,
        ".control",
        "set num_threads=1",
        "set wr_singlescale",
        "set wr_vecnames",
        "{optran}",
        f"tran {step:.4e} {stop:.4e} 0 {step:.4e}",
        "let load = v(loadp) - v(loadn)",
        "let itap = i(vddtap)",
        "let ipi = i(vddpi)",
        f"wrdata {name}.dat load itap ipi",
        ".endc",
        ".end",
        "",
    ])


def simulate(env, text, name, stop):
    """Run a deck, with the operating point by pseudo-transient if Newton and
    its stepping fail. The idle pairs of the interpolator leave floating
    nodes, and gmin and source stepping give up on some corners."""
    for optran in ("", OPTRAN):
        try:
            spice.run(text.replace("{optran}", optran), env["folder"], name)
            break
        except SimulationError:
            log = (env["folder"] / f"{name}.log").read_text(errors="replace")
            if optran or "could not be simulated" not in log:
                raise
    wave = measure.read_wrdata(env["folder"] / f"{name}.dat", ["load", "itap", "ipi"])
    if wave["time"][-1] < stop * 0.999:
        raise SimulationError(f"{name} stopped at {wave['time'][-1]:.4g} s")
    return wave


# MEASUREMENT

def output_phase(env, replay, steps, table):
    """Phase of the output rise in the period at the first code, settled."""
    period = 1.0 / env["fin"]
    stop = SETTLE + (PROBE_PERIODS + 1) * period
    name = "interp_probe"
    wave = simulate(env, deck(env, replay, steps[:1], table, [None], stop, name, static=True), name, stop)
    rises = measure.crossings(wave["time"], wave["load"], 0.0, "rise")
    rises = rises[rises > SETTLE][:PROBE_PERIODS]
    if len(rises) < PROBE_PERIODS:
        raise SimulationError(f"{name}: {len(rises)} output rises after {SETTLE:.3g} s")
    phases = np.unwrap(rises % period / period * 2 * np.pi) / (2 * np.pi)
    if np.ptp(phases) * period > SETTLED:
        raise SimulationError(f"{name}: output still moves by {np.ptp(phases) * period * 1e12:.2f} ps a period")
    return float(np.mean(phases) % 1.0)


def delays(wave, steps, times, held, period):
    """Delay of the output rise from the input rise before it, in the last
    period of each step. The input rises at whole periods."""
    outputs = measure.crossings(wave["time"], wave["load"], 0.0, "rise")
    result = []
    for index, start in enumerate(times):
        end = start + held[index] * period
        inside = outputs[(outputs >= end - period) & (outputs < end)]
        if len(inside) != 1:
            raise SimulationError(f"{len(inside)} output rises in the last period of step {index} {steps[index]}")
        result.append(inside[0] % period)
    return np.array(result)


def figures(values, period):
    unwrapped = measure.unwrap_delays(values, period)
    turn = (unwrapped[-1] - unwrapped[0]) / period
    if abs(turn - 1) > 0.25:
        raise SimulationError(f"the output moves by {turn:.2f} periods over the codes, not one")
    inl_tap = abs(measure.interval_inl(unwrapped)) * 1e12
    return inl_tap, measure.monotonic(unwrapped), measure.phase_inl(unwrapped, period) * 1e12, unwrapped


def main():
    env = bench.environment("interp")
    if env["seed"]:
        # A sample costs about 13 CPU minutes, so the ten mismatch samples
        # would take twice the interpolator's CPU budget. The mismatch rows
        # are reported as not run until the bench is made cheaper.
        raise SystemExit("interp bench: mismatch samples are not run yet, a sample costs about 13 CPU minutes")
    table = bench.fill_table()
    period = 1.0 / env["fin"]

    setter = lineset.LineSetter(env["folder"], env["header"], env["netlist"], env["fin"])
    setter.extra = dict(LINE_NODES)
    setting = setter.set()
    if setting.wave is None:
        raise SimulationError("the line setting kept no waveforms")
    print(f"band = {setting.band}")
    print(f"vctrl_v = {setting.vctrl:.4f}")
    print(f"line_residual_ps = {setting.residual * 1e12:.3f}")
    nodes, vbn = record_period(setting.wave, period)
    np.savetxt(env["folder"] / "interp_taps.txt", np.column_stack(list(nodes.values())),
               fmt="%.6f", header=f"one period of {' '.join(nodes)}, vbn {vbn:.6f}")
    replay = replay_lines(nodes, vbn, period)

    # Mismatch rows hold mirrored fill alone, so a sample skips in-order fill.
    modes = MODES[:1] if "_mismatch" in Path(env["header"]).read_text() else MODES
    steps = sequence(table, modes)
    phase = output_phase(env, replay, steps, table)

    # Each change comes half a period before an output rise, so the rise that
    # is measured follows it by one and a half periods.
    held = holds(steps, table)
    start = SWEEP_SETTLE + ((phase - 0.5 - SWEEP_SETTLE / period) % 1.0) * period
    times = schedule(steps, held, period, start)
    stop = times[-1] + held[-1] * period + period / 4
    name = "interp_codes"
    wave = simulate(env, deck(env, replay, steps, table, times, stop, name), name, stop)
    values = delays(wave, steps, times, held, period)
    sweep = wave["time"] >= times[0]
    power = {part: measure.average_power_mw(wave["time"][sweep], [(wave[current][sweep], env["vdd"])])
             for part, current in (("tapsel", "itap"), ("pi", "ipi"))}
    np.savetxt(env["folder"] / "interp_delays.txt",
               np.column_stack([[mode for mode, _ in steps], [code for _, code in steps], values * 1e12]),
               fmt=["%d", "%d", "%.4f"], header="mode code delay_ps")

    names = {0: ("inl_tap_ps", "monotonic", "inl_ps"),
             1: ("inl_tap_inorder_ps", "monotonic_inorder", "inl_inorder_ps")}
    for mode in modes:
        first = next(index for index in range(len(steps) - 1)
                     if steps[index][1] == 0 and steps[index + 1] == (mode, 1))
        picked = values[first:first + CODES + 1]
        codes = [code for _, code in steps[first:first + CODES + 1]]
        if codes != list(range(CODES)) + [0]:
            raise SimulationError(f"mode {mode}: steps do not run over codes 0 to 127 and back to 0")
        inl_tap, mono, inl, _ = figures(picked, period)
        tap, mono_name, phase_name = names[mode]
        print(f"{tap} = {inl_tap:.3f}")
        print(f"{mono_name} = {mono}")
        print(f"{phase_name} = {inl:.3f}")
    print(f"tapsel_mw = {power['tapsel']:.2f}")
    print(f"pi_mw = {power['pi']:.2f}")
    print(f"cpu_s = {spice.cpu_seconds():.1f}")


if __name__ == "__main__":
    try:
        main()
    except (SimulationError, bench.BenchError, ValueError, OSError) as error:
        sys.exit(f"interp bench: {error}")
