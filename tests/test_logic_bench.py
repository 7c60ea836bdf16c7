import json
import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "benches"))

import logic  # noqa: E402


def results(folder, cases):
    """A cocotb results file with cases as {name: None (pass), 'failure' or 'error'}."""
    lines = ["<testsuites>", '<testsuite name="all" package="all">']
    for name, outcome in cases.items():
        lines.append(f'<testcase name="{name}" classname="slew_cases">')
        if outcome:
            lines.append(f'<{outcome} message="x" />')
        lines.append("</testcase>")
    lines += ["</testsuite>", "</testsuites>"]
    path = folder / "results.xml"
    path.write_text("\n".join(lines))
    return path


def record(folder, name, checks, failures, **figures):
    (folder / f"{name}.json").write_text(json.dumps(
        {"case": name, "checks": checks, "failures": failures, "figures": figures}))


def test_counts_failed_checks_and_cases(tmp_path):
    path = results(tmp_path, {"reset_unknowns": None, "walk": "failure", "crash": "error", "plain": None})
    record(tmp_path, "reset_unknowns", 2, [], reset_unknowns=0)
    record(tmp_path, "walk", 10, ["one", "two", "three"])
    record(tmp_path, "plain", 5, [])
    assert logic.summarize(path, tmp_path) == {"failures": 4, "cases": 4, "reset_unknowns": 0}


def test_reset_unknowns_reported(tmp_path):
    path = results(tmp_path, {"reset_unknowns": "failure", "walk": None})
    record(tmp_path, "reset_unknowns", 2, ["cells unknown"], reset_unknowns=3)
    record(tmp_path, "walk", 1, [])
    assert logic.summarize(path, tmp_path) == {"failures": 1, "cases": 2, "reset_unknowns": 3}


def test_missing_reset_case_fails(tmp_path):
    path = results(tmp_path, {"walk": None})
    record(tmp_path, "walk", 1, [])
    with pytest.raises(logic.BenchError):
        logic.summarize(path, tmp_path)
    assert logic.summarize(path, tmp_path, need_reset=False) == {"failures": 0, "cases": 1}


def test_missing_or_garbled_results_fail(tmp_path):
    with pytest.raises(logic.BenchError):
        logic.summarize(tmp_path / "none.xml", tmp_path)
    garbled = tmp_path / "results.xml"
    garbled.write_text("<testsuites><testsuite>")
    with pytest.raises(logic.BenchError):
        logic.summarize(garbled, tmp_path)
    empty = results(tmp_path, {})
    with pytest.raises(logic.BenchError):
        logic.summarize(empty, tmp_path)


def test_garbled_or_contradicting_record_fails(tmp_path):
    path = results(tmp_path, {"reset_unknowns": None})
    (tmp_path / "reset_unknowns.json").write_text("{not json")
    with pytest.raises(logic.BenchError):
        logic.summarize(path, tmp_path)
    record(tmp_path, "reset_unknowns", 2, ["failed but passed"], reset_unknowns=0)
    with pytest.raises(logic.BenchError):
        logic.summarize(path, tmp_path)


def test_passed_case_without_record_fails(tmp_path):
    path = results(tmp_path, {"reset_unknowns": None, "walk": None})
    record(tmp_path, "reset_unknowns", 2, [], reset_unknowns=0)
    with pytest.raises(logic.BenchError, match="without a record"):
        logic.summarize(path, tmp_path)


def test_bench_without_simulator_exits_nonzero(tmp_path):
    done = subprocess.run([sys.executable, str(ROOT / "benches" / "logic.py"), "--out", str(tmp_path)],
                          env={"PATH": str(tmp_path)}, capture_output=True, text=True)
    assert done.returncode != 0
    assert "not found" in done.stderr or "not installed" in done.stderr
