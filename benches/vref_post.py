import os
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from rawpi import measure  # noqa: E402


def main():
    folder = Path(os.environ["SIGNOFF_DIR"])

    # ngspice here logs wall time only, so cpu_s is the elapsed time of the run.
    cpu = measure.cpu_seconds((folder / "run.log").read_text(errors="replace"), elapsed_ok=True)
    print(f"cpu_s = {cpu:.1f}")


if __name__ == "__main__":
    try:
        main()
    except (KeyError, OSError, ValueError) as error:
        sys.exit(f"vref_post: {error}")
