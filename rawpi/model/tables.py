import csv
import math
import re
from pathlib import Path

import numpy as np

from rawpi.model.parameters import ParameterError

BANDS = 8
FIT_ORDER = 3
LEAST_POINTS = 6

# The samp bench resolves its decision flip to its 1 ps sweep step, so a tap
# edge within half of that either side of the decision point is undecided.
METASTABLE = 1e-12

# vmon's levels as the architecture fixes them (trips and window requests)
VMON = {"hi": 2.0, "lo": 1.1, "up": 1.85, "down": 1.25}

# Loop figures of the first transistor loop at typical, fitted to its lock
# transient (architecture, Loop section). They stand in wherever no model
# bench run is given.
FIRST_LOOP = {
    "capacitance": 1.55e-12,
    "slow_capacitance": 0.0,
    "icp_up": 1.09e-3,
    "icp_down": 1.09e-3,
    "up_poles": [1.3e-9, 1.3e-9],
    "down_poles": [1.3e-9, 1.3e-9],
    "fast_fraction": 74.0 / 89.5,
    "slow_time": 4.5e-9,
    "standing": 0.0,
    "reset_width": 60e-12,
    "pfd_offset": 0.0,
    "fin": 3e9,
}

# model bench figure: (loop key, scale to SI)
MODEL_FIGURES = {
    "c_vctrl_pf": ("capacitance", 1e-12),
    "c_slow_pf": ("slow_capacitance", 1e-12),
    "icp_up_ua": ("icp_up", 1e-6),
    "icp_dn_ua": ("icp_down", 1e-6),
    "up_pole1_ns": ("up_poles", 1e-9),
    "up_pole2_ns": ("up_poles", 1e-9),
    "dn_pole1_ns": ("down_poles", 1e-9),
    "dn_pole2_ns": ("down_poles", 1e-9),
    "fast_fraction": ("fast_fraction", 1.0),
    "slow_time_ns": ("slow_time", 1e-9),
    "standing_ua": ("standing", 1e-6),
    "reset_width_ps": ("reset_width", 1e-12),
    "fin_ghz": ("fin", 1e9),
}


def figures(log_text, names, where):
    """The last 'name = number' of each name in a bench's log."""
    values = {}
    for name in names:
        found = re.findall(rf"^\s*{re.escape(name)}\s*=\s*(\S+)\s*$", log_text, re.MULTILINE)
        if not found:
            raise ParameterError(f"{where}: no {name} figure")
        try:
            value = float(found[-1])
        except ValueError:
            raise ParameterError(f"{where}: {name} = {found[-1]!r} is not a number")
        if not math.isfinite(value):
            raise ParameterError(f"{where}: {name} = {found[-1]} is not finite")
        values[name] = value
    return values


def corner_settings(folder):
    """Corner name, temperature and vdd of a signoff run folder, from its header.

    The header's first line names the corner and any `at` settings of the run.
    """
    path = Path(folder) / "header.spice"
    if not path.is_file():
        raise ParameterError(f"no header.spice in {folder}")
    text = path.read_text()
    first = text.splitlines()[0] if text else ""
    corner = re.match(r"^\*\s*(\w+)(\s+\w+=\S+)*\s*$", first)
    temperature = re.search(r"^\.temp\s+(\S+)", text, re.MULTILINE)
    vdd = re.search(r"^\.param\s+vdd\s*=\s*(\S+)", text, re.MULTILINE)
    if not (corner and temperature and vdd):
        raise ParameterError(f"{path}: no corner name, .temp or vdd")
    return corner.group(1), float(temperature.group(1)), float(vdd.group(1))


