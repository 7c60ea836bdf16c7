"""Cases closed around the phase-domain plant: search, lock, tracking, loss and failure."""
import cocotb

from harness import CONTROL, STATUS, Checks, Harness

BANDS = 8
PROBE_CYCLES = 4             # logic cycles at the preset before a probe plant's delay is read
SEARCH_CYCLES = 2 + 4 * 12   # reset release and four probe steps
LOCK_WAIT = 256
ATTEMPT_CYCLES = SEARCH_CYCLES + LOCK_WAIT
LOCK_BOUND = ATTEMPT_CYCLES + 4
HOLD = 256                   # cycles that lock must then hold
PHASE_TOLERANCE = 0.02       # of a period, for the phase error once locked
FORCE_BOUND = 64             # cycles from a forced band to search failed
PARK_HOLD = 300


def model():
    from rawpi.model import plant
    return plant


# REFERENCE FROM THE PLANT

def preset_probe(table, fin, temperature=27.0):
    """[(delay at the preset, samples)] of every band, from a plant of its own."""
    probe = model().Plant(table, fin=fin, temperature=temperature, seed=99)
    result = []
    for band in range(BANDS):
        for _ in range(PROBE_CYCLES):
            observation = probe.logic_cycle(band, 1, 0)
        result.append((probe.delay, tuple(observation.samples)))
    return result


def search_band(probe, fin):
    """The highest band whose delay at the preset is below half a period, or None."""
    short = [band for band, (delay, _) in enumerate(probe) if delay < 0.5 / fin]
    return max(short) if short else None


def t4_alone_band(probe):
    """The band that a binary search would keep if a probe read t4 alone."""
    result = 0
    for bit in (4, 2, 1):
        if probe[result | bit][1][3] == 0:
            result |= bit
    return result


class PlantCase:
    """rawpi_ctrl closed around one plant, with a record of every cycle."""

    def __init__(self, dut, name, corner, fin, temperature=27.0, seed=1):
        self.checks = Checks(dut, name)
        self.corner = corner
        self.fin = fin
        self.table = model().load_table(corner)
        self.plant = model().Plant(self.table, fin=fin, temperature=temperature, seed=seed)
        self.harness = Harness(dut, self.plant)
        self.harness.watchers.append(self.watch)
        self.releases = []           # (cycle, band) at each rise of cp_en
        self.lock_drops = 0
        self.previous = None
        self.trips = 0               # cycles with a vmon trip flag while locked
        self.harmonic = 0            # cycles with t2 high while cp_en is high

    def watch(self, out):
        before = self.previous
        if out.cp_en and (before is None or not before.cp_en):
            self.releases.append((self.harness.cycles, out.band))
        if before is not None and before.locked and not out.locked:
            self.lock_drops += 1
        observation = self.harness.observation
        if observation is not None and out.locked and (observation.hi or observation.lo):
            self.trips += 1
        if observation is not None and out.cp_en and observation.samples[1]:
            self.harmonic += 1
        self.previous = out

    @property
    def period(self):
        return 1.0 / self.fin

    async def start(self):
        await self.harness.start()

    async def run(self, count):
        return await self.harness.run(count)

    async def until(self, condition, limit):
        return await self.harness.run_until(condition, limit)

    def status(self):
        return self.harness.last.status

    def expect(self, condition, message):
        return self.checks.expect(condition, message)

    async def expect_lock(self, limit, what):
        taken = await self.until(lambda out: out.locked, limit)
        self.expect(taken is not None, f"{what}: no lock within {limit} cycles")
        return taken

    async def expect_hold(self, cycles, what):
        """Lock held for cycles with no lock lost, no failure and the line at half a period."""
        drops = self.lock_drops
        await self.run(cycles)
        locked, lost, failed, _ = self.status()
        self.expect(self.lock_drops == drops and locked, f"{what}: lock not held for {cycles} cycles")
        self.expect(not lost and not failed, f"{what}: status shows lock lost {lost}, search failed {failed}")
        error = self.plant.phase_error
        self.expect(abs(error) < PHASE_TOLERANCE * self.period,
                    f"{what}: phase error {error * 1e12:.2f} ps once locked")

    def finish(self):
        self.checks.figures.update({"releases": self.releases, "lock_drops": self.lock_drops,
                                    "vctrl": self.plant.vctrl, "phase_error_ps": self.plant.phase_error * 1e12})
        self.checks.finish()


