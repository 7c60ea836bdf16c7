import pytest

from rawpi import measure, spice

DIVIDER = """divider with a known answer
v1 a 0 dc 0 pwl(0 0 1n 3)
r1 a b 1k
r2 b 0 2k
.control
set wr_singlescale
set wr_vecnames
tran 10p 1n
wrdata out.txt v(b)
.endc
.end
"""


def test_known_divider(tmp_path):
    before = spice.cpu_seconds()
    log = spice.run(DIVIDER, tmp_path, "divider")
    data = measure.read_wrdata(tmp_path / "out.txt", ["v(b)"])
    assert data["v(b)"][-1] == pytest.approx(2.0, rel=1e-3)
    assert "divider with a known answer" in log
    assert 0 < spice.cpu_seconds() - before < 60


def test_broken_deck_fails(tmp_path):
    with pytest.raises(spice.SimulationError):
        spice.run(DIVIDER.replace("r2 b 0 2k", "r2 b 0 nosuchmodel w=1"), tmp_path, "broken")


def test_missing_include_fails(tmp_path):
    deck = DIVIDER.replace("r1 a b 1k", ".include /nonexistent/cells.spice\nr1 a b 1k")
    with pytest.raises(spice.SimulationError):
        spice.run(deck, tmp_path, "missing")


def test_rescale_scales_every_step_and_adds_options():
    deck = "* t\n.option method=trap\n.control\ntran 1e-12 5e-9 0 1e-12\n  tran 2e-12 1e-9 0 2e-12\n.endc\n"
    scaled = spice.rescale(deck, 0.5, "gmin=1e-12")
    assert "tran 5.0000e-13 5e-9 0 5.0000e-13" in scaled
    assert "  tran 1.0000e-12 1e-9 0 1.0000e-12" in scaled
    assert ".option method=trap gmin=1e-12" in scaled


def test_rescale_adds_an_option_line_where_none_is():
    scaled = spice.rescale("* t\n.control\ntran 1e-12 5e-9 0 1e-12\n.endc\n", 1.0, "reltol=5e-4")
    assert ".option reltol=5e-4\n.control" in scaled


def test_print_values_takes_the_last_and_fails_when_missing():
    log = "a = 1.0\nb = -2.5e-3\na = 3\n"
    assert spice.print_values(log, ["a", "b"]) == {"a": 3.0, "b": -2.5e-3}
    with pytest.raises(spice.SimulationError):
        spice.print_values(log, ["c"])
