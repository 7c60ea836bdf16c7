import argparse
import json
import os
import shutil
import sys
from pathlib import Path
from xml.etree import ElementTree

ROOT = Path(__file__).resolve().parent.parent
CASES = ROOT / "tests" / "logic"
sys.path.insert(0, str(ROOT))
sys.path.insert(0, str(CASES))

from rawpi import spice  # noqa: E402

TOP = "rawpi_ctrl"
MODULES = ["reset_case", "stub_cases", "plant_cases"]
RESET_CASE = "reset_unknowns"
SEED = 1
# The plant's NumPy runs inside the simulator, and one thread keeps it to one core.
THREADS = {name: "1" for name in ("OMP_NUM_THREADS", "OPENBLAS_NUM_THREADS", "MKL_NUM_THREADS")}


class BenchError(RuntimeError):
    pass


# RESULTS

def cases_run(results_xml):
    """{case name: passed} from cocotb's results file."""
    results_xml = Path(results_xml)
    if not results_xml.is_file():
        raise BenchError(f"no results file {results_xml}: the simulation ended early")
    try:
        root = ElementTree.parse(results_xml).getroot()
    except ElementTree.ParseError as error:
        raise BenchError(f"unreadable results file {results_xml}: {error}")
    cases = {}
    for case in root.iter("testcase"):
        name = case.get("name")
        if not name:
            raise BenchError(f"a test case without a name in {results_xml}")
        cases[name] = case.find("failure") is None and case.find("error") is None
    return cases


def summarize(results_xml, checks_folder, need_reset=True):
    """failures, cases and reset_unknowns from the results file and each case's check record.

    A failed case that left no record of a failed check (a crash, a time-out of the
    case) counts as one failure.
    """
    cases = cases_run(results_xml)
    if not cases:
        raise BenchError("no test case ran")
    failures = 0
    reset_unknowns = None
    for name, passed in cases.items():
        path = Path(checks_folder) / f"{name}.json"
        record = None
        if path.is_file():
            try:
                record = json.loads(path.read_text())
                failed = len(record["failures"])
                checks = int(record["checks"])
            except (ValueError, KeyError, TypeError) as error:
                raise BenchError(f"unreadable check record {path}: {error}")
            if passed and (failed or checks == 0):
                raise BenchError(f"case {name} passed with {failed} failed checks of {checks}")
        elif passed:
            raise BenchError(f"case {name} passed without a record of its checks")
        if record is None or not record["failures"]:
            failures += 0 if passed else 1
        else:
            failures += len(record["failures"])
        if name == RESET_CASE:
            if record is None or "reset_unknowns" not in record.get("figures", {}):
                raise BenchError("the reset case left no count of unknown outputs")
            reset_unknowns = int(record["figures"]["reset_unknowns"])
    if reset_unknowns is None and need_reset:
        raise BenchError("the reset case did not run")
    figures = {"failures": failures, "cases": len(cases)}
    if reset_unknowns is not None:
        figures["reset_unknowns"] = reset_unknowns
    return figures


# SIMULATION

def simulate(folder, modules, only=None):
    try:
        from cocotb_tools.runner import get_runner
    except ImportError as error:
        raise BenchError(f"cocotb is not installed: {error}")
    for tool in ("iverilog", "vvp"):
        if shutil.which(tool) is None:
            raise BenchError(f"{tool} not found")

    build = folder / "sim_build"
    checks = folder / "checks"
    for stale in (build, checks):
        shutil.rmtree(stale, ignore_errors=True)
    checks.mkdir(parents=True)
    sources = sorted((ROOT / "rtl").glob("*.sv"))
    if not sources:
        raise BenchError("no RTL sources")

    runner = get_runner("icarus")
    try:
        runner.build(sources=sources, hdl_toplevel=TOP, build_args=["-g2012"], build_dir=build,
                     timescale=("1ns", "1ps"), always=True, log_file=folder / "build.log")
        results = runner.test(test_module=modules, hdl_toplevel=TOP, build_dir=build, test_dir=folder,
                              seed=SEED, test_filter=only, extra_env={"RAWPI_CHECKS": str(checks), **THREADS},
                              results_xml=str(folder / "results.xml"), log_file=folder / "sim.log")
    except (SystemExit, Exception) as error:
        raise BenchError(f"the simulation did not run: {error!r}")
    return results, checks


def main():
    parser = argparse.ArgumentParser(description="Self-checking bench of rawpi_ctrl around the plant model.")
    parser.add_argument("--out", type=Path, help="run folder (default: $SIGNOFF_DIR)")
    parser.add_argument("--only", help="regular expression of the cases to run")
    args = parser.parse_args()

    folder = args.out or (Path(os.environ["SIGNOFF_DIR"]) if os.environ.get("SIGNOFF_DIR") else None)
    if folder is None:
        raise BenchError("no run folder: give --out or run under signoff")
    folder = folder.resolve()
    folder.mkdir(parents=True, exist_ok=True)

    cpu_start = spice.cpu_seconds()
    results, checks = simulate(folder, MODULES, args.only)
    figures = summarize(results, checks, need_reset=args.only is None)
    for name, value in figures.items():
        print(f"{name} = {value}")
    print(f"cpu_s = {spice.cpu_seconds() - cpu_start:.1f}")


if __name__ == "__main__":
    try:
        main()
    except BenchError as error:
        print(f"logic bench failed: {error}", file=sys.stderr)
        sys.exit(1)
