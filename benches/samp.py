import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))
sys.path.insert(0, str(ROOT / "benches"))

from rawpi import bench, measure, spice  # noqa: E402
import samp_post  # noqa: E402

CIRCUIT = ROOT / "benches" / "samp.sp"
BEAT = 1e-12               # data period less clock period
FIRST = -38e-12            # data edge less clock edge at the first measured rise
SETTLE_PERIODS = 6
SWEEP_PERIODS = 45
RAMP = 0.3e-9              # time constant of the data's move from zero skew
STEPS_PER_PERIOD = 50
# The kit's npn13G2 thermal node can turn NaN at an unlucky time step and stop a
# run. Such a run is repeated with a slightly smaller maximum step.
STEP_SCALES = ((1.0, ""), (0.93, ""), (0.87, ""))


def stop_time(period):
    return (SETTLE_PERIODS + SWEEP_PERIODS + 1) * period


def deck(env):
    period = 1.0 / env["fin"]
    stop = stop_time(period)
    step = period / STEPS_PER_PERIOD
    lead = FIRST - SETTLE_PERIODS * BEAT
    title, circuit = CIRCUIT.read_text().split("\n", 1)
    names = " ".join(samp_post.WAVES)
    return f"""{title}
.include {env['header']}
.include {env['netlist']}
.param fin={env['fin']:.6e}
.param beat={BEAT:.4e}
.param lead={lead:.4e}
.param ramp={RAMP:.4e}
{circuit}
.option method=trap
.control
set num_threads=1
set wr_singlescale
set wr_vecnames
tran {step:.4e} {stop:.6e} 0 {step:.4e}
let ck = v(ckp) - v(ckn)
let data = v(dp) - v(dn)
let slave1 = v(xdut1.sp) - v(xdut1.sn)
let slave2 = v(xdut2.sp) - v(xdut2.sn)
let q1 = v(q1)
let q2 = v(q2)
let idut = i(vdut)
let idutl = i(vdutl)
wrdata samp.dat {names}
.endc
.end
"""


def main():
    env = bench.environment("samp")
    folder = env["folder"]
    start = spice.cpu_seconds()
    period = 1.0 / env["fin"]

    spice.run(deck(env), folder, "samp", retries=STEP_SCALES)
    wave = measure.read_wrdata(folder / "samp.dat", samp_post.WAVES)
    if wave["time"][-1] < stop_time(period) * 0.999:
        raise spice.SimulationError(f"the run stopped at {wave['time'][-1]:.4g} s")

    figures = samp_post.figures(wave, env["vdd"], env["vddl"], SETTLE_PERIODS * period)
    for name, value in figures.items():
        print(f"{name} = {value:.3f}")
    print(f"cpu_s = {spice.cpu_seconds() - start:.1f}")


if __name__ == "__main__":
    try:
        main()
    except (bench.BenchError, spice.SimulationError, OSError, ValueError) as error:
        sys.exit(f"samp: {error}")
