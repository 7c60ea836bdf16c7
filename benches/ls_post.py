import os
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from rawpi import measure  # noqa: E402

UP, DOWN = 5e-9, 15e-9  # input edges in the deck
REACH = 9e-9  # output edges must follow their input edge within this


def main():
    folder = Path(os.environ["SIGNOFF_DIR"])
    vdd = float(os.environ["SIGNOFF_VDD"])
    vddl = float(os.environ["SIGNOFF_VDDL"])

    wave = measure.read_wrdata(folder / "ls.dat", ["v(in)", "v(out)", "v(outb)", "iddl", "idda"])
    t = wave["time"]

    # DELAYS
    delays = []
    for start, in_edge, out_edge, outb_edge in ((UP, "rise", "rise", "fall"), (DOWN, "fall", "fall", "rise")):
        before = start - 1e-9
        t_in = measure.one_crossing(t, wave["v(in)"], vddl / 2, in_edge, start=before)
        t_out = measure.one_crossing(t, wave["v(out)"], vdd / 2, out_edge, before, start + REACH)
        t_outb = measure.one_crossing(t, wave["v(outb)"], vdd / 2, outb_edge, before, start + REACH)
        delays += [t_out - t_in, t_outb - t_in]
    if min(delays) <= 0:
        raise ValueError(f"output ahead of input: {delays}")

    # STATIC CURRENT
    # Averaged over the last 2 ns before each input edge, because trapezoidal
    # ringing puts a sub-microampere zigzag on the supply currents.
    static = []
    for stop in (UP, DOWN, t[-1]):
        window = (t > stop - 2e-9) & (t <= stop - 0.1e-9)
        if window.sum() < 10:
            raise ValueError(f"too few samples before {stop:.3g} s")
        static.append(abs(measure.time_average(t[window], wave["idda"][window]))
                      + abs(measure.time_average(t[window], wave["iddl"][window])))

    # ngspice here logs wall time only, so cpu_s is the elapsed time of the run.
    cpu = measure.cpu_seconds((folder / "run.log").read_text(errors="replace"), elapsed_ok=True)

    print(f"delay_ns = {max(delays) * 1e9:.4f}")
    print(f"static_ua = {max(static) * 1e6:.4f}")
    print(f"cpu_s = {cpu:.1f}")


if __name__ == "__main__":
    try:
        main()
    except (IndexError, KeyError, OSError, ValueError) as error:
        sys.exit(f"ls_post: {error}")