# COLD START

async def cold_start(dut, corner, fin, name=None):
    name = name or f"cold_start_{corner}_{fin / 1e9:.1f}ghz"
    case = PlantCase(dut, name, corner, fin)
    probe = preset_probe(case.table, fin)
    expected = search_band(probe, fin)
    case.checks.figures["preset_delays_ps"] = [round(delay * 1e12, 2) for delay, _ in probe]
    case.expect(expected is not None, "some band is short at the preset")

    await case.start()
    taken = await case.expect_lock(LOCK_BOUND, "cold start")
    case.expect([band for _, band in case.releases] == [expected],
                f"released in bands {case.releases}, the search rule gives {expected}")
    if taken is not None:
        case.checks.figures["lock_cycles"] = taken
        case.checks.figures["cold_start_us"] = taken * 32 / fin * 1e6
        await case.expect_hold(HOLD, "cold start")
        case.expect(case.harmonic == 0, f"t2 read high in {case.harmonic} cycles with the loop closed")
    return case, probe, expected


@cocotb.test()
async def cold_start_typ_2ghz(dut):
    (await cold_start(dut, "typ", 2.0e9))[0].finish()


@cocotb.test()
async def cold_start_typ_3ghz(dut):
    (await cold_start(dut, "typ", 3.0e9))[0].finish()


@cocotb.test()
async def cold_start_slow_2ghz(dut):
    (await cold_start(dut, "slow", 2.0e9))[0].finish()


@cocotb.test()
async def cold_start_slow_3ghz(dut):
    (await cold_start(dut, "slow", 3.0e9))[0].finish()


@cocotb.test()
async def cold_start_fast_2ghz(dut):
    (await cold_start(dut, "fast", 2.0e9))[0].finish()


@cocotb.test()
async def cold_start_fast_3ghz(dut):
    (await cold_start(dut, "fast", 3.0e9))[0].finish()


@cocotb.test()
async def aliased_probe_slow(dut):
    """Design review R1: slow corner from reset at 2.7 GHz, where a long band aliases on t4."""
    case, probe, expected = await cold_start(dut, "slow", 2.7e9, name="aliased_probe_slow")
    aliased = t4_alone_band(probe)
    case.checks.figures["t4_alone_band"] = aliased
    case.expect(aliased != expected, f"a t4-alone probe would also keep band {expected}, so nothing aliases")
    case.finish()


# LOCK AT A BAND EDGE

@cocotb.test()
async def band_edge_lock(dut):
    """Design review R3: half a period 1% above a band's delay at the preset, so lock sits at the
    short end of the band, vmon asks for a shorter band and the logic steps one band in lock."""
    table = model().load_table("typ")
    probe = preset_probe(table, 3.0e9)
    edges = [(0.5 / (delay * 1.01), band) for band, (delay, _) in enumerate(probe) if band > 0]
    candidates = sorted((abs(fin - 2.5e9), fin, band) for fin, band in edges if 2.0e9 <= fin <= 3.0e9)
    _, fin, band = candidates[0] if candidates else (None, 2.5e9, None)
    case = PlantCase(dut, "band_edge_lock", "typ", fin)
    if not case.expect(band is not None, "a band edge between 2 and 3 GHz"):
        case.finish()
        return
    case.checks.figures.update({"fin_ghz": fin / 1e9, "edge_band": band})

    await case.start()
    taken = await case.expect_lock(LOCK_BOUND, "band edge")
    case.expect([released for _, released in case.releases] == [band],
                f"released in {case.releases}, expected band {band}")
    if taken is not None:
        case.expect(case.harness.observation.up, f"vmon up not asserted at lock (vctrl {case.plant.vctrl:.3f} V)")
        stepped = await case.until(lambda out: out.band == band - 1, 32)
        case.expect(stepped is not None, f"no step to band {band - 1} in lock")
        await case.expect_hold(HOLD, "band edge")
        observation = case.harness.observation
        case.expect(not observation.up and not observation.down,
                    f"vctrl {case.plant.vctrl:.3f} V outside the window after the step")
        case.expect(case.trips == 0, f"vmon tripped in {case.trips} cycles in lock")
    case.finish()


