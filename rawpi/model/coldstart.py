import math

from rawpi.model.parameters import ParameterError
from rawpi.model.plant import REFERENCE_CYCLES, Curve, Plant, Table
from rawpi.model.tables import METASTABLE, VMON

SEARCH_STEPS = 3
BAND0_STEPS = 4            # a search that ends at band 0 reads band 0 again
SEARCH_WAIT = 8            # logic cycles after each band change
SEARCH_SAMPLES = 4         # majority of these
LOCK_COUNT = 32            # consecutive logic cycles with t1 to t3 low and no trip
LOCK_TIMEOUT = 256         # logic cycles after release, as the sequencer allows
SETTLED = 1.5e-12          # s of phase error from its final value, as the loop bench's lock tolerance


def cold_start(parameters, fin, curve, preset, temperature=27.0, vdd=2.5, ck_skew=0.0, seed=1):
    """Time from reset to lock (s) and its parts, as the sequencer runs them.

    - Reset and preset last until the offset loops have acquired in their
      fast state, in whole logic cycles.
    - The band search takes three steps of SEARCH_WAIT logic cycles and a
      majority of SEARCH_SAMPLES samples, and a fourth when it ends at band 0.
      The band that it keeps is the one whose curve is given, which the
      block runs chose by the same rule.
    - After release the loop runs from the preset. Lock is declared after
      LOCK_COUNT logic cycles in a row with t1 to t3 low and neither vmon
      trip, and the start is over once lock is declared and the phase error
      has settled.
    """
    logic = REFERENCE_CYCLES / fin
    reset_cycles = max(1, math.ceil(parameters.offset_acquire / logic))
    band = parameters.band
    steps = BAND0_STEPS if band == 0 else SEARCH_STEPS
    search_cycles = steps * (SEARCH_WAIT + SEARCH_SAMPLES)
    table = Table(corner=parameters.corner, temperature=temperature, vdd=vdd, preset=preset,
                  window=parameters.window, curves={band: curve}, loop=parameters, ck_skew=ck_skew,
                  decision=0.0, metastable=METASTABLE, vmon=dict(VMON))
    plant = Plant(table, fin=fin, temperature=temperature, seed=seed)
    for _ in range(reset_cycles + search_cycles):
        plant.logic_cycle(band, preset=True, cp_en=False)

    errors, run, declared = [], 0, None
    for cycle in range(1, LOCK_TIMEOUT + 1):
        observation = plant.logic_cycle(band, preset=False, cp_en=True)
        errors.append(plant.phase_error)
        good = observation.samples[:3] == (0, 0, 0) and not (observation.hi or observation.lo)
        run = run + 1 if good else 0
        if run == LOCK_COUNT and declared is None:
            declared = cycle
    if declared is None:
        raise ParameterError(f"no lock within {LOCK_TIMEOUT} logic cycles of release")
    final = errors[-1]
    unsettled = [index for index, error in enumerate(errors, start=1) if abs(error - final) > SETTLED]
    settled = unsettled[-1] + 1 if unsettled else 1
    if settled > LOCK_TIMEOUT - LOCK_COUNT:
        raise ParameterError("the phase error has not settled well before the lock timeout")
    parts = {
        "reset": reset_cycles * logic,
        "search": search_cycles * logic,
        "settle": settled * logic,
        "lock_count": declared * logic,
    }
    parts["total"] = parts["reset"] + parts["search"] + max(parts["settle"], parts["lock_count"])
    return parts


def curve_of(fit, span):
    return Curve(tuple(float(value) for value in fit), tuple(float(value) for value in span))
