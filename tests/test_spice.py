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
    cpu = spice.run(DIVIDER, tmp_path, "divider")
    data = measure.read_wrdata(tmp_path / "out.txt", ["v(b)"])
    assert data["v(b)"][-1] == pytest.approx(2.0, rel=1e-3)
    assert 0 <= cpu < 60


def test_broken_deck_fails(tmp_path):
    with pytest.raises(spice.SimulationError):
        spice.run(DIVIDER.replace("r2 b 0 2k", "r2 b 0 nosuchmodel w=1"), tmp_path, "broken")


def test_missing_include_fails(tmp_path):
    deck = DIVIDER.replace("r1 a b 1k", ".include /nonexistent/cells.spice\nr1 a b 1k")
    with pytest.raises(spice.SimulationError):
        spice.run(deck, tmp_path, "missing")
