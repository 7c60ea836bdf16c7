import os

import pytest

from rawpi import icarus

HELLO = """module hello_tb;
    initial begin
        $display("ROW %0d", 6 * 7);
        $finish;
    end
endmodule
"""


def test_simulate_returns_the_print():
    assert "ROW 42" in icarus.simulate(HELLO, "hello_tb", sources=[])


def test_compile_error_raises():
    with pytest.raises(icarus.IcarusError, match="iverilog exited"):
        icarus.simulate(HELLO.replace("$finish;", "$finish"), "hello_tb", sources=[])


def test_missing_tool_raises(monkeypatch, tmp_path):
    monkeypatch.setenv("PATH", str(tmp_path))
    with pytest.raises(icarus.IcarusError, match="iverilog not found"):
        icarus.simulate(HELLO, "hello_tb", sources=[])


def test_write_lines_leaves_no_partial(tmp_path):
    path = tmp_path / "deep" / "table.csv"
    icarus.write_lines(path, ["a,b", "1,2"])
    assert path.read_text() == "a,b\n1,2\n"
    assert os.listdir(path.parent) == ["table.csv"]
