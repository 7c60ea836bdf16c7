import numpy as np
from scipy.optimize import brentq, least_squares

from rawpi import lineset, measure

MISSED_EDGE = 0.4          # of a period for one stage: an edge was missed
FIT_ORDER = 3
LEAST_SWEEP_POINTS = 6
POLE_ZERO_TOLERANCE = 0.02     # largest misfit of the varactor network, share of |H|
STEP_TOLERANCE = 0.05          # largest rms misfit of a pump step, share of the step


class FitError(ValueError):
    pass


class NoEdge(FitError):
    """A waveform that should switch did not."""


# LINE SWEEP

def sweep_points(wave, period, start, effective):
    """(effective vctrl, line delay) for every whole rise and fall of the line.

    Each rising C0 edge followed through S1 to S4 is paired with the falling
    one after it, so a slow differential offset cancels. effective is the
    vctrl the varactors see at each time point. A pair in which one stage
    seems to take most of a half period has missed an edge and is dropped.
    """
    t = wave["time"]
    rises = lineset.line_edges(wave, start, "rise")
    falls = lineset.line_edges(wave, start, "fall")
    points = []
    for rise in rises:
        later = falls[falls[:, 0] > rise[0]] if len(falls) else []
        if not len(later):
            break
        fall = later[0]
        if max(np.diff(rise).max(), np.diff(fall).max()) > MISSED_EDGE * period:
            continue
        middle = 0.25 * (rise[0] + rise[-1] + fall[0] + fall[-1])
        window = (t >= middle - period / 2) & (t <= middle + period / 2)
        delay = 0.5 * ((rise[-1] - rise[0]) + (fall[-1] - fall[0]))
        points.append((middle, float(np.mean(effective[window])), delay))
    if len(points) < LEAST_SWEEP_POINTS:
        raise FitError(f"only {len(points)} whole line edges in the sweep")
    return np.array(points)


def lock_point(vctrl, delay, target):
    """vctrl at which the cubic fit of delay reaches target, and -dD/dvctrl there.

    The fit must fall monotonically over the swept span and reach target
    inside it.
    """
    vctrl, delay = np.asarray(vctrl, dtype=float), np.asarray(delay, dtype=float)
    if len(vctrl) < LEAST_SWEEP_POINTS or vctrl.shape != delay.shape:
        raise FitError("too few sweep points")
    fit = np.polyfit(vctrl, delay, FIT_ORDER)
    low, high = vctrl.min(), vctrl.max()
    grid = np.linspace(low, high, 200)
    if np.any(np.diff(np.polyval(fit, grid)) >= 0):
        raise FitError("the line's delay does not fall monotonically as vctrl rises")
    offset = np.polyval(fit, [low, high]) - target
    if offset[0] < 0 or offset[1] > 0:
        raise FitError(f"the sweep from {low:.3f} to {high:.3f} V does not reach {target * 1e12:.2f} ps")
    point = brentq(lambda v: np.polyval(fit, v) - target, low, high, xtol=1e-7)
    return point, gain(fit, point), fit


def gain(fit, vctrl):
    """-dD/dvctrl of a delay fit (s/V)."""
    return -float(np.polyval(np.polyder(fit), vctrl))


# VARACTOR NETWORK AND CAPACITANCE

def pole_zero(frequency, ratio, tolerance=POLE_ZERO_TOLERANCE):
    """Fit H = (1 + j w r tau) / (1 + j w tau) to the varactor voltage per vctrl.

    A step of vctrl reaches the varactors at once in the share r, and the
    rest follows as the bias rppd recharges the coupling node with tau.
    Returns (r, tau). A misfit above tolerance, as a share of |H|, fails.
    """
    frequency = np.asarray(frequency, dtype=float)
    ratio = np.asarray(ratio, dtype=complex)
    if frequency.shape != ratio.shape or len(frequency) < 4 or not np.all(np.isfinite(ratio)):
        raise FitError("need four or more finite points of the varactor transfer")
    w = 2 * np.pi * frequency

    def model(x):
        share, tau = x[0], np.exp(x[1])
        return (1 + 1j * w * share * tau) / (1 + 1j * w * tau)

    def residual(x):
        error = (model(x) - ratio) / np.abs(ratio)
        return np.concatenate([error.real, error.imag])

    guess_share = float(np.clip(abs(ratio[-1]), 0.05, 0.99))
    crossing = frequency[np.argmin(np.abs(np.abs(ratio) - 0.5 * (1 + guess_share)))]
    guess = [guess_share, np.log(1 / (2 * np.pi * crossing))]
    result = least_squares(residual, guess, bounds=([0.0, -40.0], [1.0, -10.0]))
    share, tau = result.x[0], float(np.exp(result.x[1]))
    misfit = np.max(np.abs(model(result.x) - ratio) / np.abs(ratio))
    if misfit > tolerance:
        raise FitError(f"the varactor transfer misses one pole and zero by {100 * misfit:.1f}%")
    if not (0 < share <= 1 and tau > 0):
        raise FitError(f"varactor network fit out of range: share {share}, tau {tau}")
    return float(share), tau


def capacitance(frequency, current):
    """C(f) = Im(I) / (2 pi f) for 1 V of AC driving the node.

    current is the AC current that the source pushes into the node, which
    is minus ngspice's i(source).
    """
    frequency = np.asarray(frequency, dtype=float)
    current = np.asarray(current, dtype=complex)
    values = current.imag / (2 * np.pi * frequency)
    if not np.all(np.isfinite(values)) or np.any(values <= 0):
        raise FitError("the node's AC current is not capacitive")
    return values


