"""Cases closed around the phase-domain plant: search, lock, tracking, loss and failure."""
import cocotb

from harness import CONTROL, STATUS, Checks, Harness

BANDS = 8
PROBE_CYCLES = 4             # logic cycles at the preset before a probe plant reads a band
PROBE_READS = 4
SEARCH_CYCLES = 2 + 4 * 12   # reset release and four probe steps
LOCK_WAIT = 256
ATTEMPT_CYCLES = SEARCH_CYCLES + LOCK_WAIT
LOCK_BOUND = ATTEMPT_CYCLES + 4
HOLD = 256                   # cycles that lock must then hold
PHASE_TOLERANCE = 0.02       # of a period, for the phase error once locked
FORCE_BOUND = 64             # cycles from a forced band to search failed
PARK_HOLD = 300
STEP_WATCH = 16              # cycles after a band step in which the phase error is recorded


def model():
    from rawpi.model import plant
    return plant


# REFERENCE FROM THE PLANT

def preset_probe(table, fin, temperature=27.0):
    """[(delay at the preset, set of samples read)] of every band, from a plant of its own."""
    probe = model().Plant(table, fin=fin, temperature=temperature, seed=99)
    result = []
    for band in range(BANDS):
        for _ in range(PROBE_CYCLES):
            probe.logic_cycle(band, 1, 0)
        reads = {tuple(probe.logic_cycle(band, 1, 0).samples) for _ in range(PROBE_READS)}
        result.append((probe.delay, reads))
    return result


def steady(probe):
    """Whether every band read the same samples each time, so no tap edge sits in the metastable window."""
    return all(len(reads) == 1 for _, reads in probe)


def probe_band(probe):
    """The band that the search must keep: the highest whose probe reads short, t1 to t4 low."""
    short = [band for band, (_, reads) in enumerate(probe) if reads == {(0, 0, 0, 0)}]
    return max(short) if short else None


def delay_band(probe, fin):
    """The highest band whose delay at the preset is below half a period, or None."""
    short = [band for band, (delay, _) in enumerate(probe) if delay < 0.5 / fin]
    return max(short) if short else None


def t4_alone_band(probe):
    """The band that a binary search would keep if a probe read t4 alone."""
    result = 0
    for bit in (4, 2, 1):
        if next(iter(probe[result | bit][1]))[3] == 0:
            result |= bit
    return result


def delays_ps(probe):
    return [round(delay * 1e12, 2) for delay, _ in probe]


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
        self.band_steps = []         # (cycle, band before, band after) with the loop closed
        self.disturbance = 0.0       # largest phase error within STEP_WATCH cycles of a band step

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
        if before is not None and before.cp_en and out.cp_en and out.band != before.band:
            self.band_steps.append((self.harness.cycles, before.band, out.band))
        if self.band_steps and out.locked and self.harness.cycles - self.band_steps[-1][0] <= STEP_WATCH:
            self.disturbance = max(self.disturbance, abs(self.plant.phase_error))
        self.previous = out

    async def restart(self):
        """Write the restart bit and wait until the sequencer presets the line."""
        self.harness.write(CONTROL, 0x20)
        landed = await self.until(lambda out: out.preset, 4)
        self.expect(landed is not None, "no preset after a restart")

    def replace_plant(self, fin, seed=1):
        """A fresh plant at fin, as after a power-up of the analog part."""
        self.fin = fin
        self.plant = model().Plant(self.table, fin=fin, seed=seed)
        self.harness.plant = self.plant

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
        """Lock held for cycles with no lock lost and no failure, the line at half a period
        and vctrl inside the window (no vmon flag)."""
        drops = self.lock_drops
        await self.run(cycles)
        locked, lost, failed, _ = self.status()
        self.expect(self.lock_drops == drops and locked, f"{what}: lock not held for {cycles} cycles")
        self.expect(not lost and not failed, f"{what}: status shows lock lost {lost}, search failed {failed}")
        error = self.plant.phase_error
        self.expect(abs(error) < PHASE_TOLERANCE * self.period,
                    f"{what}: phase error {error * 1e12:.2f} ps once locked")
        flags = self.harness.observation
        self.expect(not (flags.hi or flags.lo or flags.up or flags.down),
                    f"{what}: vctrl {self.plant.vctrl:.3f} V outside the window")

    def finish(self):
        self.checks.figures.update({"releases": self.releases, "lock_drops": self.lock_drops,
                                    "band_steps": self.band_steps, "vctrl": self.plant.vctrl,
                                    "step_disturbance_ps": self.disturbance * 1e12,
                                    "phase_error_ps": self.plant.phase_error * 1e12})
        self.checks.finish()


# COLD START

