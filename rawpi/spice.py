import os
import re
import resource
import shutil
import subprocess
from pathlib import Path

KIT = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "ihp-sg13g2"

# ngspice reports these and still exits 0
FATAL = re.compile(r"^\s*(error|fatal)|simulation\(s\) aborted|timestep too small|singular matrix",
                   re.IGNORECASE | re.MULTILINE)


class SimulationError(RuntimeError):
    pass


def prepare(folder):
    """Make folder a place ngspice can run the kit's models from."""
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    init = KIT / "libs.tech" / "ngspice" / ".spiceinit"
    if not init.is_file():
        raise SimulationError(f"kit spiceinit not found: {init}")
    shutil.copyfile(init, folder / ".spiceinit")
    with open(folder / ".spiceinit", "a") as handle:
        handle.write("\nset num_threads=1\n")
    return folder


def run(deck, folder, name):
    """Run one deck in batch mode and return its CPU seconds.

    CPU time is taken from the kernel's account of the finished child, because
    this ngspice build prints only wall-clock times in its log.
    """
    folder = prepare(folder)
    path = folder / f"{name}.sp"
    path.write_text(deck)
    env = dict(os.environ, PDK="ihp-sg13g2", PDK_ROOT=str(KIT.parent))

    before = resource.getrusage(resource.RUSAGE_CHILDREN)
    result = subprocess.run(["ngspice", "-b", path.name], cwd=folder, env=env,
                            capture_output=True, text=True)
    after = resource.getrusage(resource.RUSAGE_CHILDREN)

    log = result.stdout + result.stderr
    (folder / f"{name}.log").write_text(log)
    if result.returncode != 0 or FATAL.search(log):
        tail = "\n".join(log.splitlines()[-20:])
        raise SimulationError(f"ngspice failed on {path} (exit {result.returncode}):\n{tail}")
    return (after.ru_utime - before.ru_utime) + (after.ru_stime - before.ru_stime)


def includes(*paths):
    return "".join(f".include {Path(p).resolve()}\n" for p in paths)
