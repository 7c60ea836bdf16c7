import pytest

from rawpi import bench

HEADER = "mode,code,sel_a,sel_b," + ",".join(f"cell{i}" for i in range(16))


def table_text(rows):
    return "\n".join([HEADER] + rows) + "\n"


def full_rows(bad=None):
    rows = []
    for mode in (0, 1):
        for code in range(128):
            cells = ",".join("1" if i < code % 16 else "0" for i in range(16))
            rows.append(f"{mode},{code},{(code >> 4) % 4},{(code >> 5) % 4},{cells}")
    if bad is not None:
        rows[bad] = bad_row = rows[bad].replace(",0,", ",x,", 1)
        assert bad_row != full_rows()[bad]
    return rows


def test_fill_table_reads_every_code(tmp_path):
    path = tmp_path / "fill.csv"
    path.write_text("# made by a test\n" + table_text(full_rows()))
    table = bench.fill_table(path)
    assert len(table) == 256
    assert table[(0, 3)] == (0, 0, (1, 1, 1) + (0,) * 13)
    assert table[(1, 37)][:2] == (2, 1)


def test_fill_table_missing_file_fails(tmp_path):
    with pytest.raises(bench.BenchError):
        bench.fill_table(tmp_path / "none.csv")


def test_fill_table_missing_code_fails(tmp_path):
    path = tmp_path / "fill.csv"
    path.write_text(table_text(full_rows()[:-1]))
    with pytest.raises(bench.BenchError, match="missing"):
        bench.fill_table(path)


def test_fill_table_garbled_row_fails(tmp_path):
    path = tmp_path / "fill.csv"
    path.write_text(table_text(full_rows(bad=5)))
    with pytest.raises(bench.BenchError, match="unreadable"):
        bench.fill_table(path)


def test_fill_table_select_out_of_range_fails(tmp_path):
    rows = full_rows()
    rows[7] = rows[7].replace("0,7,0,0,", "0,7,4,0,", 1)
    path = tmp_path / "fill.csv"
    path.write_text(table_text(rows))
    with pytest.raises(bench.BenchError, match="out of range"):
        bench.fill_table(path)


def test_select_bits_keeps_bit_order():
    assert bench.select_bits(2, 1) == (0, 1, 1, 0)
    assert bench.select_bits(1, 2) == (1, 0, 0, 1)


SETTINGS = {"SIGNOFF_DIR": "/tmp/run", "SIGNOFF_HEADER": "h.spice", "SIGNOFF_NETLIST": "n.spice",
            "SIGNOFF_VDD": "2.375", "SIGNOFF_VDDL": "1.14", "SIGNOFF_TEMP": "125", "SIGNOFF_FIN": "2e9",
            "SIGNOFF_RIPPLE_MV": "25", "SIGNOFF_SEED": "7"}


def test_environment_reads_signoff_settings(monkeypatch):
    for name, value in SETTINGS.items():
        monkeypatch.setenv(name, value)
    env = bench.environment("line")
    assert (env["vdd"], env["vddl"], env["temp"], env["fin"]) == (2.375, 1.14, 125.0, 2e9)
    assert env["ripple"] == pytest.approx(0.025)
    assert env["seed"] == "7"


def test_environment_defaults_to_3ghz_without_ripple(monkeypatch):
    for name, value in SETTINGS.items():
        monkeypatch.setenv(name, value)
    monkeypatch.delenv("SIGNOFF_FIN")
    monkeypatch.delenv("SIGNOFF_RIPPLE_MV")
    monkeypatch.delenv("SIGNOFF_SEED")
    env = bench.environment("line")
    assert (env["fin"], env["ripple"], env["seed"]) == (3e9, 0.0, "")


def test_environment_missing_setting_fails(monkeypatch):
    for name, value in SETTINGS.items():
        monkeypatch.setenv(name, value)
    monkeypatch.delenv("SIGNOFF_NETLIST")
    with pytest.raises(bench.BenchError, match="SIGNOFF_NETLIST"):
        bench.environment("loop")


def test_environment_garbled_setting_fails(monkeypatch):
    for name, value in SETTINGS.items():
        monkeypatch.setenv(name, value)
    monkeypatch.setenv("SIGNOFF_VDD", "2.5V")
    with pytest.raises(bench.BenchError):
        bench.environment("loop")