# PUMP STEP

def two_pole_step(t, tau1, tau2):
    """Unit step response of two real poles, zero before t = 0."""
    t = np.asarray(t, dtype=float)
    after = np.maximum(t, 0.0)
    if tau1 <= 0 and tau2 <= 0:
        response = np.ones_like(after)
    elif tau1 <= 0 or tau2 <= 0:
        tau = max(tau1, tau2)
        response = 1 - np.exp(-after / tau)
    elif abs(tau1 - tau2) < 1e-6 * max(tau1, tau2):
        tau = 0.5 * (tau1 + tau2)
        response = 1 - (1 + after / tau) * np.exp(-after / tau)
    else:
        response = 1 - (tau1 * np.exp(-after / tau1) - tau2 * np.exp(-after / tau2)) / (tau1 - tau2)
    return np.where(t >= 0, response, 0.0)


def cycle_average(t, y, period, grid_step=None):
    """Running mean of y over one period, on a uniform grid.

    The pump current carries ripple at the reference frequency. Its mean
    over one period removes the ripple of a periodic train exactly.
    """
    t, y = np.asarray(t, dtype=float), np.asarray(y, dtype=float)
    step = grid_step or period / 50
    grid = np.arange(t[0], t[-1], step)
    values = np.interp(grid, t, y)
    width = int(round(period / step))
    if width < 2 or len(grid) <= width:
        raise FitError("the trace is shorter than a period")
    total = np.concatenate([[0.0], np.cumsum(values)])
    mean = (total[width:] - total[:-width]) / width
    return grid[width - 1:] - (width - 1) * step / 2, mean


def fit_steps(t, y, start, stop, edges, period):
    """Fit steps at edges, all of one two-pole shape, to the cycle mean of y.

    Returns (before, sizes, tau1, tau2) with tau1 the larger time constant.
    The model is averaged over a period as the data are, so the averaging
    adds no delay to the poles.
    """
    edges = list(edges)
    times, mean = cycle_average(t, y, period)
    keep = (times >= start) & (times <= stop)
    times, mean = times[keep], mean[keep]
    if len(times) < 20 or not np.any(times < edges[0]) or not np.any(times > edges[-1] + 2 * period):
        raise FitError("the step window holds too little before or after the steps")
    step = period / 50
    fine = np.arange(start - period, stop + period, step)
    width = int(round(period / step))
    count = len(edges)

    def model(x):
        raw = np.full_like(fine, x[0])
        tau1, tau2 = np.exp(x[-2]), np.exp(x[-1])
        for edge, size in zip(edges, x[1:1 + count]):
            raw += size * two_pole_step(fine - edge, tau1, tau2)
        total = np.concatenate([[0.0], np.cumsum(raw)])
        averaged = (total[width:] - total[:-width]) / width
        centre = fine[width - 1:] - (width - 1) * step / 2
        return np.interp(times, centre, averaged)

    before = float(np.mean(mean[times < edges[0]]))
    bounds = list(edges[1:]) + [stop]
    levels = [float(np.mean(mean[(times > bound - period) & (times <= bound)])) for bound in bounds]
    sizes = np.diff([before] + levels)
    scale = float(np.sum(np.abs(sizes)))
    if not scale > 0:
        raise FitError("the pump current did not move at the steps")
    guess = [before, *sizes, np.log(1e-9), np.log(0.3e-9)]
    lower = [-np.inf] * (1 + count) + [-30.0, -30.0]
    upper = [np.inf] * (1 + count) + [-15.0, -15.0]
    result = least_squares(lambda x: (model(x) - mean) / scale, guess, bounds=(lower, upper))
    misfit = float(np.sqrt(np.mean(result.fun ** 2)))
    if misfit > STEP_TOLERANCE:
        raise FitError(f"two poles miss the pump steps by {100 * misfit:.1f}% rms")
    taus = sorted([float(np.exp(result.x[-2])), float(np.exp(result.x[-1]))], reverse=True)
    return float(result.x[0]), [float(size) for size in result.x[1:1 + count]], taus[0], taus[1]


def fit_step(t, y, start, stop, edge, period):
    """One step of fit_steps: (before, size, tau1, tau2)."""
    before, sizes, tau1, tau2 = fit_steps(t, y, start, stop, [edge], period)
    return before, sizes[0], tau1, tau2


# PFD PULSES

def mean_pulse_width(t, v, start, stop, least=3):
    widths = measure.pulse_widths(t, v, 0.0, start, stop)
    if len(widths) < least:
        raise FitError(f"only {len(widths)} pulses between {start:.4g} and {stop:.4g} s")
    return float(np.mean(widths))


# INTERPOLATOR STEPS

def step_table(t, output, reference, changes, period):
    """Output edge at every code against the reference edge before it (s).

    changes holds the time at which each code is applied and, last, the end
    of the run. The last rising output edge of each hold is taken, and the
    table is made continuous across whole periods.
    """
    outputs = measure.crossings(t, output, 0.0, "rise")
    references = measure.crossings(t, reference, 0.0, "rise")
    table = []
    for begin, end in zip(changes[:-1], changes[1:]):
        edges = outputs[(outputs > begin + period) & (outputs < end)]
        if not len(edges):
            raise NoEdge(f"no output edge in the hold from {begin:.4g} s")
        edge = edges[-1]
        before = references[references <= edge]
        if not len(before):
            raise FitError(f"no reference edge before the output edge at {edge:.4g} s")
        table.append(edge - before[-1])
    table = np.unwrap(np.array(table) * 2 * np.pi / period) * period / (2 * np.pi)
    return table - table[0]
