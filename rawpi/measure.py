import re
from pathlib import Path

import numpy as np

EDGES = ("rise", "fall", "both")


# WAVEFORM FILES

def _header_names(line, count):
    """Split a wrdata header into count names.

    ngspice writes each name as " %-15s", so a name may hold spaces (an
    expression such as "v(a) - v(b)") and a name of 15 characters or more
    runs straight into the next field.
    """
    simple = line.split()
    if len(simple) == count:
        return simple

    names = []
    position = 0
    text = line.rstrip("\n")
    while position < len(text) and text[position:].strip():
        if text[position] != " ":
            raise ValueError(f"wrdata header not in ngspice layout: {line.strip()!r}")
        end = text.find(" ", position + 16)
        end = len(text) if end < 0 else end
        names.append(text[position + 1:end].strip())
        position = end
    if len(names) != count or not all(names):
        raise ValueError(f"wrdata header has {len(names)} names for {count} columns; "
                         "give long expressions a short name with let")
    return names


def read_wrdata(path, names=None):
    """Columns of an ngspice wrdata file as {name: array}.

    The file must be written with wr_singlescale and wr_vecnames, so that it
    has one header line and the first column is time. The key "time" always
    holds that column. With names, only time and those vectors are returned,
    keyed as asked and looked up without regard to case. A missing or empty
    file, a row that does not parse, a ragged row, a non-finite value, a time
    column that runs backwards or an absent name raises ValueError.
    """
    path = Path(path)
    if not path.is_file():
        raise ValueError(f"no wrdata file {path}")
    lines = [line for line in path.read_text(errors="replace").splitlines() if line.strip()]
    if len(lines) < 2:
        raise ValueError(f"wrdata file {path} has no data rows")

    rows = []
    for number, line in enumerate(lines[1:], start=2):
        try:
            row = [float(field) for field in line.split()]
        except ValueError:
            raise ValueError(f"{path}:{number}: not a row of numbers: {line.strip()[:80]!r}") from None
        if rows and len(row) != len(rows[0]):
            raise ValueError(f"{path}:{number}: {len(row)} columns, expected {len(rows[0])}")
        rows.append(row)
    data = np.array(rows)
    if not np.all(np.isfinite(data)):
        raise ValueError(f"{path}: non-finite value in the data")

    header = _header_names(lines[0], data.shape[1])
    if header[0].lower() != "time":
        raise ValueError(f"{path}: first column is {header[0]!r}, not time (set wr_singlescale and wr_vecnames)")
    lowered = [name.lower() for name in header]
    if len(set(lowered)) != len(lowered):
        raise ValueError(f"{path}: repeated column names {header} (set wr_singlescale)")
    if np.any(np.diff(data[:, 0]) < 0):
        raise ValueError(f"{path}: time runs backwards")

    columns = {name: data[:, index] for index, name in enumerate(lowered)}
    if names is None:
        result = {name: data[:, index] for index, name in enumerate(header)}
        result["time"] = data[:, 0]
        return result

    result = {"time": data[:, 0]}
    for name in names:
        if name.lower() not in columns:
            raise ValueError(f"{path}: no vector {name!r} among {header[1:]}")
        result[name] = columns[name.lower()]
    return result


# EDGES AND DUTY

def _trace(t, v):
    t = np.asarray(t, dtype=float)
    v = np.asarray(v, dtype=float)
    if t.ndim != 1 or t.shape != v.shape:
        raise ValueError("time and value must be 1-D arrays of the same length")
    if len(t) < 2:
        raise ValueError("need at least two samples")
    if not (np.all(np.isfinite(t)) and np.all(np.isfinite(v))):
        raise ValueError("non-finite sample")
    return t, v


def crossings(t, v, level=0.0, edge="rise"):
    """Times at which v crosses level, interpolated linearly between samples.

    edge is "rise", "fall" or "both". A sample exactly at level counts as low,
    so a rise from a sample at level is placed on that sample.
    """
    if edge not in EDGES:
        raise ValueError(f"edge must be one of {EDGES}, not {edge!r}")
    t, v = _trace(t, v)

    above = v > level
    rising = ~above[:-1] & above[1:]
    falling = above[:-1] & ~above[1:]
    chosen = {"rise": rising, "fall": falling, "both": rising | falling}[edge]

    index = np.nonzero(chosen)[0]
    fraction = (level - v[index]) / (v[index + 1] - v[index])
    return t[index] + fraction * (t[index + 1] - t[index])


