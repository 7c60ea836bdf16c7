import json
import math
from dataclasses import dataclass
from pathlib import Path

import numpy as np

from rawpi.model.loop import Loop
from rawpi.model.parameters import ParameterError, Parameters

ROOT = Path(__file__).resolve().parents[2]
TABLES = ROOT / "tests" / "cases" / "model"
CORNERS = ("typ", "slow", "fast")
BANDS = 8
REFERENCE_CYCLES = 32      # one logic cycle
RSIL_TC1 = 3100e-6         # 1/K, the kit's rsil
NOMINAL_TEMPERATURE = 27.0
TAPS = 4


# BAND TABLE

@dataclass(frozen=True)
class Curve:
    """Line delay (C0 to S4) against effective vctrl for one band.

    Inside the swept span the cubic fit is used, outside it the fit's end
    value and slope, so a vctrl beyond the sweep still gives a delay that
    rises as vctrl falls.
    """
    fit: tuple
    span: tuple

    def __call__(self, vctrl):
        low, high = self.span
        if vctrl < low:
            return np.polyval(self.fit, low) + (vctrl - low) * np.polyval(np.polyder(self.fit), low)
        if vctrl > high:
            return np.polyval(self.fit, high) + (vctrl - high) * np.polyval(np.polyder(self.fit), high)
        return float(np.polyval(self.fit, vctrl))

    def gain(self, vctrl):
        """-dD/dvctrl (s/V)."""
        return -float(np.polyval(np.polyder(self.fit), float(np.clip(vctrl, *self.span))))


@dataclass(frozen=True)
class Table:
    corner: str
    temperature: float
    vdd: float
    preset: float
    window: tuple
    curves: tuple
    loop: Parameters
    ck_skew: float
    decision: float
    metastable: float
    vmon: dict


def _number(data, key, where, positive=False):
    try:
        value = data[key]
    except (KeyError, TypeError):
        raise ParameterError(f"{where}: no {key}")
    if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value):
        raise ParameterError(f"{where}: {key} is not a number ({value!r})")
    if positive and value <= 0:
        raise ParameterError(f"{where}: {key} must be positive ({value!r})")
    return float(value)


def _curve(entry, index, where):
    where = f"{where} band {index}"
    if not isinstance(entry, dict) or entry.get("band") != index:
        raise ParameterError(f"{where}: bands must be listed 0 to {BANDS - 1} in order")
    try:
        fit = tuple(float(value) for value in entry["fit"])
        span = tuple(float(value) for value in entry["span"])
    except (KeyError, TypeError, ValueError):
        raise ParameterError(f"{where}: unreadable fit or span")
    if len(fit) < 2 or len(span) != 2 or not span[0] < span[1] or not all(map(math.isfinite, fit + span)):
        raise ParameterError(f"{where}: bad fit or span")
    curve = Curve(fit, span)
    grid = np.linspace(*span, 50)
    delays = np.array([curve(v) for v in grid])
    if np.any(delays <= 0) or np.any(np.diff(delays) >= 0):
        raise ParameterError(f"{where}: delay must be positive and fall as vctrl rises")
    return curve


def read_table(path):
    """The band table and block figures of one corner from its JSON file."""
    path = Path(path)
    try:
        data = json.loads(path.read_text())
    except FileNotFoundError:
        raise ParameterError(f"no band table {path}")
    except json.JSONDecodeError as error:
        raise ParameterError(f"{path}: not JSON ({error})")
    where = path.name
    try:
        line, loop, samplers, vmon = data["line"], data["loop"], data["samplers"], data["vmon"]
        bands = line["bands"]
    except (KeyError, TypeError):
        raise ParameterError(f"{where}: needs line (with bands), loop, samplers and vmon")
    if not isinstance(bands, list) or len(bands) != BANDS:
        raise ParameterError(f"{where}: needs {BANDS} bands")
    curves = tuple(_curve(entry, index, where) for index, entry in enumerate(bands))
    window = (_number(line, "window_low", where), _number(line, "window_high", where))
    if not window[0] < window[1]:
        raise ParameterError(f"{where}: empty window")

    poles = {}
    for name in ("up_poles", "down_poles"):
        values = loop.get(name)
        if not isinstance(values, list) or len(values) != 2:
            raise ParameterError(f"{where}: {name} must be two time constants")
        poles[name] = tuple(_number({"tau": value}, "tau", f"{where} {name}") for value in values)
    middle = 0.5 * (window[0] + window[1])
    parameters = Parameters(
        fin=_number(loop, "fin", where, positive=True),
        line_gain=float(np.mean([curve.gain(middle) for curve in curves])),
        fast_fraction=_number(loop, "fast_fraction", where, positive=True),
        slow_time=_number(loop, "slow_time", where, positive=True),
        capacitance=_number(loop, "capacitance", where, positive=True),
        slow_capacitance=_number(loop, "slow_capacitance", where),
        icp_up=_number(loop, "icp_up", where, positive=True),
        icp_down=_number(loop, "icp_down", where, positive=True),
        up_poles=poles["up_poles"], down_poles=poles["down_poles"],
        standing=_number(loop, "standing", where),
        reset_width=_number(loop, "reset_width", where),
        pfd_offset=_number(loop, "pfd_offset", where),
        corner=str(data.get("corner", "")),
    )
    levels = {name: _number(vmon, name, f"{where} vmon", positive=True) for name in ("hi", "lo", "up", "down")}
    if not levels["lo"] < levels["down"] < levels["up"] < levels["hi"]:
        raise ParameterError(f"{where}: vmon levels out of order")
    return Table(
        corner=str(data.get("corner", "")),
        temperature=_number(data, "temperature", where),
        vdd=_number(data, "vdd", where, positive=True),
        preset=_number(line, "preset", where, positive=True),
        window=window,
        curves=curves,
        loop=parameters,
        ck_skew=_number(line, "ck_skew", where),
        decision=_number(samplers, "decision", where),
        metastable=_number(samplers, "metastable", where),
        vmon=levels,
    )


