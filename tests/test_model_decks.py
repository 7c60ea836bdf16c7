import numpy as np
import pytest

from rawpi.model import blocks, decks, fits
from rawpi.spice import SimulationError

NETLIST = """* cells
.subckt cp upp upn dnp dnn vctrl preset
+ presetb en enb v1p9 vbn vdda vss
XC1 vctrl vss cap_cmim w=25e-6 l=26e-6 m=1
.ends
.subckt vmon vctrl v2p0 v1p1 hi lo vbn vdda vddl vss
.ends
"""


def raw_text(names, rows, plot="Noise Spectral Density Curves"):
    lines = ["Title: test", "Date: today", f"Plotname: {plot}", "Flags: real",
             f"No. Variables: {len(names)}", f"No. Points: {len(rows)}", "Variables:"]
    lines += [f"\t{index}\t{name}\tvoltage" for index, name in enumerate(names)]
    lines.append("Values:")
    for point, row in enumerate(rows):
        lines.append(f" {point}\t{row[0]:.6e}")
        lines += [f"\t{value:.6e}" for value in row[1:]]
    return "\n".join(lines) + "\n"


def test_ports_follow_continuation_lines(tmp_path):
    path = tmp_path / "cells.spice"
    path.write_text(NETLIST)
    assert decks.ports(path, "cp") == ["upp", "upn", "dnp", "dnn", "vctrl", "preset", "presetb", "en", "enb",
                                       "v1p9", "vbn", "vdda", "vss"]


def test_instance_connects_by_name(tmp_path):
    path = tmp_path / "cells.spice"
    path.write_text(NETLIST)
    line = decks.instance(path, "xvmon", "vmon", decks.MONITOR_NODES)
    assert line == "xvmon vctrl v2p0 v1p1 mon_hi mon_lo vbn vdda vddl 0 vmon"


def test_instance_with_an_unknown_port_fails(tmp_path):
    path = tmp_path / "cells.spice"
    path.write_text(NETLIST.replace("v1p9 vbn", "v1p9 ibias vbn"))
    with pytest.raises(SimulationError):
        decks.instance(path, "xcp", "cp", decks.PUMP_NODES)


def test_missing_cell_fails(tmp_path):
    path = tmp_path / "cells.spice"
    path.write_text(NETLIST)
    with pytest.raises(SimulationError):
        decks.ports(path, "pfd")


def test_raw_file_reads_every_vector_and_keeps_repeats(tmp_path):
    path = tmp_path / "noise.raw"
    path.write_text(raw_text(["frequency", "onoise_spectrum", "onoise_n.xa.r1", "onoise_n.xa.r1_end",
                              "onoise_n.xa.r1_end"], [(1e5, 2e-9, 3e-9, 1e-9, 2e-9), (1e6, 1e-9, 4e-9, 1e-9, 3e-9)]))
    raw = decks.read_raw(path)
    assert raw["frequency"] == pytest.approx([1e5, 1e6])
    assert raw["onoise_n.xa.r1"] == pytest.approx([3e-9, 4e-9])
    assert raw.names.count("onoise_n.xa.r1_end") == 2
    with pytest.raises(SimulationError):
        raw["onoise_n.xb.r1"]


def test_short_raw_file_fails(tmp_path):
    path = tmp_path / "noise.raw"
    text = raw_text(["frequency", "onoise_spectrum"], [(1e5, 2e-9), (1e6, 1e-9)])
    path.write_text(text.rsplit("\n", 3)[0] + "\n")
    with pytest.raises(SimulationError):
        decks.read_raw(path)


def test_garbled_raw_file_fails(tmp_path):
    path = tmp_path / "noise.raw"
    path.write_text("Title: nothing\nValues:\n0 1\n")
    with pytest.raises(SimulationError):
        decks.read_raw(path)


def test_columns_of_any_scale(tmp_path):
    path = tmp_path / "ac.dat"
    path.write_text(" frequency       yre             yim\n 1e6 1e-6 2e-5\n 1e7 1e-6 2e-4\n")
    data = decks.read_columns(path, ["yim", "yre"])
    assert data["scale"] == pytest.approx([1e6, 1e7])
    assert data["yim"] == pytest.approx([2e-5, 2e-4])
    with pytest.raises(SimulationError):
        decks.read_columns(path, ["him"])


def noise_raw(vectors):
    names = list(vectors)
    table = np.array([vectors[name] for name in names]).T
    return decks.Raw(names, table)


def test_own_noise_sums_the_squares_of_one_instance():
    raw = noise_raw({
        "frequency": [1e5, 1e6],
        "onoise_spectrum": [1e-8, 1e-8],
        "onoise_q.xline.xs1.xq1.qnpn13g2": [1e-9, 2e-9],
        "onoise_q.xline.xs1.xq1.qnpn13g2_rb": [1e-9, 2e-9],
        "onoise_n.xline.xs1.xrl1.nr1": [3e-9, 3e-9],
        "onoise_n.xline.xs1.xrl1.nr1_body": [3e-9, 3e-9],
        "onoise_q.xline.xs10.xq1.qnpn13g2": [5e-9, 5e-9],
        "onoise_q.xline.xs10.xq1.qnpn13g2_ic": [5e-9, 5e-9],
        "onoise_q.xline.xs2.xq1.qnpn13g2": [7e-9, 7e-9],
        "onoise_q.xline.xs2.xq1.qnpn13g2_ic": [7e-9, 7e-9],
    })
    spectrum, flawed = blocks.own_noise(raw, "xline.xs1")
    assert spectrum.density == pytest.approx([10e-18, 13e-18])
    assert flawed == 0