async def cold_start(dut, corner, fin, name):
    """From reset at the table's own temperature: the search keeps the band that the probes
    must give, one attempt locks, and lock holds inside the window."""
    temperature = model().load_table(corner).temperature
    case = PlantCase(dut, name, corner, fin, temperature=temperature)
    probe = preset_probe(case.table, fin, temperature)
    expected = probe_band(probe)
    by_delay = delay_band(probe, fin)
    case.checks.figures.update({"preset_delays_ps": delays_ps(probe), "probe_band": expected})
    case.expect(steady(probe), "no band at the preset within the samplers' metastable window")
    # The samplers decide about a ps before C0's edge, so a band that much shorter than
    # half a period at the preset reads long, and the search keeps the band below.
    case.expect(expected is not None and by_delay is not None and by_delay - expected in (0, 1),
                f"probes keep band {expected}, half a period lies above band {by_delay} at the preset")

    await case.start()
    taken = await case.expect_lock(LOCK_BOUND, "cold start")
    case.expect([band for _, band in case.releases] == [expected],
                f"released in bands {case.releases}, the probes give {expected}")
    if taken is not None:
        case.checks.figures["lock_cycles"] = taken
        case.checks.figures["cold_start_us"] = taken * 32 / fin * 1e6
        await case.expect_hold(HOLD, "cold start")
        case.expect(case.harmonic == 0, f"t2 read high in {case.harmonic} cycles with the loop closed")
    return case, probe, expected


@cocotb.test()
async def cold_start_typ_2ghz(dut):
    (await cold_start(dut, "typ", 2.0e9, "cold_start_typ_2ghz"))[0].finish()


@cocotb.test()
async def cold_start_typ_3ghz(dut):
    (await cold_start(dut, "typ", 3.0e9, "cold_start_typ_3ghz"))[0].finish()


@cocotb.test()
async def cold_start_slow_2ghz(dut):
    (await cold_start(dut, "slow", 2.0e9, "cold_start_slow_2ghz"))[0].finish()


@cocotb.test()
async def cold_start_slow_3ghz(dut):
    """Also design review R1: the slow corner at 3 GHz from reset."""
    (await cold_start(dut, "slow", 3.0e9, "cold_start_slow_3ghz"))[0].finish()


@cocotb.test()
async def cold_start_fast_2ghz(dut):
    (await cold_start(dut, "fast", 2.0e9, "cold_start_fast_2ghz"))[0].finish()


@cocotb.test()
async def cold_start_fast_3ghz(dut):
    (await cold_start(dut, "fast", 3.0e9, "cold_start_fast_3ghz"))[0].finish()


@cocotb.test()
async def cold_start_slow_2g7(dut):
    """Design review R1: the slow corner at 2.7 GHz from reset."""
    (await cold_start(dut, "slow", 2.7e9, "cold_start_slow_2g7"))[0].finish()


@cocotb.test()
async def aliased_probe_slow(dut):
    """Design review R1 with the plant: the slow corner at its own temperature, at the input
    frequency where band 4, the first probe, is 1.15 periods long at the preset and t4 reads low."""
    table = model().load_table("slow")
    fin = 1.15 / preset_probe(table, 3.0e9, table.temperature)[4][0]
    case, probe, expected = await cold_start(dut, "slow", fin, name="aliased_probe_slow")
    aliased = t4_alone_band(probe)
    case.checks.figures.update({"fin_ghz": fin / 1e9, "t4_alone_band": aliased})
    case.expect(next(iter(probe[4][1])) == (0, 1, 1, 0), f"band 4 reads {probe[4][1]}, expected t2 and t3 high")
    case.expect(aliased != expected, f"a t4-alone probe would also keep band {expected}")
    case.finish()


# LOCK AT A BAND EDGE

async def band_edges(dut, corner):
    """Design review R3: half a period placed from 2 ps above to 7.5 ps below each band's delay
    at the preset, at every band edge inside 2 to 3 GHz. Each start must lock in one attempt
    and settle inside the window, by a band step where the edge needs one."""
    case = PlantCase(dut, f"band_edges_{corner}", corner, 2.5e9, temperature=27.0)
    probe = preset_probe(case.table, 3.0e9, 27.0)
    points = []
    for band in range(1, BANDS):
        for excess in (-2e-12, 0.0, 2e-12, 4e-12, 6e-12, 7e-12, 7.5e-12):
            fin = 0.5 / (probe[band][0] - excess)
            if 2.0e9 <= fin <= 3.0e9:
                points.append((band, excess, fin))
    case.checks.figures["points"] = len(points)
    case.expect(len(points) >= 10, f"only {len(points)} band edge points in 2 to 3 GHz")

    await case.start()
    results = []
    for band, excess, fin in points:
        case.replace_plant(fin, seed=len(results) + 1)
        releases = len(case.releases)
        await case.restart()
        taken = await case.until(lambda out: out.locked and out.band in (band - 1, band), LOCK_BOUND)
        what = f"band {band} edge, {excess * 1e12:+.1f} ps, {fin / 1e9:.4f} GHz"
        case.expect(taken is not None, f"{what}: no lock in band {band - 1} or {band} within {LOCK_BOUND} cycles")
        case.expect(len(case.releases) == releases + 1, f"{what}: {len(case.releases) - releases} releases")
        if taken is not None:
            await case.expect_hold(64, what)
        results.append((band, round(excess * 1e12, 1), round(fin / 1e9, 4), taken, case.harness.last.band,
                        round(case.plant.vctrl, 3)))
    case.checks.figures["results"] = results
    return case