def load_table(corner, folder=TABLES):
    """The band table and block figures of a corner (typ, slow or fast)."""
    if corner not in CORNERS:
        raise ParameterError(f"no corner {corner!r}; the tables hold {', '.join(CORNERS)}")
    return read_table(Path(folder) / f"{corner}.json")


# PLANT

@dataclass(frozen=True)
class Observation:
    samples: tuple             # q1 to q4
    hi: bool
    lo: bool
    up: bool
    down: bool


class Plant:
    """The analog loop as the control logic sees it, one logic cycle a step.

    With preset high vctrl sits at the preset level and the pump is off.
    With cp_en high and preset low the PFD compares once a reference
    cycle. Once enabled, its arm logic waits for a falling feedback edge,
    so the first reference edge after that is paired with the rising
    feedback edge half a period after it. A delay between k and k + 1
    periods therefore settles at k + 1/2 periods. The pairing holds until
    the error passes a whole period (a cycle slip).
    """

    def __init__(self, table, fin=3e9, temperature=27.0, seed=1):
        self.table = table
        self.random = np.random.default_rng(seed)
        self._fin = float(fin)
        self._temperature = float(temperature)
        self._band = 0
        self._pairing = None
        self._build()
        self._state = np.zeros(len(self._loop.names))
        self._state[self._loop.vctrl] = self._state[self._loop.slow] = table.preset

    def _build(self):
        if not (math.isfinite(self._fin) and self._fin > 0):
            raise ParameterError(f"fin must be positive, not {self._fin!r}")
        if not math.isfinite(self._temperature):
            raise ParameterError(f"temperature must be finite, not {self._temperature!r}")
        ratio = self.resistance_ratio
        loop = self.table.loop
        scaled = loop.at(icp_up=loop.icp_up / ratio, icp_down=loop.icp_down / ratio,
                         standing=loop.standing / ratio)
        self._loop = Loop(scaled, 1.0 / self._fin)

    # STATE

    @property
    def resistance_ratio(self):
        """rsil now against rsil where the table was simulated.

        Delays follow the load resistance, and the replica bias makes every
        current, Icp among them, follow its inverse.
        """
        table = self.table
        return ((1 + RSIL_TC1 * (self._temperature - NOMINAL_TEMPERATURE))
                / (1 + RSIL_TC1 * (table.temperature - NOMINAL_TEMPERATURE)))

    @property
    def period(self):
        return 1.0 / self._fin

    @property
    def vctrl(self):
        return float(self._state[self._loop.vctrl])

    @property
    def delay(self):
        loop = self._loop
        fast = self.table.loop.fast_fraction
        slow = self._state[loop.slow]
        effective = slow + fast * (self._state[loop.vctrl] - slow)
        return self.table.curves[self._band](effective) * self.resistance_ratio

    @property
    def phase_error(self):
        """Inverted S4's rise less its C0 rise: the PFD's pairing when
        enabled, else the nearest C0 rise."""
        value = self.delay + self.period / 2
        if self._pairing is not None:
            return value - self._pairing * self.period
        return (value + self.period / 2) % self.period - self.period / 2

    def set_frequency(self, fin):
        self._fin = float(fin)
        self._build()

    def set_temperature(self, celsius):
        self._temperature = float(celsius)
        self._build()

    # ONE LOGIC CYCLE

    def logic_cycle(self, band, preset, cp_en):
        band = int(band)
        if not 0 <= band < BANDS:
            raise ParameterError(f"band {band} outside 0 to {BANDS - 1}")
        self._band = band
        for _ in range(REFERENCE_CYCLES):
            if preset:
                self._preset_cycle()
            elif cp_en:
                self._compare_cycle()
            else:
                self._pairing = None
                self._state = self._loop.transition @ self._state
        return self.observe()

    def _preset_cycle(self):
        loop = self._loop
        level = self.table.preset
        slow = self._state[loop.slow]
        self._state = np.zeros_like(self._state)
        self._state[loop.vctrl] = level
        decay = math.exp(-self.period / self.table.loop.slow_time)
        self._state[loop.slow] = level + (slow - level) * decay
        self._pairing = None

    def _compare_cycle(self):
        period = self.period
        if self._pairing is None:
            self._pairing = max(1, math.ceil(self.delay / period))
        error = self.phase_error
        while error >= period:
            self._pairing += 1
            error -= period
        while error <= -period:
            self._pairing -= 1
            error += period
        self._state = self._loop.cycle(self._state, error + self.table.loop.pfd_offset)
        vctrl = self._loop.vctrl
        self._state[vctrl] = min(max(self._state[vctrl], 0.0), self.table.vdd)

    # SAMPLERS AND MONITOR

    def observe(self):
        table = self.table
        period = self.period
        instant = table.ck_skew + table.decision
        samples = []
        for tap in range(1, TAPS + 1):
            phase = (instant - tap * self.delay / TAPS) % period
            distance = min(phase, abs(phase - period / 2), period - phase)
            if distance < table.metastable / 2:
                samples.append(int(self.random.integers(0, 2)))
            else:
                samples.append(int(phase < period / 2))
        vctrl = self.vctrl
        levels = table.vmon
        return Observation(samples=tuple(samples), hi=vctrl > levels["hi"], lo=vctrl < levels["lo"],
                           up=vctrl > levels["up"], down=vctrl < levels["down"])
