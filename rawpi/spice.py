import os
import re
import resource
import shutil
import subprocess
from pathlib import Path

KIT = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "ihp-sg13g2"

# ngspice reports these and often still exits 0. A "Warning: singular matrix"
# line alone is not one: ngspice prints it while gmin stepping carries on, and
# an operating point that still fails ends with one of the others.
FAILURE = re.compile(r"^\s*(error|fatal)\b|simulation\(s\) aborted|timestep too small|"
                     r"^(?!\s*warning: singular matrix).*singular matrix|"
                     r"could not be simulated|no such vector|unknown subckt|could not find",
                     re.IGNORECASE | re.MULTILINE)

# Retries after a time step too small: maximum step scale and extra options.
# The kit's npn13G2 thermal node can turn NaN at an unlucky time point, and the
# same deck then stops at the same point with gear or a tighter tolerance. A
# slightly smaller step moves the time points.
RETRIES = ((1.0, ""), (0.8, "gmin=1e-12"), (0.64, "reltol=5e-4"))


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


def cpu_seconds():
    """CPU time of every finished child process so far.

    This ngspice build prints only wall-clock times in its log, so CPU time
    is taken from the kernel's account of the finished children.
    """
    usage = resource.getrusage(resource.RUSAGE_CHILDREN)
    return usage.ru_utime + usage.ru_stime


def rescale(deck, scale, options=""):
    """The deck with every tran step and maximum step scaled and options
    added to its first .option line."""
    def step(match):
        return (f"{match.group(1)}tran {float(match.group(2)) * scale:.4e} {match.group(3)} 0 "
                f"{float(match.group(4)) * scale:.4e}")

    deck = re.sub(r"^(\s*)tran (\S+) (\S+) 0 (\S+)", step, deck, flags=re.MULTILINE)
    if options:
        deck, count = re.subn(r"^(\.options? .*)$", lambda match: f"{match.group(1)} {options}", deck,
                              count=1, flags=re.MULTILINE)
        if not count:
            deck = deck.replace("\n.control", f"\n.option {options}\n.control", 1)
    return deck


def run(deck, folder, name, retries=RETRIES):
    """Run one deck in batch mode in folder and return its log.

    Any sign of failure raises. A run stopped by a time step too small is run
    again with the next of retries.
    """
    folder = prepare(folder)
    path = folder / f"{name}.sp"
    env = dict(os.environ, PDK="ihp-sg13g2", PDK_ROOT=str(KIT.parent))
    log, failure, code = "", None, 0
    for scale, options in retries:
        path.write_text(rescale(deck, scale, options) if (scale, options) != (1.0, "") else deck)
        result = subprocess.run(["ngspice", "-b", path.name], cwd=folder, env=env,
                                capture_output=True, text=True, errors="replace")
        log = result.stdout + result.stderr
        (folder / f"{name}.log").write_text(log)
        code = result.returncode
        failure = FAILURE.search(log)
        if code == 0 and not failure:
            return log
        if "timestep too small" not in log.lower():
            break
    reason = failure.group(0).strip() if failure else f"exit code {code}"
    tail = "\n".join(log.splitlines()[-12:])
    raise SimulationError(f"ngspice failed on {path}: {reason}\n{tail}")


def print_values(log, names):
    """Values printed by ngspice as 'name = value', the last of each name."""
    values = {}
    for name in names:
        found = re.findall(rf"^\s*{re.escape(name)}\s*=\s*([-+0-9.eE]+)", log, re.MULTILINE)
        if not found:
            raise SimulationError(f"no value for {name} in the log")
        values[name] = float(found[-1])
    return values

