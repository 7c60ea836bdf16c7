import pytest

from wavefiles import parse, run_script, write_log


def test_elapsed_time(tmp_path):
    write_log(tmp_path, [("startup_ns", 1007.41)], elapsed=16.705)
    result = run_script("vref_post.py", tmp_path)
    assert result.returncode == 0
    assert parse(result.stdout) == {"cpu_s": pytest.approx(16.7)}


@pytest.mark.parametrize("log", [None, "", "Total analysis time (seconds) = 4.87\n"])
def test_no_time_fails(tmp_path, log):
    if log is not None:
        (tmp_path / "run.log").write_text(log)
    result = run_script("vref_post.py", tmp_path)
    assert result.returncode != 0
    assert result.stdout == ""
    assert "vref_post:" in result.stderr