def mean_period(t, v, level=0.0, start=None):
    """Mean rise-to-rise period after start. Needs at least two rises."""
    rises = crossings(t, v, level, "rise")
    if start is not None:
        rises = rises[rises >= start]
    if len(rises) < 2:
        raise ValueError(f"need two rising edges for a period, found {len(rises)}")
    return (rises[-1] - rises[0]) / (len(rises) - 1)


def duty_pct(t, v, level=0.0, start=None):
    """High time as a percentage of the period, over whole periods after start.

    A period runs from one rise to the next and must hold exactly one fall.
    Fewer than two whole periods raises ValueError.
    """
    rises = crossings(t, v, level, "rise")
    falls = crossings(t, v, level, "fall")
    if start is not None:
        rises = rises[rises >= start]
    if len(rises) < 3:
        raise ValueError(f"need two whole periods, found {max(len(rises) - 1, 0)}")

    high = []
    for begin, end in zip(rises[:-1], rises[1:]):
        inside = falls[(falls > begin) & (falls < end)]
        if len(inside) != 1:
            raise ValueError(f"{len(inside)} falling edges between rises at {begin:.6g} and {end:.6g}")
        high.append(inside[0] - begin)
    return 100.0 * sum(high) / (rises[-1] - rises[0])


def _between(times, start=None, stop=None):
    keep = np.ones(len(times), dtype=bool)
    if start is not None:
        keep &= times >= start
    if stop is not None:
        keep &= times < stop
    return times[keep]


def one_crossing(t, v, level=0.0, edge="rise", start=None, stop=None):
    """The single crossing of level in [start, stop).

    Suits an edge that must come exactly once, such as an output after one
    input edge, or the trip point of a comparator in a DC sweep (t is then the
    swept value). No crossing or more than one raises ValueError, so a
    comparator that chatters gets no trip point.
    """
    found = _between(crossings(t, v, level, edge), start, stop)
    if len(found) != 1:
        raise ValueError(f"{len(found)} {edge} crossings of {level:.4g}, expected one")
    return found[0]


def edge_delays(t, source, target, edge="rise", level=0.0, start=None,
                target_edge=None, target_level=None, limit=None):
    """Delay from each source crossing after start to the next target crossing.

    The target crossing has the sense target_edge at target_level, which
    default to the source's edge and level. Give the other sense for an
    inverting path. A source crossing after the last target crossing is
    dropped. A delay longer than limit raises ValueError, because the target
    has then missed an edge, and so does finding no pair at all.
    """
    target_edge = edge if target_edge is None else target_edge
    target_level = level if target_level is None else target_level
    inputs = _between(crossings(t, source, level, edge), start)
    outputs = crossings(t, target, target_level, target_edge)
    if len(outputs) == 0:
        raise ValueError(f"no {target_edge} crossing on the target")
    inputs = inputs[inputs < outputs[-1]]
    if len(inputs) == 0:
        raise ValueError(f"no {edge} crossing on the source ahead of a target crossing")

    delays = outputs[np.searchsorted(outputs, inputs, side="right")] - inputs
    if limit is not None and np.any(delays > limit):
        raise ValueError(f"{edge} delays {delays} exceed {limit:.4g}, so an edge was missed")
    return delays


def mean_skew(t, reference, target, start=None):
    """Mean time from each rising reference crossing after start to the nearest
    rising target crossing, either side."""
    references = crossings(t, reference, 0.0, "rise")
    if start is not None:
        references = references[references > start]
    targets = crossings(t, target, 0.0, "rise")
    if len(references) == 0 or len(targets) == 0:
        raise ValueError("no reference or target edges for the skew")
    nearest = targets[np.argmin(np.abs(targets[None, :] - references[:, None]), axis=1)]
    return float(np.mean(nearest - references))


