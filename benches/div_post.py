import os
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from rawpi import measure  # noqa: E402

SETTLE = 4e-9  # reset released at 3 ns


def main():
    folder = Path(os.environ["SIGNOFF_DIR"])
    vdd = float(os.environ["SIGNOFF_VDD"])
    vddl = float(os.environ["SIGNOFF_VDDL"])

    wave = measure.read_wrdata(folder / "div.dat",
                               ["vin", "v(ck)", "v(clk_logic)", "ia1", "ia2", "iac", "il"])
    t = wave["time"]

    # FREQUENCIES
    input_period = measure.mean_period(t, wave["vin"], 0.0, start=SETTLE)
    logic = wave["v(clk_logic)"]
    logic_rises = measure.crossings(t, logic, vddl / 2, "rise")
    logic_rises = logic_rises[logic_rises >= SETTLE]
    logic_period = measure.mean_period(t, logic, vddl / 2, start=SETTLE)

    # Eight converter edges must fall in every logic period, or the count is wrong
    # even when the mean period happens to come out right.
    ck_rises = measure.crossings(t, wave["v(ck)"], vddl / 2, "rise")
    counts = [int(((ck_rises >= a) & (ck_rises < b)).sum()) for a, b in zip(logic_rises[:-1], logic_rises[1:])]
    if any(count != 8 for count in counts):
        raise ValueError(f"converter edges per logic period {counts}, expected 8 each")

    ratio = logic_period / input_period
    duty = measure.duty_pct(t, logic, vddl / 2, start=SETTLE)
    ck_duty = measure.duty_pct(t, wave["v(ck)"], vddl / 2, start=SETTLE)

    # POWER
    start, stop = logic_rises[0], logic_rises[-1]
    div2_mw = measure.average_power_mw(t, [(wave["ia1"], vdd), (wave["ia2"], vdd)], start, stop)
    c2c_mw = measure.average_power_mw(t, [(wave["iac"], vdd), (wave["il"], vddl)], start, stop)

    # ngspice here logs wall time only, so cpu_s is the elapsed time of the run.
    cpu = measure.cpu_seconds((folder / "run.log").read_text(errors="replace"), elapsed_ok=True)

    print(f"ratio = {ratio:.5f}")
    print(f"duty_pct = {duty:.3f}")
    print(f"ck_duty_pct = {ck_duty:.3f}")
    print(f"div2_mw = {div2_mw:.4f}")
    print(f"c2c_div8_mw = {c2c_mw:.4f}")
    print(f"power_mw = {div2_mw + c2c_mw:.4f}")
    print(f"cpu_s = {cpu:.1f}")


if __name__ == "__main__":
    try:
        main()
    except (IndexError, KeyError, OSError, ValueError) as error:
        sys.exit(f"div_post: {error}")