# LOSS OF LOCK

async def frequency_step(dut, name):
    case = PlantCase(dut, name, "typ", 2.0e9)
    probe = preset_probe(case.table, 3.0e9)
    expected = search_band(probe, 3.0e9)
    await case.start()
    taken = await case.expect_lock(LOCK_BOUND, "lock at 2 GHz")
    if taken is None:
        return case
    await case.run(64)

    case.plant.set_frequency(3.0e9)
    case.fin = 3.0e9
    lost = await case.until(lambda out: out.status[1], 64)
    case.expect(lost is not None, "lock lost not flagged after the step to 3 GHz")
    relocked = await case.expect_lock(LOCK_BOUND, "relock at 3 GHz")
    if relocked is not None:
        case.checks.figures["relock_cycles"] = relocked
        case.expect(case.releases[-1][1] == expected,
                    f"relocked in band {case.releases[-1][1]}, the search rule gives {expected}")
    return case


@cocotb.test()
async def loss_and_relock(dut):
    """A phase-continuous step from 2 to 3 GHz while locked: lock lost, then a new search and lock."""
    case = await frequency_step(dut, "loss_and_relock")
    await case.run(HOLD)
    locked, _, failed, _ = case.status()
    case.expect(locked and not failed, "locked at 3 GHz after the relock")
    case.finish()


@cocotb.test()
async def lock_lost_held(dut):
    """Design review S5: with reg_addr held at 2 the lock lost flag stays visible until written with 1."""
    # The harness holds reg_addr at 2 from reset, writes included.
    case = await frequency_step(dut, "lock_lost_held")
    await case.run(HOLD)
    case.expect(case.status()[1] == 1, "lock lost cleared while only read")
    case.harness.write(STATUS, 0x02)
    await case.harness.settle_writes()
    await case.run(2)
    case.expect(case.status()[1] == 0, "lock lost not cleared by writing 1")
    case.expect(case.status()[0] == 1, "lock dropped by clearing lock lost")
    case.finish()


# FORCED BANDS

async def forced_failure(dut, name, corner, fin, pick):
    """Lock, force the band that pick chooses from the preset probe, and expect search failed."""
    case = PlantCase(dut, name, corner, fin)
    probe = preset_probe(case.table, fin)
    forced = pick(probe, 1.0 / fin)
    case.checks.figures["preset_delays_ps"] = [round(delay * 1e12, 2) for delay, _ in probe]
    if not case.expect(forced is not None, "a band for the case exists at this corner and frequency"):
        return case, None
    case.checks.figures["forced_band"] = forced

    await case.start()
    await case.expect_lock(LOCK_BOUND, "lock before the force")
    case.harness.write(CONTROL, 0x02 | forced << 2)
    start = case.harness.cycles
    failed = await case.until(lambda out: out.status[2], FORCE_BOUND)
    case.expect(failed is not None, f"search failed not set within {FORCE_BOUND} cycles of forcing band {forced}")
    if failed is not None:
        case.checks.figures["fail_cycles"] = case.harness.cycles - start
    out = case.harness.last
    case.expect(out.band == forced, f"band {out.band} in use, forced {forced}")

    # parked: no retry, no lock
    releases = len(case.releases)
    await case.run(PARK_HOLD)
    out = case.harness.last
    case.expect(out.preset and not out.cp_en and not out.locked and out.status[2],
                "not parked with the line at the preset")
    case.expect(len(case.releases) == releases, "released again while parked")

    # a restart without the force finds the band again
    case.harness.write(CONTROL, 0x20)
    await case.expect_lock(LOCK_BOUND, "lock after the restart")
    case.expect(case.status()[2] == 0, "search failed not cleared by the restart")
    return case, forced


@cocotb.test()
async def forced_unreachable(dut):
    """Design review R8: a forced band whose delay at the preset lies between half and one period."""
    def pick(probe, period):
        long = [band for band, (delay, _) in enumerate(probe) if period / 2 < delay < period]
        return min(long) if long else None

    case, _ = await forced_failure(dut, "forced_unreachable", "typ", 3.0e9, pick)
    case.finish()


