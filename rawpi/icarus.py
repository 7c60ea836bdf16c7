import shutil
import subprocess
import tempfile
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
RTL = ROOT / "rtl"
TOOLS = ("iverilog", "vvp")


class IcarusError(RuntimeError):
    pass


def rtl_sources():
    sources = sorted(RTL.glob("*.sv"))
    if not sources:
        raise IcarusError(f"no SystemVerilog sources in {RTL}")
    return sources


def run(command, folder, timeout):
    try:
        done = subprocess.run(command, cwd=folder, capture_output=True, text=True, timeout=timeout)
    except (OSError, subprocess.TimeoutExpired) as error:
        raise IcarusError(f"{command[0]} did not run: {error}")
    if done.returncode != 0:
        raise IcarusError(f"{command[0]} exited with {done.returncode}\n{done.stdout}{done.stderr}")
    return done.stdout


def simulate(testbench, top, sources=None, timeout=300):
    """Compile the testbench text with the RTL in Icarus, run it and return what it printed."""
    for tool in TOOLS:
        if shutil.which(tool) is None:
            raise IcarusError(f"{tool} not found")
    sources = rtl_sources() if sources is None else [Path(source) for source in sources]

    with tempfile.TemporaryDirectory(prefix=f"{top}_") as folder:
        bench = Path(folder) / f"{top}.sv"
        bench.write_text(testbench)
        run(["iverilog", "-g2012", "-o", f"{top}.vvp", "-s", top] + [str(source) for source in sources] + [str(bench)],
            folder, timeout)
        return run(["vvp", "-n", f"{top}.vvp"], folder, timeout)


def write_lines(path, lines):
    """Write beside the target and rename, so that a failed run leaves no file for make to trust."""
    path = Path(path)
    path.parent.mkdir(parents=True, exist_ok=True)
    partial = path.with_name(path.name + ".partial")
    partial.write_text("\n".join(lines) + "\n")
    partial.replace(path)
