"""Random jitter estimated from device noise and simulated sensitivities.

ngspice has no periodic noise analysis and its devices are silent in a
transient, so every figure here is an estimate: the .noise density of a
block's own devices at its output, at the bias point where its output
crosses, divided by the square of the output's slew at that crossing.
"""
import numpy as np

from rawpi.model.loop import Loop
from rawpi.model.parameters import ParameterError, Spectrum

BAND = (100e3, 1.5e9)        # Hz, offset band of the jitter row

# the jitter budget's parts and the noise entries that feed them
BUDGET = {
    "receiver": ("rx",),
    "line": ("line",),
    "interp": ("tapsel", "pi"),
    "buffer": ("obuf",),
    "pump": ("pump",),
}


# SPECTRA

def _log_interp(frequency, spectrum):
    """Spectrum at frequency, power law between points, zero outside.

    A segment with a zero end is interpolated linearly.
    """
    f, s = spectrum.frequency, spectrum.density
    frequency = np.asarray(frequency, dtype=float)
    result = np.zeros_like(frequency)
    inside = (frequency >= f[0]) & (frequency <= f[-1])
    if not np.any(inside):
        return result
    where = frequency[inside]
    segment = np.clip(np.searchsorted(f, where) - 1, 0, len(f) - 2)
    low, high = s[segment], s[segment + 1]
    share = (where - f[segment]) / (f[segment + 1] - f[segment])
    linear = low + share * (high - low)
    powered = np.where((low > 0) & (high > 0), 1.0, 0.0)
    ratio = np.log(where / f[segment]) / np.log(f[segment + 1] / f[segment])
    with np.errstate(divide="ignore", invalid="ignore"):
        logarithmic = low * np.power(np.where(powered > 0, high / np.where(low > 0, low, 1), 1.0), ratio)
    result[inside] = np.where(powered > 0, logarithmic, linear)
    return result


def integrate(spectrum, low=None, high=None):
    """Integral of a spectrum from low to high (Hz), power law between points.

    Each segment S = S_a (f / f_a)**k integrates exactly, so a flat or a
    1/f spectrum gives its closed form.
    """
    f, s = spectrum.frequency, spectrum.density
    low = f[0] if low is None else low
    high = f[-1] if high is None else high
    if not (low < high):
        raise ParameterError(f"empty band {low!r} to {high!r} Hz")
    if low < f[0] * (1 - 1e-9) or high > f[-1] * (1 + 1e-9):
        raise ParameterError(f"band {low:.4g} to {high:.4g} Hz lies outside the spectrum's "
                             f"{f[0]:.4g} to {f[-1]:.4g} Hz")
    inner = f[(f > low) & (f < high)]
    points = np.concatenate([[low], inner, [high]])
    values = _log_interp(np.clip(points, f[0], f[-1]), spectrum)
    total = 0.0
    for fa, fb, sa, sb in zip(points[:-1], points[1:], values[:-1], values[1:]):
        if sa <= 0 or sb <= 0:
            total += 0.5 * (sa + sb) * (fb - fa)
            continue
        k = np.log(sb / sa) / np.log(fb / fa)
        if abs(k + 1) < 1e-9:
            total += sa * fa * np.log(fb / fa)
        else:
            total += sa * fa / (k + 1) * ((fb / fa) ** (k + 1) - 1)
    return float(total)


def fold(spectrum, fin, frequencies):
    """One-sided density of the process sampled once a period at fin.

    Edges sample the timing noise once a cycle, so everything above fin/2
    aliases into 0 to fin/2: S(f) + sum over k >= 1 of S(k fin - f) + S(k fin + f).
    The spectrum counts as zero above its last point.
    """
    frequencies = np.asarray(frequencies, dtype=float)
    if np.any(frequencies <= 0) or np.any(frequencies > fin / 2 * (1 + 1e-9)):
        raise ParameterError("folded frequencies must lie in (0, fin/2]")
    images = np.arange(1, int(np.ceil(spectrum.frequency[-1] / fin)) + 2)[:, None] * fin
    aliases = np.concatenate([frequencies[None, :], images - frequencies, images + frequencies])
    return _log_interp(aliases.ravel(), spectrum).reshape(aliases.shape).sum(axis=0)


def timing(voltage, slew):
    """Edge timing density (s**2/Hz) from a voltage density and the slew (V/s)."""
    if not (np.isfinite(slew) and slew > 0):
        raise ParameterError(f"slew must be positive, not {slew!r}")
    return Spectrum(voltage.frequency, voltage.density / slew ** 2)


# PUMP THROUGH THE LOOP

def pump_timing(parameters, fin, current, frequencies):
    """Delay noise density (s**2/Hz) from the pump's current noise.

    The current integrates on C and moves the line through its fast and
    slow gain, and the loop takes out what lies inside its bandwidth:
    S_D = S_i |Kd(jw) / (jw C(jw))|**2 / |1 + P|**2. The whole delay moves, so
    t4, the last tap, carries all of it. The mirror poles, which would
    only lower it, are left out.
    """
    p = parameters
    frequencies = np.asarray(frequencies, dtype=float)
    loop = Loop(p, 1.0 / fin)
    w = 2 * np.pi * frequencies
    lag = 1 / (1 + 1j * w * p.slow_time)
    line = p.line_gain * (p.fast_fraction + (1 - p.fast_fraction) * lag)
    capacitance = p.capacitance - p.slow_capacitance * (1 - lag)
    density = _log_interp(frequencies, current) * np.abs(line / (w * capacitance)) ** 2
    return density * np.abs(loop.error_transfer(frequencies)) ** 2


# BUDGET

def grid(fin, band=BAND, points=400):
    high = min(band[1], fin / 2)
    return np.geomspace(band[0], high, points)


def contributions(parameters, fin, band=BAND, points=400):
    """Folded timing density of every block on the sampling-clock path.

    Returns (frequencies, {block: density in s**2/Hz}). A block with
    several identical edges on the path (the line's five stages from C0 to
    S4) counts each of them.
    """
    p = parameters
    frequencies = grid(fin, band, points)
    result = {}
    for block, spectrum in p.noise.items():
        stages = p.noise_stages.get(block, 1)
        if not (isinstance(stages, int) and stages >= 1):
            raise ParameterError(f"{block} has {stages!r} stages")
        result[block] = stages * fold(spectrum, fin, frequencies)
    if p.pump_noise is not None:
        result["pump"] = pump_timing(p, fin, p.pump_noise, frequencies)
    return frequencies, result


def budget(parameters, fin, band=BAND):
    """rms jitter (s) of each budget part over band, and their root sum.

    Above fin/2 the band holds only images of what lies below it, so the
    integral stops there.
    """
    frequencies, parts = contributions(parameters, fin, band)
    missing = [name for names in BUDGET.values() for name in names if name not in parts]
    if missing:
        raise ParameterError(f"no noise for {', '.join(missing)}")
    rms = {}
    for part, names in BUDGET.items():
        density = sum(parts[name] for name in names)
        rms[part] = np.sqrt(integrate(Spectrum(frequencies, density), frequencies[0], frequencies[-1]))
    rms["total"] = float(np.sqrt(sum(value ** 2 for value in rms.values())))
    return rms


def phase_noise_dbc(density, fin):
    """Single-sideband phase noise (dBc/Hz) of a timing density (s**2/Hz)."""
    phase = (2 * np.pi * fin) ** 2 * np.asarray(density)
    return 10 * np.log10(np.maximum(phase / 2, 1e-300))
