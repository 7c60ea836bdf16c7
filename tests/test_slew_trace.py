import csv
import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
TOOL = ROOT / "tools" / "slew_trace.py"
sys.path.insert(0, str(ROOT / "tests" / "logic"))
sys.path.insert(0, str(ROOT / "tools"))

import fillcheck  # noqa: E402
import slew_trace  # noqa: E402

HEADER = "cycle,sel_a,sel_b," + ",".join(f"cell{index}" for index in range(16))


@pytest.fixture(scope="module")
def trace(tmp_path_factory):
    out = tmp_path_factory.mktemp("slew") / "slew_15_79.csv"
    subprocess.run([sys.executable, str(TOOL), "--start", "15", "--end", "79", str(out)], check=True)
    lines = out.read_text().splitlines()
    assert lines[0] == HEADER
    return [{key: int(value) for key, value in row.items()} for row in csv.DictReader(lines)]


def test_trace_15_to_79(trace):
    checker = fillcheck.SlewChecker(mode=0)
    for row in trace:
        checker.add(row["sel_a"], row["sel_b"], [row[f"cell{index}"] for index in range(16)], 79)
    assert checker.failures == []
    assert checker.boundary_holds() == []

    # 64 steps up, four boundaries held one extra cycle, the first row and one after the end
    assert len(trace) == 70
    assert checker.codes[0] == 15
    assert checker.codes[-2:] == [79, 79]
    assert [row["cycle"] for row in trace] == list(range(70))
    assert [code for code in checker.codes if code % 16 == 0] == [16, 16, 32, 32, 48, 48, 64, 64]


def rows_text(rows):
    return "\n".join(f"ROW {cycle} {code} 0 0 {'0' * 16}" for cycle, code in rows)


def test_parse_reads_cells_low_bit_first():
    rows = slew_trace.parse("ROW 0 79 3 2 0000000000000001\nROW 1 79 3 2 1000000000000000\n", 79)
    assert rows[0][4][0] == 1 and rows[0][4][15] == 0
    assert rows[1][4][15] == 1 and rows[1][2:4] == (3, 2)


def test_parse_needs_one_row_after_the_end():
    with pytest.raises(ValueError):
        slew_trace.parse(rows_text([(0, 78), (1, 79)]), 79)
    with pytest.raises(ValueError):
        slew_trace.parse(rows_text([(0, 78), (1, 79), (2, 79), (3, 79)]), 79)


def test_parse_rejects_garbled_and_failed_runs():
    with pytest.raises(ValueError):
        slew_trace.parse("ROW 0 79 3 2 00000000000000x1\n", 79)
    with pytest.raises(ValueError):
        slew_trace.parse(rows_text([(0, 78), (2, 79), (3, 79)]), 79)
    with pytest.raises(ValueError):
        slew_trace.parse("FAIL no lock\n", 79)
    with pytest.raises(ValueError):
        slew_trace.parse("", 79)


def test_missing_simulator_fails(tmp_path):
    out = tmp_path / "slew.csv"
    done = subprocess.run([sys.executable, str(TOOL), str(out)], env={"PATH": str(tmp_path)},
                          capture_output=True, text=True)
    assert done.returncode != 0
    assert "iverilog not found" in done.stderr
    assert not out.exists()
