import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "tests" / "logic"))

import fillcheck  # noqa: E402


def outputs(code, mode=0, sel_a=None, sel_b=None):
    want_a, want_b, cells = fillcheck.expected(code, mode)
    return (want_a if sel_a is None else sel_a, want_b if sel_b is None else sel_b, cells)


# DECODE

@pytest.mark.parametrize("mode", [0, 1])
def test_decode_round_trip(mode):
    assert [fillcheck.decode(*outputs(code, mode), mode) for code in range(128)] == list(range(128))


def test_decode_known_codes():
    sel_a, sel_b, cells = fillcheck.expected(37, 0)
    assert (sel_a, sel_b) == (0b01, 0b01)               # t4 and t3
    assert fillcheck.loads(cells) == (5, 11)              # five cells on the later tap t4
    assert fillcheck.expected(127, 1)[2][15] == 1         # in-order leaves cell 15 on t8, its right side
    assert fillcheck.expected(127, 0)[2][7] == 1          # mirrored leaves cell 7 on t8
    assert fillcheck.expected(127, 0)[2][15] == 0         # and puts cell 15 on t1, its left side


def test_decode_rejects_wrong_fill_and_taps():
    _, _, inorder = fillcheck.expected(37, 1)
    with pytest.raises(fillcheck.FillError):
        fillcheck.decode(0b01, 0b01, inorder, 0)
    with pytest.raises(fillcheck.FillError):
        fillcheck.decode(0b11, 0b00, fillcheck.expected(5, 0)[2], 0)   # t6 with t1
    with pytest.raises(fillcheck.FillError):
        fillcheck.cell_taps(0, 0, [0] * 15 + [2])
    with pytest.raises(fillcheck.FillError):
        fillcheck.cell_taps(0, 0, [0] * 15)


def test_step_shorter_way_round():
    assert fillcheck.step(10, 20) == 11
    assert fillcheck.step(20, 10) == 19
    assert fillcheck.step(120, 3) == 121
    assert fillcheck.step(3, 120) == 2
    assert fillcheck.step(15, 79) == 16
    assert fillcheck.step(79, 15) == 80
    assert fillcheck.step(7, 7) == 7


# SLEW RULES

def run(rows, target, mode=0):
    checker = fillcheck.SlewChecker(mode)
    for row in rows:
        checker.add(*row, target)
    return checker


def test_boundary_walk_up_passes():
    rows = [outputs(15), outputs(16, sel_b=0b00), outputs(16), outputs(17)]
    checker = run(rows, 79)
    assert checker.failures == [] and checker.boundary_holds() == []
    assert checker.codes == [15, 16, 16, 17]


def test_boundary_walk_down_passes():
    rows = [outputs(17), outputs(16), outputs(16, sel_b=0b00), outputs(15)]
    checker = run(rows, 0)
    assert checker.failures == [] and checker.boundary_holds() == []


def test_switch_as_last_cell_leaves_fails():
    # B switches to t3 in the cycle that code 16 empties it
    checker = run([outputs(15), outputs(16), outputs(17)], 79)
    assert len(checker.failures) == 1 and "mux B" in checker.failures[0]
    assert len(checker.boundary_holds()) == 1


def test_switch_under_a_cell_fails():
    checker = run([outputs(20), outputs(20, sel_b=0b11)], 20)
    assert any("mux B" in failure for failure in checker.failures)


def test_jumps_and_wrong_direction_fail():
    assert len(run([outputs(20), outputs(22)], 30).failures) == 1
    assert len(run([outputs(20), outputs(19)], 30).failures) == 1
    assert len(run([outputs(20), outputs(21)], 10).failures) == 1
    assert run([outputs(20), outputs(21)], 30).failures == []


def test_garbled_outputs_fail():
    checker = run([outputs(20), (0, 0, [0] * 15 + [3])], 20)
    assert len(checker.failures) == 1 and checker.codes[-1] is None
