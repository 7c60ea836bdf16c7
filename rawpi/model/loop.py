import numpy as np
from scipy.linalg import expm
from scipy.optimize import brentq

from rawpi.model.parameters import ParameterError

HALF_POWER = 1 / np.sqrt(2)
SCAN_POINTS = 400
LOWEST_SHARE = 1e-7        # of fin, where the bandwidth scan starts


class Loop:
    """The loop between two compares, as a linear state model.

    The PFD samples once a reference cycle. Its UP and DN pulses reach vctrl
    as charge through the two mirror poles of their own path, and vctrl sits
    on the capacitance C together with the pump's standing current. The
    varactors see vctrl through their bias network: a step reaches them at
    once in the share r and the rest follows with tau_slow. The line's delay
    follows the varactor voltage, and the share of C that sits behind the
    network (C_slow) charges with it:

        dvs/dt = (v - vs) / tau_slow
        (C - C_slow) dv/dt = i_up - i_dn + I_standing - C_slow dvs/dt
        D = D_lock - Kdl (r v + (1 - r) vs)

    with v and vs taken from the lock point. Each path's poles form a chain
    di1/dt = (q delta(t) - i1) / tau1, di2/dt = (i1 - i2) / tau2, whose
    output i2 carries exactly the charge q. A zero time constant drops its
    state.
    """

    def __init__(self, parameters, period=None):
        self.parameters = p = parameters
        self.period = period if period is not None else p.period
        if not (self.period > 0):
            raise ParameterError(f"period must be positive, not {self.period!r}")

        names = []
        up = [f"up{index}" for index, tau in enumerate(p.up_poles) if tau > 0]
        down = [f"down{index}" for index, tau in enumerate(p.down_poles) if tau > 0]
        names = up + down + ["vctrl", "slow"]
        self.names = names
        index = {name: position for position, name in enumerate(names)}
        size = len(names)
        a = np.zeros((size, size))
        kick_up = np.zeros(size)
        kick_down = np.zeros(size)
        self.vctrl, self.slow = index["vctrl"], index["slow"]
        fast_capacitance = p.capacitance - p.slow_capacitance

        # PUMP PATHS
        for chain, poles, kick, sign in ((up, p.up_poles, kick_up, 1.0), (down, p.down_poles, kick_down, -1.0)):
            taus = [tau for tau in poles if tau > 0]
            for position, (name, tau) in enumerate(zip(chain, taus)):
                row = index[name]
                a[row, row] = -1 / tau
                if position:
                    a[row, index[chain[position - 1]]] = 1 / tau
            if chain:
                kick[index[chain[0]]] = 1 / taus[0]
                a[self.vctrl, index[chain[-1]]] = sign / fast_capacitance
            else:
                kick[self.vctrl] = sign / fast_capacitance

        # LINE
        a[self.slow, self.vctrl] = 1 / p.slow_time
        a[self.slow, self.slow] = -1 / p.slow_time
        coupling = p.slow_capacitance / (fast_capacitance * p.slow_time)
        a[self.vctrl, self.vctrl] -= coupling
        a[self.vctrl, self.slow] += coupling
        delay = np.zeros(size)
        delay[self.vctrl] = -p.line_gain * p.fast_fraction
        delay[self.slow] = -p.line_gain * (1 - p.fast_fraction)

        # ONE CYCLE
        # The standing current is a constant input, taken through the
        # augmented exponential so that it is exact over the cycle.
        augmented = np.zeros((size + 1, size + 1))
        augmented[:size, :size] = a
        augmented[self.vctrl, size] = 1 / fast_capacitance
        step = expm(augmented * self.period)
        self.a = a
        self.transition = step[:size, :size]
        self.drift = step[:size, size] * p.standing
        self.kick_up = kick_up
        self.kick_down = kick_down
        self.delay_row = delay

    # CHARGE AND ERROR

    def charges(self, error):
        """UP and DN charge of one compare at a PFD reading of error (s).

        The output that fired first is on for |error| longer than the other.
        What both pulses leave at zero error, with the pump's own leakage,
        is the standing current, which flows all cycle. With a measured
        charge curve the charge follows it, and beyond its last point its
        last slope; without one it is Icp times the error.
        """
        p = self.parameters
        if not p.charge_skews:
            return p.icp_up * max(error, 0.0), p.icp_down * max(-error, 0.0)
        return self._along(max(error, 0.0), p.up_charges), self._along(max(-error, 0.0), p.down_charges)

    def _along(self, skew, charges):
        skews = (0.0,) + self.parameters.charge_skews
        values = (0.0,) + charges
        if skew <= skews[-1]:
            return float(np.interp(skew, skews, values))
        return values[-1] + (skew - skews[-1]) * (values[-1] - values[-2]) / (skews[-1] - skews[-2])

    def _inverse(self, charge, charges):
        skews = (0.0,) + self.parameters.charge_skews
        values = (0.0,) + charges
        if charge <= values[-1]:
            return float(np.interp(charge, values, skews))
        return skews[-1] + (charge - values[-1]) * (skews[-1] - skews[-2]) / (values[-1] - values[-2])

    def _slope(self, skew, charges, current):
        if not self.parameters.charge_skews:
            return current
        skews = np.array((0.0,) + self.parameters.charge_skews)
        values = np.array((0.0,) + charges)
        segment = min(int(np.searchsorted(skews, skew, side="right")) - 1, len(skews) - 2)
        return (values[segment + 1] - values[segment]) / (skews[segment + 1] - skews[segment])

    def locked_reading(self):
        """The PFD reading at which a cycle leaves no net charge."""
        p = self.parameters
        excess = p.standing * self.period
        if not p.charge_skews:
            return -excess / p.icp_down if excess >= 0 else -excess / p.icp_up
        if excess >= 0:
            return -self._inverse(excess, p.down_charges)
        return self._inverse(-excess, p.up_charges)

    def locked_error(self):
        """Input skew at lock (s): feedback edge minus reference edge."""
        return self.locked_reading() - self.parameters.pfd_offset

    def locked_state(self):
        """The state at a compare, just before its charge, in lock.

        The integrator leaves (I - A_T) singular along equal shifts of vctrl
        and vs. The least-squares solution is moved along that direction
        until the delay equals the half period plus the locked error.
        """
        up, down = self.charges(self.locked_reading())
        kick = self.kick_up * up + self.kick_down * down
        size = len(self.names)
        system = np.eye(size) - self.transition
        state = np.linalg.lstsq(system, self.transition @ kick + self.drift, rcond=None)[0]
        shift = np.zeros(size)
        shift[self.vctrl] = shift[self.slow] = 1.0
        state += shift * (self.locked_error() - self.delay(state)) / (self.delay_row @ shift)
        return state

    def delay(self, state):
        """Delay deviation from the lock point (s)."""
        return float(self.delay_row @ state)

    def cycle(self, state, reading):
        """State at the next compare after a compare with this PFD reading."""
        up, down = self.charges(reading)
        return self.transition @ (state + self.kick_up * up + self.kick_down * down) + self.drift

    # SMALL SIGNAL

    def kick_per_error(self):
        """State change per second of error at the lock point.

        The lock point's side of the PFD sets which path carries a change of
        error, UP when the locked reading is positive and DN when negative,
        at the charge curve's slope there.
        """
        p = self.parameters
        reading = self.locked_reading()
        up = self.kick_up * self._slope(max(reading, 0.0), p.up_charges, p.icp_up)
        down = -self.kick_down * self._slope(max(-reading, 0.0), p.down_charges, p.icp_down)
        if reading > 0:
            return up
        if reading < 0:
            return down
        return 0.5 * (up + down)

    def open_loop(self, frequencies):
        """P(z) at z = exp(j 2 pi f T): the loop gain from error to delay.

        D(n + k) moves by -p_k per second of error at compare n, and
        P(z) = sum of p_k z**-k over k >= 1.
        """
        kick = self.transition @ self.kick_per_error()
        size = len(self.names)
        values = []
        for frequency in np.atleast_1d(frequencies):
            z = np.exp(2j * np.pi * frequency * self.period)
            values.append(-self.delay_row @ np.linalg.solve(z * np.eye(size) - self.transition, kick))
        return np.array(values)

    def closed_loop(self, frequencies):
        """H = P / (1 + P): the line delay's response to its target."""
        gain = self.open_loop(frequencies)
        return gain / (1 + gain)

    def error_transfer(self, frequencies):
        """1 / (1 + P): the phase error's response to a change of target."""
        return 1 / (1 + self.open_loop(frequencies))

    def bandwidth(self):
        """The first frequency at which |H| falls through -3 dB (Hz)."""
        nyquist = 0.5 / self.period
        grid = np.geomspace(LOWEST_SHARE / self.period, nyquist * 0.999, SCAN_POINTS)
        magnitude = np.abs(self.closed_loop(grid))
        if magnitude[0] < HALF_POWER:
            raise ParameterError("the loop is below -3 dB at the lowest frequency of the scan")
        below = np.nonzero(magnitude < HALF_POWER)[0]
        if not len(below):
            raise ParameterError("the loop stays above -3 dB up to half the input frequency")
        low, high = grid[below[0] - 1], grid[below[0]]
        return brentq(lambda f: abs(self.closed_loop(f)[0]) - HALF_POWER, low, high, xtol=low * 1e-9)


def bandwidth(parameters, fin=None):
    """Closed-loop bandwidth (Hz) of the loop at fin, default the parameters' own."""
    period = None if fin is None else 1.0 / fin
    return Loop(parameters, period).bandwidth()