def crossing_slope(t, v, span, level=0.0, start=None, stop=None, least=2):
    """Mean magnitude of dv/dt at the crossings of level in [start, stop).

    Each slope is the difference of v at span either side of a crossing,
    rising and falling crossings alike. A crossing within span of either end
    of the trace is left out. Fewer than least crossings raises ValueError.
    """
    t, v = _trace(t, v)
    if not span > 0:
        raise ValueError("span must be positive")
    times = _between(crossings(t, v, level, "both"), start, stop)
    times = times[(times - span >= t[0]) & (times + span <= t[-1])]
    if len(times) < max(least, 1):
        raise ValueError(f"{len(times)} crossings for the slope, need {least}")
    after = np.interp(times + span, t, v)
    before = np.interp(times - span, t, v)
    return np.mean(np.abs(after - before)) / (2 * span)


def pulse_widths(t, v, level=0.0, start=None, stop=None):
    """Widths of the high pulses that rise in [start, stop) and fall before stop.

    A pulse still high at stop is left out, because the window would cut it
    short. The result may be empty.
    """
    rises = _between(crossings(t, v, level, "rise"), start, stop)
    falls = crossings(t, v, level, "fall")
    widths = []
    for rise in rises:
        later = falls[falls > rise]
        if len(later) and (stop is None or later[0] < stop):
            widths.append(later[0] - rise)
    return np.array(widths)


# TAPS AND INTERPOLATOR

def tap_spacing(tap_times, period):
    """Spacings t1->t2 ... t7->t8, t8->t1(next period) and the worst error.

    tap_times are rise times of t1 to t8 in tap order, t1 first. Each may come
    from any period, because it is moved by whole periods to the place nearest
    its ideal position after t1. The worst error is the spacing error (against
    period / 8) of largest magnitude, with its sign. A limit given as a maximum
    must be checked against its magnitude.
    """
    times = np.asarray(tap_times, dtype=float)
    if times.shape != (8,) or not np.all(np.isfinite(times)):
        raise ValueError("need eight finite tap times, t1 first")
    if not period > 0:
        raise ValueError("period must be positive")

    ideal = np.arange(8) * period / 8
    offset = times - times[0]
    offset -= np.round((offset - ideal) / period) * period
    spacings = np.diff(np.append(offset, period))
    errors = spacings - period / 8
    return spacings, errors[np.argmax(np.abs(errors))]


def unwrap_delays(times, period):
    """Move each code's delay by whole periods so that no step between successive codes exceeds half a period."""
    times = np.asarray(times, dtype=float)
    if times.ndim != 1 or len(times) < 2 or not np.all(np.isfinite(times)):
        raise ValueError("need at least two finite delays")
    if not period > 0:
        raise ValueError("period must be positive")

    delays = times.copy()
    for code in range(1, len(delays)):
        step = delays[code] - delays[code - 1]
        delays[code] -= np.round(step / period) * period
    return delays


def _delays(delays, least=3):
    delays = np.asarray(delays, dtype=float)
    if delays.ndim != 1 or len(delays) < least or not np.all(np.isfinite(delays)):
        raise ValueError(f"need at least {least} finite delays")
    return delays


def interval_inl(delays, steps=16):
    """Worst signed INL within a tap interval.

    delays are the unwrapped output delays for codes 0 to 128, the last one
    being code 0 a period later. In each interval of steps codes the ideal is
    the straight line between the measured delays at its two end codes. The
    deviation of largest magnitude over all intervals is returned with its
    sign, so a maximum limit must be checked against its magnitude.
    """
    delays = _delays(delays)
    if steps < 2 or (len(delays) - 1) % steps:
        raise ValueError(f"{len(delays)} delays do not make whole intervals of {steps} codes")

    deviations = []
    for first in range(0, len(delays) - 1, steps):
        segment = delays[first:first + steps + 1]
        line = np.linspace(segment[0], segment[-1], steps + 1)
        deviations.append(segment - line)
    deviations = np.concatenate(deviations)
    return deviations[np.argmax(np.abs(deviations))]


