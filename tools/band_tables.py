import argparse
import json
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from rawpi.model import plant, tables  # noqa: E402
from rawpi.model.parameters import ParameterError  # noqa: E402


def by_corner(folders, kind):
    result = {}
    for folder in folders or []:
        corner = tables.corner_settings(folder)[0]
        if corner in result:
            raise ParameterError(f"two {kind} runs at {corner}")
        result[corner] = folder
    return result


def main():
    parser = argparse.ArgumentParser(description="Write the model's band tables from line, samp and model bench runs.")
    parser.add_argument("line", nargs="+", help="line bench run folders (spec/line/CORNER)")
    parser.add_argument("--model", nargs="*", help="model bench run folders at 3 GHz for the loop figures")
    parser.add_argument("--samp", nargs="+", required=True, help="samp bench run folders for the decision point, one a corner")
    parser.add_argument("--out", default=str(plant.TABLES), help="folder for CORNER.json")
    arguments = parser.parse_args()

    lines = by_corner(arguments.line, "line")
    models = by_corner(arguments.model, "model")
    samps = by_corner(arguments.samp, "samp")
    output = Path(arguments.out)
    output.mkdir(parents=True, exist_ok=True)
    for corner, folder in lines.items():
        if corner not in samps:
            raise ParameterError(f"no samp bench run at {corner}")
        table = tables.make_table(folder, samps[corner], models.get(corner))
        path = output / f"{corner}.json"
        path.write_text(json.dumps(table, indent=1) + "\n")
        plant.read_table(path)
        print(f"wrote {path}")


if __name__ == "__main__":
    try:
        main()
    except ParameterError as error:
        sys.exit(f"band_tables: {error}")
