import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from rawpi import measure  # noqa: E402

WAVES = ["ck", "data", "slave1", "slave2", "q1", "q2", "idut", "idutl"]
READ_AT = 0.45           # slave read this far into the period after the clock edge
LOGIC_MARGIN = 0.1       # q must sit within this share of vddl of a rail


def sweep(t, clock, data, slave, start):
    """Skew and decision for every clock rise after start.

    The skew is the nearest data crossing (either sense) minus the clock rise,
    and the decision is the sign of the slave output READ_AT of a period later.
    """
    period = measure.mean_period(t, clock, 0.0, start=start)
    rises = measure.crossings(t, clock, 0.0, "rise")
    rises = rises[(rises >= start) & (rises + READ_AT * period <= t[-1])]
    edges = measure.crossings(t, data, 0.0, "both")
    if len(rises) < 3 or len(edges) < 3:
        raise ValueError(f"{len(rises)} clock rises and {len(edges)} data edges after {start:.3g} s")

    nearest = edges[np.argmin(np.abs(edges[None, :] - rises[:, None]), axis=1)]
    decisions = np.interp(rises + READ_AT * period, t, slave) > 0
    return rises, nearest - rises, decisions


def decision_flip(skews, decisions):
    """Skew at which the decision flips, halfway between the two cycles either side.

    The sweep must hold exactly one change of decision, so a sampler that
    never flips, flips back or chatters near the edge raises ValueError.
    Returns the offset and the index of the first cycle with the new decision.
    """
    skews = np.asarray(skews, dtype=float)
    decisions = np.asarray(decisions, dtype=bool)
    if skews.shape != decisions.shape or skews.ndim != 1 or len(skews) < 2:
        raise ValueError("need matching 1-D skews and decisions, two at least")
    if np.any(np.diff(skews) <= 0):
        raise ValueError("skews must rise through the sweep")
    changes = np.nonzero(decisions[1:] != decisions[:-1])[0]
    if len(changes) != 1:
        raise ValueError(f"{len(changes)} decision changes in the sweep, expected one")
    first = changes[0] + 1
    return (skews[first - 1] + skews[first]) / 2, first


def clock_to_q(t, q, edge_time, vddl, rising):
    """Time from edge_time to q crossing vddl/2 in the given sense.

    q must rest at the old rail at edge_time and reach the new rail by the end.
    """
    old, new = (0.0, vddl) if rising else (vddl, 0.0)
    margin = LOGIC_MARGIN * vddl
    if abs(np.interp(edge_time, t, q) - old) > margin:
        raise ValueError(f"q is not at {old} V before the flip")
    if abs(q[-1] - new) > margin:
        raise ValueError(f"q does not reach {new} V after the flip")
    crossings = measure.crossings(t, q, vddl / 2, "rise" if rising else "fall")
    crossings = crossings[crossings > edge_time]
    if len(crossings) != 1:
        raise ValueError(f"{len(crossings)} q crossings after the flip, expected one")
    return crossings[0] - edge_time


def figures(wave, vdd, vddl, start):
    """Decision offsets, clock-to-q and power of xdut1 from the waveforms after start."""
    t = wave["time"]

    # DECISIONS
    # xdut1 sees the data rise through the clock edge and xdut2 sees it fall.
    offsets, delays = [], []
    for slave, q, rising in (("slave1", "q1", False), ("slave2", "q2", True)):
        rises, skews, decisions = sweep(t, wave["ck"], wave["data"], wave[slave], start)
        if decisions[0] == rising:
            raise ValueError(f"{slave} starts at the wrong decision")
        offset, first = decision_flip(skews, decisions)
        offsets.append(offset)
        delays.append(clock_to_q(t, wave[q], rises[first], vddl, rising))

    # POWER
    window = t >= start
    power = measure.average_power_mw(t, [(wave["idut"], vdd), (wave["idutl"], vddl)],
                                     t[window][0], t[-1])

    return {
        "offset_ps": measure.worst(offsets, 0.0) * 1e12,
        "offset_rise_ps": offsets[0] * 1e12,
        "offset_fall_ps": offsets[1] * 1e12,
        "clk_to_q_ns": max(delays) * 1e9,
        "power_mw": power,
    }