def test_own_noise_takes_a_nan_device_from_its_finite_sources():
    raw = noise_raw({
        "frequency": [1e5, 1e6],
        "onoise_n.xtap.xma0s1.nsg13_hv_nmos": [np.nan, np.nan],
        "onoise_n.xtap.xma0s1.nsg13_hv_nmos_idid": [np.nan, np.nan],
        "onoise_n.xtap.xma0s1.nsg13_hv_nmos_rgate": [2e-9, 1e-9],
        "onoise_n.xtap.xrlap.nr1": [1e-9, 1e-9],
        "onoise_n.xtap.xrlap.nr1_body": [1e-9, 1e-9],
    })
    spectrum, flawed = blocks.own_noise(raw, "xtap")
    assert spectrum.density == pytest.approx([5e-18, 2e-18])
    assert flawed == 1


def test_own_noise_of_an_absent_instance_fails():
    raw = noise_raw({"frequency": [1e5, 1e6], "onoise_r.xa.r1": [1e-9, 1e-9], "onoise_r.xa.r1_t": [1e-9, 1e-9]})
    with pytest.raises(SimulationError):
        blocks.own_noise(raw, "xline.xs1")


def test_split_capacitance_of_a_known_node():
    frequency = np.geomspace(1e6, 20e9, 44)
    w = 2 * np.pi * frequency
    admittance = 2e-6 + 1j * w * (1.45e-12 + 0.1e-12 / (1 + 1j * w * 4.5e-9))
    total, slow, conductance = blocks.split_capacitance(frequency, admittance, 4.5e-9)
    assert total == pytest.approx(1.55e-12, rel=1e-6)
    assert slow == pytest.approx(0.1e-12, rel=1e-5)
    assert conductance == pytest.approx(2e-6, rel=1e-4)


def test_split_capacitance_rejects_an_inductive_node():
    frequency = np.geomspace(1e6, 20e9, 44)
    admittance = 1 / (1j * 2 * np.pi * frequency * 1e-9)
    with pytest.raises(ValueError):
        blocks.split_capacitance(frequency, admittance, 4.5e-9)


def test_smooth_vctrl_replaces_the_source_and_ramps():
    deck = "* line\nvvctrl vctrl 0 1.950000\nvband0 band0 0 0\n"
    smooth = decks.smooth_vctrl(deck, 1.95, 1.95, 1.05, 1e-9, 3e-9)
    assert "vvctrl" not in smooth and smooth.count("bvctrl vctrl 0 v = ") == 1
    expression = smooth.split("v = ")[1].split("\n")[0].replace("ln(", "np.log(").replace("exp(", "np.exp(")
    at = {}
    for time in (0.0, 2e-9, 4e-9):
        at[time] = eval(expression, {"np": np, "time": time})
    assert at[0.0] == pytest.approx(1.95, abs=1e-6)
    assert at[2e-9] == pytest.approx(1.50, abs=1e-6)
    assert at[4e-9] == pytest.approx(1.05, abs=1e-6)


def test_smooth_vctrl_without_the_source_fails():
    with pytest.raises(SimulationError):
        decks.smooth_vctrl("* line\nvvctrl vctrl 0 1.8\n", 1.95, 1.95, 1.05, 1e-9, 3e-9)


# INTERPOLATOR SETTLING

def fake_runs(monkeypatch, outcomes):
    calls = []

    def run(env, folder, settle):
        calls.append(settle)
        outcome = outcomes[len(calls) - 1]
        if outcome is None:
            raise fits.NoEdge("no output edge")
        return {"drift": outcome, "settle": settle}

    monkeypatch.setattr(blocks, "interpolator_run", run)
    return calls


def test_settled_first_run_is_kept(monkeypatch):
    calls = fake_runs(monkeypatch, [0.8e-3])
    assert blocks.interpolator_path({}, None)["settle"] == blocks.STEP_SETTLE
    assert calls == [blocks.STEP_SETTLE]


@pytest.mark.parametrize("first", [None, 3e-3, -3e-3])
def test_unsettled_first_run_is_made_again_longer(monkeypatch, first):
    calls = fake_runs(monkeypatch, [first, 0.1e-3])
    assert blocks.interpolator_path({}, None)["settle"] == blocks.STEP_SETTLE_LONG
    assert calls == [blocks.STEP_SETTLE, blocks.STEP_SETTLE_LONG]


def test_still_drifting_after_the_long_run_fails(monkeypatch):
    fake_runs(monkeypatch, [3e-3, -1.5e-3])
    with pytest.raises(fits.FitError):
        blocks.interpolator_path({}, None)
