import csv
import os
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
FILL_TABLE = ROOT / "build" / "rtl" / "fill_table.csv"
CODES = 128
MODES = (0, 1)             # mirrored, in-order
CELLS = 16


class BenchError(RuntimeError):
    pass


def environment(bench):
    """What signoff hands a command bench, with the bench's own defaults."""
    env = os.environ
    try:
        return {
            "folder": Path(env["SIGNOFF_DIR"]),
            "header": env["SIGNOFF_HEADER"],
            "netlist": env["SIGNOFF_NETLIST"],
            "corner": env.get("SIGNOFF_CORNER", ""),
            "vdd": float(env["SIGNOFF_VDD"]),
            "vddl": float(env["SIGNOFF_VDDL"]),
            "temp": float(env.get("SIGNOFF_TEMP") or 27),
            "seed": env.get("SIGNOFF_SEED", "").strip(),
            "fin": float(env.get("SIGNOFF_FIN") or 3e9),
            "ripple": float(env.get("SIGNOFF_RIPPLE_MV") or 0) * 1e-3,
        }
    except KeyError as missing:
        raise BenchError(f"{bench} bench needs {missing} from signoff")
    except ValueError as error:
        raise BenchError(f"{bench} bench: unreadable signoff setting ({error})")


def fill_table(path=FILL_TABLE):
    """{(mode, code): (sel_a, sel_b, cells)} for every code of both fill modes,
    from the table that `make table` writes by running the decoder in Icarus."""
    path = Path(path)
    if not path.is_file():
        raise BenchError(f"no fill table {path}: run make table")
    lines = [line for line in path.read_text().splitlines() if line.strip() and not line.startswith("#")]
    table = {}
    for row in csv.DictReader(lines):
        try:
            key = (int(row["mode"]), int(row["code"]))
            sel_a, sel_b = int(row["sel_a"]), int(row["sel_b"])
            cells = tuple(int(row[f"cell{i}"]) for i in range(CELLS))
        except (KeyError, TypeError, ValueError):
            raise BenchError(f"{path}: unreadable row {row}")
        if not (0 <= sel_a < 4 and 0 <= sel_b < 4 and set(cells) <= {0, 1}):
            raise BenchError(f"{path}: value out of range in row {row}")
        table[key] = (sel_a, sel_b, cells)
    missing = [(mode, code) for mode in MODES for code in range(CODES) if (mode, code) not in table]
    if missing:
        raise BenchError(f"{path}: {len(missing)} codes missing, first {missing[0]}")
    return table


def select_bits(sel_a, sel_b):
    """(sela0, sela1, selb0, selb1) of two select values."""
    return sel_a & 1, sel_a >> 1, sel_b & 1, sel_b >> 1