@cocotb.test()
async def forced_harmonic(dut):
    """Design review R8: a forced band longer than one period at the preset, which the loop
    pulls to 1.5 periods with t2 sampled high."""
    def pick(probe, period):
        harmonic = [band for band, (delay, _) in enumerate(probe) if period < delay < 1.5 * period]
        return min(harmonic) if harmonic else None

    case, forced = await forced_failure(dut, "forced_harmonic", "slow", 3.0e9, pick)
    if forced is not None:
        case.expect(case.harmonic > 0, "t2 never read high with the forced band")
    case.finish()


# INPUT OUT OF RANGE

@cocotb.test()
async def out_of_range_low(dut):
    """1.5 GHz at the fast corner, beyond the longest band: four attempts fail, then search failed."""
    case = PlantCase(dut, "out_of_range_low", "fast", 1.5e9)
    probe = preset_probe(case.table, case.fin)
    case.checks.figures["preset_delays_ps"] = [round(delay * 1e12, 2) for delay, _ in probe]
    await case.start()
    bound = 4 * (ATTEMPT_CYCLES + 2)
    failed = await case.until(lambda out: out.status[2], bound)
    case.expect(failed is not None, f"search failed not set within {bound} cycles")
    case.expect(len(case.releases) == 4, f"{len(case.releases)} releases, four attempts expected")
    case.expect(case.lock_drops == 0 and not case.harness.last.locked, "lock declared out of range")
    await case.run(PARK_HOLD)
    case.expect(len(case.releases) == 4 and case.harness.last.status[2], "not parked after four attempts")
    case.finish()


@cocotb.test()
async def out_of_range_high(dut):
    """4 GHz at the slow corner, beyond the shortest band: the probe at band 0 reads long."""
    case = PlantCase(dut, "out_of_range_high", "slow", 4.0e9)
    probe = preset_probe(case.table, case.fin)
    case.checks.figures["preset_delays_ps"] = [round(delay * 1e12, 2) for delay, _ in probe]
    case.expect(search_band(probe, case.fin) is None, "band 0 is long at the preset at 4 GHz")
    await case.start()
    failed = await case.until(lambda out: out.status[2], SEARCH_CYCLES + 8)
    case.expect(failed is not None, f"search failed not set within {SEARCH_CYCLES + 8} cycles")
    await case.run(PARK_HOLD)
    case.expect(not case.releases, f"released {len(case.releases)} times out of range")
    case.expect(case.harness.last.status[2] and case.harness.last.preset, "not parked at the preset")
    case.finish()


# TEMPERATURE

async def temperature_ramp(dut, name, fin, end, direction):
    """Lock at 27 C, then ramp to end while locked. Band steps follow vmon's window, lock holds
    and the trips stay quiet."""
    case = PlantCase(dut, name, "typ", fin)
    await case.start()
    taken = await case.expect_lock(LOCK_BOUND, "lock at 27 C")
    if taken is None:
        return case
    await case.run(64)
    first = case.harness.last.band
    steps = []
    temperature = 27.0
    rate = 0.05 * (1 if end > temperature else -1)     # C a logic cycle
    while (end - temperature) * rate > 0:
        temperature += rate
        case.plant.set_temperature(temperature)
        before = case.harness.last.band
        out = await case.harness.cycle()
        if out.band != before:
            steps.append((round(temperature, 2), before, out.band))
    await case.expect_hold(HOLD, f"after the ramp to {end} C")
    case.checks.figures.update({"first_band": first, "band_steps": steps})
    case.expect(steps, f"no band step from 27 to {end} C")
    case.expect(all(after - before == direction for _, before, after in steps),
                f"band steps {steps}, each expected to move by {direction}")
    case.expect(case.lock_drops == 0, f"lock dropped {case.lock_drops} times during the ramp")
    case.expect(case.trips == 0, f"vmon tripped in {case.trips} cycles in lock")
    return case


@cocotb.test()
async def temperature_up(dut):
    """Design review P5: heating to 125 C lengthens the line, so vmon asks for shorter bands."""
    (await temperature_ramp(dut, "temperature_up", 2.5e9, 125.0, -1)).finish()


@cocotb.test()
async def temperature_down(dut):
    """Design review P5: cooling to -40 C shortens the line, so vmon asks for longer bands."""
    (await temperature_ramp(dut, "temperature_down", 2.5e9, -40.0, 1)).finish()