def phase_inl(delays, period, closed=True):
    """Phase INL over all codes against an even grid, as a magnitude.

    The grid step is period / codes. With closed (the default, as for
    interval_inl) the last delay is code 0 a period later, so there are
    len(delays) - 1 codes. The grid offset is the one that minimises the
    worst deviation.
    """
    delays = _delays(delays)
    if not period > 0:
        raise ValueError("period must be positive")

    codes = len(delays) - 1 if closed else len(delays)
    deviations = delays - np.arange(len(delays)) * period / codes
    return (deviations.max() - deviations.min()) / 2


def monotonic(delays):
    """1 when every code moves the output later than the code before, else 0."""
    delays = _delays(delays, least=2)
    return int(np.all(np.diff(delays) > 0))


def worst(values, target):
    """The value farthest from target, the first one on a tie."""
    values = np.asarray(values, dtype=float).ravel()
    if len(values) == 0 or not np.all(np.isfinite(values)):
        raise ValueError("need finite values")
    return values[np.argmax(np.abs(values - target))]


# POWER

def average_power_mw(t, currents_and_voltages, start=None, stop=None):
    """Mean power in mW that the supplies deliver over [start, stop].

    currents_and_voltages is a list of (current, voltage) pairs, the current
    being the branch current of a supply source (i(vdd)) and the voltage a
    number or a vector. ngspice takes a source current as flowing into its
    positive terminal, so a source that delivers power has a negative current
    and the sign is turned here. The mean is a trapezoidal time average.
    """
    t = np.asarray(t, dtype=float)
    window = np.ones(len(t), dtype=bool)
    if start is not None:
        window &= t >= start
    if stop is not None:
        window &= t <= stop
    if window.sum() < 2:
        raise ValueError("fewer than two samples in the power window")
    if not currents_and_voltages:
        raise ValueError("no supplies given")

    power = np.zeros(window.sum())
    for current, voltage in currents_and_voltages:
        current = np.asarray(current, dtype=float)
        if current.shape != t.shape:
            raise ValueError("supply current and time differ in length")
        voltage = np.broadcast_to(np.asarray(voltage, dtype=float), t.shape)
        power -= (current * voltage)[window]
    if not np.all(np.isfinite(power)):
        raise ValueError("non-finite supply current or voltage")

    times = t[window]
    if times[-1] <= times[0]:
        raise ValueError("power window has no length")
    energy = np.sum((power[1:] + power[:-1]) / 2 * np.diff(times))
    return 1e3 * energy / (times[-1] - times[0])


# SAMPLES

def value_at(x, v, where):
    """v interpolated at where, which must lie within the samples of x."""
    x, v = _trace(x, v)
    if not x[0] <= where <= x[-1]:
        raise ValueError(f"{where:.4g} lies outside the samples, {x[0]:.4g} to {x[-1]:.4g}")
    return float(np.interp(where, x, v))


def time_average(t, v):
    """Trapezoidal time average of v over the whole trace."""
    t, v = _trace(t, v)
    if t[-1] <= t[0]:
        raise ValueError("trace has no length")
    return np.sum((v[1:] + v[:-1]) / 2 * np.diff(t)) / (t[-1] - t[0])


# LOGS

_TOTAL_CPU = re.compile(r"Total CPU time(?: \(seconds\))?\s*[:=]\s*([0-9.eE+-]+)")
_LAST_CALL = re.compile(r"CPU time since last call(?: \(seconds\))?\s*[:=]\s*([0-9.eE+-]+)")
_ELAPSED = re.compile(r"Total elapsed time \(seconds\)\s*=\s*([0-9.eE+-]+)")


def cpu_seconds(log_text, elapsed_ok=False):
    """CPU seconds of an ngspice run, read from its log.

    The last "Total CPU time" line is taken, or else the sum of the "CPU time
    since last call" lines. The ngspice 45 build installed here prints neither
    and gives only "Total elapsed time (seconds)", which is wall time. With
    elapsed_ok that is taken instead, which for a run on one thread is an upper
    bound on its CPU time. Nothing found raises ValueError.
    """
    total = _TOTAL_CPU.findall(log_text)
    if total:
        return float(total[-1])
    calls = _LAST_CALL.findall(log_text)
    if calls:
        return sum(map(float, calls))
    if elapsed_ok:
        elapsed = _ELAPSED.findall(log_text)
        if elapsed:
            return float(elapsed[-1])
    raise ValueError("no CPU time in the ngspice log (add rusage to the control block)")


