import re
import sys
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from rawpi import bench, lineset, measure, spice  # noqa: E402

# t4 and t8 alone: S4 carries the most duty error of the line, and its
# inverse turns the sign of the line's error against that of the
# interpolator and buffer.
CODES = (48, 112)
SETTLE = 6e-9              # tap duty still drifts by 0.1% a period at 4 ns
MEASURE_PERIODS = 3
CELL_RESISTANCE = 1e3


def code_bits(code, mode=0):
    """Selects and cell bits of one code, mirrored fill unless mode is 1."""
    sel_a, sel_b, cells = bench.fill_table()[(mode, code)]
    return sel_a, sel_b, list(cells)


def chain_lines(cells):
    """Interpolator, buffer and the samplers' load on the line's tap-select outputs."""
    ports = " ".join(f"cell{i}" for i in range(16))
    lines = ["* INTERPOLATOR",
             f"xpi ap an bp bn {ports} pip pin vbn vdda 0 pi"]
    for i, bit in enumerate(cells):
        lines.append(f"vcell{i} cellsrc{i} 0 {{vdd * {bit}}}")
        lines.append(f"rcell{i} cellsrc{i} cell{i} {CELL_RESISTANCE:g}")
    lines += [
        "* estimate: 50 um from the interpolator to the buffer",
        "cwpip pip 0 5f",
        "cwpin pin 0 5f",
        "",
        "* BUFFER",
        "vddbuf vddbuf 0 {vdd}",
        "xobuf pip pin outp outn fast vbn vddbuf 0 obuf",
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
    ]
    return "\n".join(lines)


def line_nodeset(env, setting, select, name):
    """Operating point of the line alone, as .nodeset lines for the whole chain.

    The chain's operating point fails with KLU once the interpolator and the
    buffer hang on the line, while the line alone converges. Starting Newton
    from the line's own solution brings the chain in without gmin or source
    stepping.
    """
    deck = lineset.line_deck(env["header"], env["netlist"], env["fin"], setting.band, setting.vctrl,
                             "", select, "op\nprint all")
    log = spice.run(deck, env["folder"], name)
    nodes = re.findall(r"^([a-z_][\w.]*) = ([-+0-9.e]+)$", log, re.MULTILINE | re.IGNORECASE)
    if len(nodes) < 100:
        raise spice.SimulationError(f"{name}: {len(nodes)} node voltages in the log")
    return "\n".join(f".nodeset v({node})={value}" for node, value in nodes)


def run_code(env, setting, code):
    sel_a, sel_b, cells = code_bits(code)
    select = (sel_a & 1, sel_a >> 1, sel_b & 1, sel_b >> 1)
    start = line_nodeset(env, setting, select, f"buffer_line{code}")
    period = 1.0 / env["fin"]
    stop = SETTLE + (MEASURE_PERIODS + 1.5) * period
    step = period / 50
    name = f"buffer_code{code}"
    control = "\n".join([
        "set wr_singlescale",
        "set wr_vecnames",
        f"tran {step:.4e} {stop:.4e} 0 {step:.4e}",
        "let load = v(loadp) - v(loadn)",
        "let ibuf = i(vddbuf)",
        f"wrdata {name}.dat load ibuf",
    ])
    deck = lineset.line_deck(env["header"], env["netlist"], env["fin"], setting.band, setting.vctrl,
                             chain_lines(cells) + "\n" + start, select, control)
    spice.run(deck, env["folder"], name)

    wave = measure.read_wrdata(env["folder"] / f"{name}.dat", ["load", "ibuf"])
    t = wave["time"]
    if t[-1] < stop * 0.999:
        raise spice.SimulationError(f"{name} stopped at {t[-1]:.4g} s")
    rises = measure.crossings(t, wave["load"], 0.0, "rise")
    rises = rises[rises >= SETTLE][:MEASURE_PERIODS + 1]
    if len(rises) < MEASURE_PERIODS + 1:
        raise spice.SimulationError(f"{name}: {len(rises)} load rises after {SETTLE:.3g} s")

    span = (t >= rises[0] - period / 4) & (t <= rises[-1] + period / 4)
    duty = measure.duty_pct(t[span], wave["load"][span], 0.0)
    power = measure.average_power_mw(t, [(wave["ibuf"], env["vdd"])], rises[0], rises[-1])
    swing = np.ptp(wave["load"][span]) / 2
    return duty, power, swing


def main():
    env = bench.environment("buffer")
    if env["seed"]:
        # A sample costs about 20 CPU minutes (line search and two chain runs),
        # so 16 of them would take over five CPU hours of CI. The mismatch row
        # is reported as not run until the bench is made cheaper.
        raise SystemExit("buffer bench: mismatch samples are not run yet, a sample costs about 20 CPU minutes")
    env["folder"].mkdir(parents=True, exist_ok=True)
    setting = lineset.set_line(env["folder"], env["header"], env["netlist"], env["fin"])

    duties, powers, swings = [], [], []
    for code in CODES:
        duty, power, swing = run_code(env, setting, code)
        duties.append(duty)
        powers.append(power)
        swings.append(swing)
        print(f"duty_code{code}_pct = {duty:.3f}")

    print(f"band = {setting.band}")
    print(f"vctrl_v = {setting.vctrl:.4f}")
    print(f"duty_pct = {measure.worst(duties, 50.0):.3f}")
    print(f"swing_mv = {min(swings) * 1e3:.1f}")
    print(f"power_mw = {max(powers):.3f}")
    print(f"cpu_s = {spice.cpu_seconds():.1f}")


if __name__ == "__main__":
    try:
        main()
    except (spice.SimulationError, bench.BenchError, ValueError, OSError) as error:
        sys.exit(f"buffer bench: {error}")
