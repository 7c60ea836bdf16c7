import math
from dataclasses import dataclass, field, fields, replace

import numpy as np


class ParameterError(ValueError):
    pass


@dataclass(frozen=True)
class Spectrum:
    """A one-sided noise density against frequency (Hz), in unit**2/Hz."""
    frequency: np.ndarray
    density: np.ndarray

    def __post_init__(self):
        frequency = np.asarray(self.frequency, dtype=float)
        density = np.asarray(self.density, dtype=float)
        if frequency.ndim != 1 or frequency.shape != density.shape or len(frequency) < 2:
            raise ParameterError("a spectrum needs two equal one-dimensional arrays of two points or more")
        if not (np.all(np.isfinite(frequency)) and np.all(np.isfinite(density))):
            raise ParameterError("a spectrum holds a value that is not finite")
        if np.any(frequency <= 0) or np.any(np.diff(frequency) <= 0):
            raise ParameterError("spectrum frequencies must be positive and rising")
        if np.any(density < 0):
            raise ParameterError("a noise density is negative")
        object.__setattr__(self, "frequency", frequency)
        object.__setattr__(self, "density", density)

    def to_dict(self):
        return {"frequency": self.frequency.tolist(), "density": self.density.tolist()}


@dataclass(frozen=True)
class Parameters:
    """What the block benches measure at one corner and input frequency.

    Delays fall as vctrl rises, so line_gain is -dD/dvctrl and positive. D is
    the line's delay from C0 to S4, the half period at lock. Currents are
    positive into vctrl for UP and the standing current, out of it for DN.
    """
    fin: float                     # Hz, where the line was set
    line_gain: float               # s/V, static, at the lock point
    fast_fraction: float           # share of line_gain that acts at once
    slow_time: float               # s, varactor bias network
    capacitance: float             # F, all of it on vctrl at low frequency
    icp_up: float                  # A
    icp_down: float                # A
    up_poles: tuple = (0.0, 0.0)   # s, mirror time constants of the UP path
    down_poles: tuple = (0.0, 0.0)
    slow_capacitance: float = 0.0  # F, the varactors' share of C that sits behind their bias network
    charge_skews: tuple = ()       # s, input skews at which the PFD and pump's charge was measured
    up_charges: tuple = ()         # C a cycle at +skew, above the charge at zero skew
    down_charges: tuple = ()       # C a cycle at -skew, below it, taken positive
    standing: float = 0.0          # A into vctrl at zero input skew: leakage and the reset pulses' net charge
    reset_width: float = 0.0       # s, time UP and DN are on together each cycle
    pfd_offset: float = 0.0        # s, added to the PFD's reading; zero where standing was taken through the PFD
    corner: str = ""
    band: int = -1
    vctrl: float = math.nan        # V, lock point
    window: tuple = (math.nan, math.nan)
    window_gain: tuple = (math.nan, math.nan)   # s/V at the window's low and high ends
    preset_residuals: dict = field(default_factory=dict)   # band: s at the preset
    noise: dict = field(default_factory=dict)   # block: Spectrum of edge timing, s**2/Hz
    noise_stages: dict = field(default_factory=dict)   # block: edges in series on the path
    pump_noise: Spectrum = None    # A**2/Hz averaged over the cycle
    steps: tuple = ()              # s, interpolator output edge at weights 0 to 16
    offset_acquire: float = 25e-9  # s, offset loops' acquisition in their fast state

    def __post_init__(self):
        positive = ("fin", "line_gain", "slow_time", "capacitance", "icp_up", "icp_down")
        for name in positive:
            value = getattr(self, name)
            if not (isinstance(value, (int, float)) and math.isfinite(value) and value > 0):
                raise ParameterError(f"{name} must be a positive number, not {value!r}")
        if not (isinstance(self.fast_fraction, (int, float)) and 0 < self.fast_fraction <= 1):
            raise ParameterError(f"fast_fraction must lie in (0, 1], not {self.fast_fraction!r}")
        for name in ("up_poles", "down_poles"):
            poles = tuple(getattr(self, name))
            if len(poles) != 2 or not all(isinstance(p, (int, float)) and math.isfinite(p) and p >= 0
                                          for p in poles):
                raise ParameterError(f"{name} must be two time constants of zero or more, not {poles!r}")
            object.__setattr__(self, name, poles)
        for name in ("standing", "reset_width", "pfd_offset", "offset_acquire"):
            value = getattr(self, name)
            if not (isinstance(value, (int, float)) and math.isfinite(value)):
                raise ParameterError(f"{name} must be a finite number, not {value!r}")
        if not (isinstance(self.slow_capacitance, (int, float)) and 0 <= self.slow_capacitance < self.capacitance):
            raise ParameterError(f"slow_capacitance must lie in [0, capacitance), not {self.slow_capacitance!r}")
        if self.reset_width < 0 or self.offset_acquire < 0:
            raise ParameterError("reset_width and offset_acquire cannot be negative")
        curve = [tuple(getattr(self, name)) for name in ("charge_skews", "up_charges", "down_charges")]
        if len(set(map(len, curve))) != 1:
            raise ParameterError("charge_skews, up_charges and down_charges must be of one length")
        for name, values in zip(("charge_skews", "up_charges", "down_charges"), curve):
            numbers = np.array(values, dtype=float) if values else np.zeros(0)
            if not (np.all(np.isfinite(numbers)) and np.all(numbers > 0) and np.all(np.diff(numbers) > 0)):
                raise ParameterError(f"{name} must be positive and rise, not {values!r}")
            object.__setattr__(self, name, tuple(float(value) for value in numbers))
        for block, spectrum in self.noise.items():
            if not isinstance(spectrum, Spectrum):
                raise ParameterError(f"noise of {block} is not a Spectrum")
        if self.pump_noise is not None and not isinstance(self.pump_noise, Spectrum):
            raise ParameterError("pump_noise is not a Spectrum")

    @property
    def period(self):
        return 1.0 / self.fin

    @property
    def cycle_gain(self):
        """a = Kdl Icp / C, the first-order loop's gain per reference cycle."""
        return self.line_gain * 0.5 * (self.icp_up + self.icp_down) / self.capacitance

    def at(self, **changes):
        return replace(self, **changes)

    def to_dict(self):
        result = {}
        for item in fields(self):
            value = getattr(self, item.name)
            if isinstance(value, Spectrum):
                value = value.to_dict()
            elif item.name == "noise":
                value = {block: spectrum.to_dict() for block, spectrum in value.items()}
            elif item.name == "preset_residuals":
                value = {str(band): residual for band, residual in value.items()}
            elif isinstance(value, tuple):
                value = list(value)
            result[item.name] = value
        return result

    @classmethod
    def from_dict(cls, data):
        known = {item.name for item in fields(cls)}
        unknown = set(data) - known
        if unknown:
            raise ParameterError(f"unknown parameters {sorted(unknown)}")
        values = dict(data)
        try:
            if values.get("pump_noise") is not None:
                values["pump_noise"] = Spectrum(**values["pump_noise"])
            if "noise" in values:
                values["noise"] = {block: Spectrum(**spectrum) for block, spectrum in values["noise"].items()}
            if "preset_residuals" in values:
                values["preset_residuals"] = {int(band): float(residual)
                                              for band, residual in values["preset_residuals"].items()}
            for name in ("up_poles", "down_poles", "window", "window_gain", "steps", "charge_skews", "up_charges",
                         "down_charges"):
                if name in values:
                    values[name] = tuple(values[name])
            return cls(**values)
        except TypeError as error:
            raise ParameterError(str(error))