def logged_figure(log_text, name):
    """The one value that a deck printed as "name = number" in its log.

    No such line, more than one, or a value that is not a finite number
    raises ValueError. ngspice keeps the old value of a failed measure, so a
    deck that prints a figure once is read here exactly once.
    """
    found = re.findall(rf"^{re.escape(name)} = (\S+)\s*$", log_text, re.MULTILINE)
    if len(found) != 1:
        raise ValueError(f"expected one {name} line in the log, found {len(found)}")
    try:
        value = float(found[0])
    except ValueError:
        raise ValueError(f"{name} = {found[0]!r} is not a number") from None
    if not np.isfinite(value):
        raise ValueError(f"{name} = {found[0]} is not finite")
    return value


# LOCK

def lock_settled(times, errors, tolerance, hold):
    """True when the phase error has settled and held over the last hold samples.

    Settled means both of these hold for the last hold samples:
    - every sample lies within tolerance of their mean;
    - a least-squares line through them moves by no more than tolerance over
      the window, so a slow drift that still fits the band is not called lock.
    Fewer than hold samples, or hold under 3, raises ValueError.
    """
    times = np.asarray(times, dtype=float)
    errors = np.asarray(errors, dtype=float)
    if times.shape != errors.shape or times.ndim != 1:
        raise ValueError("times and errors must be 1-D arrays of the same length")
    if hold < 3:
        raise ValueError("hold must be at least 3 samples")
    if len(errors) < hold:
        raise ValueError(f"{len(errors)} samples, need at least {hold}")
    if not tolerance > 0:
        raise ValueError("tolerance must be positive")

    last_times = times[-hold:]
    last = errors[-hold:]
    if not (np.all(np.isfinite(last)) and np.all(np.isfinite(last_times))):
        raise ValueError("non-finite sample in the hold window")
    span = last_times[-1] - last_times[0]
    if span <= 0:
        raise ValueError("hold window has no length")

    inside = np.all(np.abs(last - last.mean()) <= tolerance)
    slope = np.polyfit(last_times - last_times[0], last, 1)[0]
    return bool(inside and abs(slope) * span <= tolerance)


def settling_time(times, errors, tolerance, final):
    """The first time after which every sample stays within tolerance of final."""
    times = np.asarray(times, dtype=float)
    errors = np.asarray(errors, dtype=float)
    if times.shape != errors.shape or times.ndim != 1 or len(times) == 0:
        raise ValueError("times and errors must be 1-D arrays of the same length")
    outside = np.nonzero(~(np.abs(errors - final) <= tolerance))[0]
    if len(outside) == 0:
        return times[0]
    if outside[-1] == len(errors) - 1:
        raise ValueError("the last sample is outside tolerance, so the series has not settled")
    return times[outside[-1] + 1]


def phase_errors(reference, edges):
    """Each edge's time less the nearest reference edge, as (edges, errors).

    Both inputs are sorted edge times. An edge before the first reference edge
    or after the last is dropped, since its nearest neighbour may be missing.
    """
    reference = np.asarray(reference, dtype=float)
    edges = np.asarray(edges, dtype=float)
    if reference.ndim != 1 or edges.ndim != 1 or len(reference) < 2:
        raise ValueError("need at least two reference edges and a 1-D edge list")
    if np.any(np.diff(reference) <= 0) or np.any(np.diff(edges) <= 0):
        raise ValueError("edge times must rise")

    inside = edges[(edges >= reference[0]) & (edges <= reference[-1])]
    if len(inside) == 0:
        raise ValueError("no edge falls within the reference edges")
    after = np.clip(np.searchsorted(reference, inside), 1, len(reference) - 1)
    before = after - 1
    nearer = np.where(inside - reference[before] < reference[after] - inside, before, after)
    return inside, inside - reference[nearer]