@cocotb.test()
async def band_edges_typ(dut):
    (await band_edges(dut, "typ")).finish()


@cocotb.test()
async def band_edges_slow(dut):
    (await band_edges(dut, "slow")).finish()


# FREQUENCY STEPS

@cocotb.test()
async def frequency_step_tracked(dut):
    """A phase-continuous step from 2 to 3 GHz while locked. Band tracking follows it: the band
    steps to where the probes at 3 GHz would put it, or one below, and lock holds."""
    case = PlantCase(dut, "frequency_step_tracked", "typ", 2.0e9)
    expected = probe_band(preset_probe(case.table, 3.0e9))
    await case.start()
    if await case.expect_lock(LOCK_BOUND, "lock at 2 GHz") is not None:
        await case.run(64)
        case.plant.set_frequency(3.0e9)
        case.fin = 3.0e9
        await case.expect_hold(HOLD, "after the step to 3 GHz")
        band = case.harness.last.band
        case.expect(band in (expected - 1, expected), f"band {band} at 3 GHz, the probes give {expected}")
        case.expect(len(case.releases) == 1, f"{len(case.releases)} releases")
    case.finish()


async def frequency_jump(dut, name):
    """Lock at 2 GHz in band 3, then jump to where half a period is 1.1 times band 0's delay at
    the preset, above 4 GHz at typ. Band 3 cannot get below two thirds of the new period, so t3
    reads high for longer than band tracking takes: lock lost, a new search and lock in band 0."""
    case = PlantCase(dut, name, "typ", 2.0e9)
    target = 0.5 / (1.1 * preset_probe(case.table, 3.0e9)[0][0])
    expected = probe_band(preset_probe(case.table, target))
    case.checks.figures.update({"jump_ghz": target / 1e9, "probe_band": expected})
    await case.start()
    if await case.expect_lock(LOCK_BOUND, "lock at 2 GHz") is None:
        return case
    await case.run(64)

    case.plant.set_frequency(target)
    case.fin = target
    lost = await case.until(lambda out: out.status[1], 64)
    case.expect(lost is not None, f"lock lost not flagged after the jump to {target / 1e9:.2f} GHz")
    relocked = await case.expect_lock(LOCK_BOUND + 4, "relock")
    if relocked is not None:
        case.checks.figures["relock_cycles"] = relocked
        case.expect(case.releases[-1][1] == expected,
                    f"relocked in band {case.releases[-1][1]}, the probes give {expected}")
        await case.run(HOLD)
        locked, _, failed, _ = case.status()
        case.expect(locked and not failed, "locked after the relock")
    return case


@cocotb.test()
async def loss_and_relock(dut):
    (await frequency_jump(dut, "loss_and_relock")).finish()


@cocotb.test()
async def lock_lost_held(dut):
    """Design review S5: the harness holds reg_addr at 2 from reset on, writes included, and the
    lock lost flag must stay visible through the relock until it is written with 1."""
    case = await frequency_jump(dut, "lock_lost_held")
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
    case.checks.figures["preset_delays_ps"] = delays_ps(probe)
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
    await case.restart()
    await case.expect_lock(LOCK_BOUND, "lock after the restart")
    case.expect(case.status()[2] == 0, "search failed not cleared by the restart")
    return case, forced


@cocotb.test()
async def forced_unreachable(dut):
    """Design review R8: the longest forced band whose delay at the preset lies between half and one
    period, so the loop pins vctrl above the upper trip."""
    def pick(probe, period):
        long = [band for band, (delay, _) in enumerate(probe) if period / 2 < delay < period]
        return max(long) if long else None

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
    """Half a period twice band 7's delay at the preset, far below 2 GHz: no band reaches it inside
    the trips, four attempts fail and search failed is set."""
    table = model().load_table("typ")
    fin = 0.5 / (2 * preset_probe(table, 2.0e9)[7][0])
    case = PlantCase(dut, "out_of_range_low", "typ", fin)
    case.checks.figures["fin_ghz"] = fin / 1e9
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
    """Band 0 at the preset 0.7 periods long, far above 3 GHz: the probe at band 0 reads long."""
    table = model().load_table("typ")
    fin = 0.7 / preset_probe(table, 3.0e9)[0][0]
    case = PlantCase(dut, "out_of_range_high", "typ", fin)
    probe = preset_probe(case.table, fin)
    case.checks.figures.update({"fin_ghz": fin / 1e9, "preset_delays_ps": delays_ps(probe)})
    case.expect(probe_band(probe) is None, "every band reads long at the preset")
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
    temperature = 27.0
    rate = 0.05 * (1 if end > temperature else -1)     # C a logic cycle
    while (end - temperature) * rate > 0:
        temperature += rate
        case.plant.set_temperature(temperature)
        await case.harness.cycle()
    await case.expect_hold(HOLD, f"after the ramp to {end} C")
    steps = case.band_steps
    case.checks.figures["first_band"] = first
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
