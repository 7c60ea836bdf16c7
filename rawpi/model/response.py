import numpy as np

from rawpi.model.loop import Loop
from rawpi.model.parameters import ParameterError


def locked_error(parameters, fin):
    """Phase error in lock (s): inverted S4's rise less C0's rise."""
    return Loop(parameters, 1.0 / fin).locked_error()


def frequency_step(parameters, fin, fraction, times):
    """Phase error (s) at times (s) after a phase-continuous step of fin by fraction.

    The loop starts locked at fin. The step comes at a C0 rise at time 0,
    so the compare at 0 still reads the locked error and compare n reads
    D - T'/2 at n T', with T' the new period. A DLL carries no phase
    memory of the input, so the step is a step of the half-period target.
    Between compares the error is interpolated linearly, and before the
    step it is the locked error.
    """
    times = np.asarray(times, dtype=float)
    if not np.all(np.isfinite(times)):
        raise ParameterError("times must be finite")
    if not (np.isfinite(fin) and fin > 0 and np.isfinite(fraction) and fraction > -1):
        raise ParameterError(f"no frequency step of {fin!r} Hz by {fraction!r}")

    before = Loop(parameters, 1.0 / fin)
    state = before.locked_state()
    locked = before.locked_error()
    after = Loop(parameters, 1.0 / (fin * (1 + fraction)))
    shift = 0.5 * (before.period - after.period)

    cycles = int(np.ceil(max(times.max(initial=0.0), 0.0) / after.period)) + 1
    errors = [locked]
    state = after.cycle(state, locked + parameters.pfd_offset)
    for _ in range(cycles):
        error = before.delay(state) + shift
        errors.append(error)
        state = after.cycle(state, error + parameters.pfd_offset)
    compares = np.arange(len(errors)) * after.period
    return np.interp(times, compares, np.array(errors), left=locked)