def read_tuning(path):
    """{band: (vctrl array, delay array)} from a line bench tuning.csv."""
    path = Path(path)
    if not path.is_file():
        raise ParameterError(f"no tuning data {path}")
    bands = {}
    with open(path, newline="") as source:
        reader = csv.DictReader(source)
        if reader.fieldnames is None or not {"band", "fin_hz", "vctrl_v", "line_delay_s"} <= set(reader.fieldnames):
            raise ParameterError(f"{path}: needs the columns band, fin_hz, vctrl_v, line_delay_s")
        for number, row in enumerate(reader, start=2):
            try:
                band = int(row["band"])
                values = float(row["fin_hz"]), float(row["vctrl_v"]), float(row["line_delay_s"])
            except (TypeError, ValueError):
                raise ParameterError(f"{path} line {number}: unreadable row {row}")
            if not all(map(math.isfinite, values)) or values[0] <= 0 or values[2] <= 0 or not 0 <= band < BANDS:
                raise ParameterError(f"{path} line {number}: value out of range {row}")
            bands.setdefault(band, []).append(values)
    missing = [band for band in range(BANDS) if len(bands.get(band, [])) < LEAST_POINTS]
    if missing:
        raise ParameterError(f"{path}: fewer than {LEAST_POINTS} points in band {missing[0]}")
    return {band: np.array(sorted(rows, key=lambda row: row[1])) for band, rows in bands.items()}


def band_entry(band, rows):
    fin = rows[:, 0]
    vctrl, delay = rows[:, 1], rows[:, 2]
    fit = np.polyfit(vctrl, delay, FIT_ORDER)
    grid = np.linspace(vctrl.min(), vctrl.max(), 50)
    if np.any(np.diff(np.polyval(fit, grid)) >= 0):
        raise ParameterError(f"band {band}: the fitted delay does not fall as vctrl rises")
    return {
        "band": band,
        "fin": float(np.median(fin)),
        "span": [float(vctrl.min()), float(vctrl.max())],
        "fit": [float(value) for value in fit],
        "vctrl": [round(float(value), 5) for value in vctrl],
        "delay": [float(f"{value:.6e}") for value in delay],
    }


def command_figures(folder, names):
    """The named figures of a command bench run, from its command.log."""
    log = Path(folder) / "command.log"
    if not log.is_file():
        raise ParameterError(f"no command.log in {folder}")
    return figures(log.read_text(errors="replace"), names, str(log))


def model_loop(folder):
    """Loop figures from a model bench run's log."""
    values = command_figures(folder, list(MODEL_FIGURES))
    loop = {}
    for name, (key, scale) in MODEL_FIGURES.items():
        value = values[name] * scale
        if key.endswith("poles"):
            loop.setdefault(key, []).append(value)
        else:
            loop[key] = value
    return loop


def samp_decision(folder, corner):
    """The samplers' decision point against CK's rising crossing, from a samp bench run's log."""
    if corner_settings(folder)[0] != corner:
        raise ParameterError(f"samp run {folder} is not at {corner}")
    return command_figures(folder, ["offset_ps"])["offset_ps"] * 1e-12


def make_table(line_folder, samp_folder, model_folder=None):
    """The band table of one corner as a dict ready for JSON."""
    line_folder = Path(line_folder)
    corner, temperature, vdd = corner_settings(line_folder)
    line = command_figures(line_folder, ["window_hi_v", "window_lo_v", "ck_skew_ps"])
    bands = read_tuning(line_folder / "tuning.csv")

    sources = [f"line bench run {line_folder}"]
    if model_folder is not None:
        model_corner = corner_settings(model_folder)[0]
        if model_corner != corner:
            raise ParameterError(f"model run {model_folder} is at {model_corner}, the line run at {corner}")
        loop = model_loop(model_folder)
        # the model bench takes its standing current through the PFD
        loop["pfd_offset"] = 0.0
        sources.append(f"model bench run {model_folder}")
    else:
        loop = dict(FIRST_LOOP)
        sources.append("loop figures of the first transistor loop at typical (architecture, Loop section)")
    decision = samp_decision(samp_folder, corner)
    sources.append(f"samp bench run {samp_folder}")

    return {
        "generated": "by tools/band_tables.py from bench runs; do not edit, run it again",
        "sources": sources,
        "corner": corner,
        "temperature": temperature,
        "vdd": vdd,
        "line": {
            "preset": line["window_hi_v"],
            "window_low": line["window_lo_v"],
            "window_high": line["window_hi_v"],
            "ck_skew": line["ck_skew_ps"] * 1e-12,
            "bands": [band_entry(band, bands[band]) for band in range(BANDS)],
        },
        "loop": loop,
        "samplers": {"decision": decision, "metastable": METASTABLE},
        "vmon": dict(VMON),
    }
