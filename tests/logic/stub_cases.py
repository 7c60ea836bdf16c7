"""Register port, search rule, code slew and selects against cell states, with scripted samplers and no plant."""
import cocotb

import fillcheck
from harness import CONTROL, PHASE, STATUS, Checks, Harness

BOUNDARIES = range(0, 128, 16)


class SlewWatch:
    """Feeds every cycle's outputs to a SlewChecker with the phase register and fill mode of that edge."""

    def __init__(self, harness):
        self.harness = harness
        self.checker = fillcheck.SlewChecker(mode=harness.registers[CONTROL] & 1)
        harness.watchers.append(self)

    def __call__(self, out):
        self.checker.mode = self.harness.registers[CONTROL] & 1
        self.checker.add(out.sel_a, out.sel_b, out.cells, self.harness.phase_before)

    @property
    def code(self):
        return self.checker.codes[-1] if self.checker.codes else None

    def settled(self, out, target):
        mode = self.harness.registers[CONTROL] & 1
        return self.code == target and (out.sel_a, out.sel_b, out.cells) == fillcheck.expected(target, mode)


def slew_bound(start, target):
    """Cycles that a move may take: a step a cycle, a hold at each boundary on the way, and four
    more for the write to land, one step the old way and back, and the idle mux at the end."""
    distance = (target - start) % 128
    direction = 1 if distance <= 64 else -1
    distance = min(distance, 128 - distance)
    boundaries = sum((start + direction * step) % 16 == 0 for step in range(distance + 1))
    return distance + boundaries + 4


async def move(harness, watch, checks, target):
    """Write the phase register and wait until the outputs hold target as the fill table gives it."""
    start = watch.code
    first = len(watch.checker.codes)
    harness.write(PHASE, target)
    taken = await harness.run_until(lambda out: watch.settled(out, target), slew_bound(start, target))
    checks.expect(taken is not None, f"code {start} to {target} not settled within {slew_bound(start, target)} "
                                     f"cycles: {watch.checker.codes[first:]}")
    return taken


def finish_slew(watch, checks):
    for failure in watch.checker.failures:
        checks.expect(False, failure)
    for failure in watch.checker.boundary_holds():
        checks.expect(False, failure)
    checks.expect(len(watch.checker.codes) > 0, "no cycles checked")
    checks.figures["slew_cycles"] = len(watch.checker.codes)


async def started(dut, name):
    checks = Checks(dut, name)
    harness = Harness(dut)
    await harness.start()
    watch = SlewWatch(harness)
    await harness.run(4)
    return checks, harness, watch


def tap_samples(delay):
    """samp (t1 in bit 0) for a line delay in periods, each tap sampled on C0's rising edge."""
    value = 0
    for tap in range(1, 5):
        if (-tap * delay / 4) % 1.0 < 0.5:
            value |= 1 << (tap - 1)
    return value


class ScriptedLine:
    """Samplers of a line with a fixed delay per band at the preset, and locked once released.

    Probes are counted from the first cycle at band 4, where every search starts. flips
    maps a probe step (0, 1, ...) to the cycles after its band change in which t4 reads
    inverted. The sequencer votes on what the samplers gave 6 to 9 cycles after the change.
    """

    def __init__(self, delays, flips=None):
        self.delays = delays
        self.flips = flips or {}
        self.probes = []
        self.since = 0

    def __call__(self, out):
        if not out.preset:
            return 0
        value = tap_samples(self.delays[out.band])
        if not self.probes and out.band != 4:
            return value
        if not self.probes or out.band != self.probes[-1]:
            self.probes.append(out.band)
            self.since = 0
        else:
            self.since += 1
        if self.since in self.flips.get(len(self.probes) - 1, ()):
            value ^= 0b1000
        return value


async def search(harness, line, limit=80):
    """Restart the search with a scripted line: (bands probed, band released, or None on search failed)."""
    harness.sampler = line
    harness.write(CONTROL, 0x20)
    restarted = await harness.run_until(lambda out: out.preset and out.band == 4 and not out.status[2], 4)
    if restarted is None:
        return line.probes, "no restart"
    taken = await harness.run_until(lambda out: out.cp_en or out.status[2], limit)
    if taken is None:
        return line.probes, "no end"
    return line.probes, harness.last.band if harness.last.cp_en else None


# CASES

@cocotb.test()
async def register_port(dut):
    """Read back of every register, the restart bit and clearing lock lost by writing one."""
    checks = Checks(dut, "register_port")
    harness = Harness(dut)
    await harness.start()
    await harness.run(4)

    async def read(address):
        harness.read_address(address)
        await harness.run(2)
        return harness.last.rdata

    checks.expect(await read(PHASE) == 0, "phase reads 0 after reset")
    checks.expect(await read(CONTROL) == 0, "control reads 0 after reset")
    checks.expect(await read(3) == 0, "address 3 reads 0")
    harness.write(PHASE, 0xD5)
    harness.write(CONTROL, 0x1D)          # in-order fill, band 7 forced
    await harness.settle_writes()
    checks.expect(await read(PHASE) == 0x55, "phase keeps bits 6 to 0")
    checks.expect(await read(CONTROL) == 0x1D, "control reads back its mode and forced band")
    harness.write(CONTROL, 0x20)          # restart alone, force released
    await harness.settle_writes()
    checks.expect(await read(CONTROL) == 0x00, "the restart bit reads 0")

    # With t1 to t4 low every probe is short, so the search ends in band 7 and locks.
    taken = await harness.run_until(lambda out: out.locked, 200)
    checks.expect(taken is not None, "lock with the samplers low")
    harness.read_address(STATUS)
    await harness.run(2)
    locked, lost, failed, band = harness.last.status
    checks.expect((locked, lost, failed, band) == (1, 0, 0, 7), f"status {locked, lost, failed, band} in lock")

    # Loss of lock: t3 high for the loss count, then the flag holds while status is read
    harness.samples = 0b0100
    taken = await harness.run_until(lambda out: not out.locked, 12)
    checks.figures["loss_cycles"] = taken
    # driven on the next falling edge, two synchroniser edges, then four wrong samples
    checks.expect(taken == 7, f"lock dropped after {taken} cycles of t3 high, expected 7")
    harness.samples = 0
    await harness.run(64)
    checks.expect(harness.last.status[1] == 1, "lock lost still set with reg_addr held at 2")
    harness.write(STATUS, 0x05)           # ones in every bit but lock lost
    await harness.settle_writes()
    await harness.run(4)
    checks.expect(harness.last.status[1] == 1, "lock lost not cleared by writing 0 to its bit")
    harness.write(STATUS, 0x02)
    await harness.settle_writes()
    await harness.run(2)
    checks.expect(harness.last.status[1] == 0, "lock lost cleared by writing 1")
    checks.expect(harness.last.status[0] == 1, "relocked after the samplers return low")

    # A restart while locked drops lock without setting lock lost
    harness.write(CONTROL, 0x20)
    await harness.settle_writes()
    await harness.run(2)
    checks.expect(harness.last.preset == 1 and harness.last.locked == 0, "restart presets the line")
    checks.expect(harness.last.status[1] == 0, "a restart sets no lock lost")
    checks.finish()


@cocotb.test()
async def slew_walks(dut):
    """Walks up and down through every interval boundary, both ways round the circle."""
    checks, harness, watch = await started(dut, "slew_walks")
    for target in (60, 120, 52, 120, 60, 0, 127, 0):
        await move(harness, watch, checks, target)
    finish_slew(watch, checks)
    checks.finish()


@cocotb.test()
async def slew_reversals(dut):
    """A write that reverses the walk at every interval boundary, at four instants around it."""
    checks, harness, watch = await started(dut, "slew_reversals")
    for boundary in BOUNDARIES:
        for sign in (1, -1):
            for delay in (-1, 0, 1, 2):
                before = (boundary - 3 * sign) % 128
                beyond = (boundary + 3 * sign) % 128
                await move(harness, watch, checks, before)
                harness.write(PHASE, beyond)
                trigger = (boundary - sign) % 128 if delay < 0 else boundary
                taken = await harness.run_until(lambda out: watch.code == trigger, 12)
                checks.expect(taken is not None, f"code {trigger} reached on the way to {beyond}")
                await harness.run(max(delay, 0))
                await move(harness, watch, checks, before)
    finish_slew(watch, checks)
    checks.finish()


@cocotb.test()
async def slew_15_to_79(dut):
    """The write of design review R9: both codes have w = 15 and both muxes change tap."""
    checks, harness, watch = await started(dut, "slew_15_to_79")
    await move(harness, watch, checks, 15)
    first = len(watch.checker.codes)
    await move(harness, watch, checks, 79)
    codes = watch.checker.codes[first:]
    checks.expect(codes[:2] == [15, 15], f"the write lands one edge after it is driven ({codes[:2]})")
    checks.expect(len(codes) <= 70, f"{len(codes)} cycles from the write to 79")
    checks.expect(sorted(code for code in codes if code % 16 == 0) == [16, 16, 32, 32, 48, 48, 64, 64],
                  "each boundary held two cycles on the way")
    finish_slew(watch, checks)
    checks.finish()


@cocotb.test()
async def fill_mode_switch(dut):
    """Fill mode switched while the code rests and while it walks."""
    checks, harness, watch = await started(dut, "fill_mode_switch")
    await move(harness, watch, checks, 37)
    harness.write(CONTROL, 0x01)
    await harness.settle_writes()
    await harness.run(1)
    checks.expect(watch.settled(harness.last, 37) and harness.registers[CONTROL] & 1,
                  "code 37 in in-order fill after the switch")
    checks.expect(harness.last.cells[:5] == fillcheck.expected(37, 1)[2][:5], "in-order fill takes cells 0 to 4")
    await move(harness, watch, checks, 100)

    harness.write(PHASE, 30)
    await harness.run(9)
    harness.write(CONTROL, 0x00)
    await move(harness, watch, checks, 30)
    checks.expect(harness.registers[CONTROL] & 1 == 0, "mirrored fill again")
    finish_slew(watch, checks)
    checks.finish()


# Delays at the preset in periods. Bands 4 to 7 pass one period, and band 4 and
# band 5 alias so that t4 reads low (design review R1).
ALIASED = [0.30, 0.38, 0.46, 0.56, 1.2, 1.45, 1.7, 2.1]
SHORT_TO_5 = [0.20, 0.25, 0.30, 0.35, 0.40, 0.45, 0.56, 0.70]


@cocotb.test()
async def search_rule(dut):
    """The band search against scripted sampler readings: all four taps, majority and ties."""
    checks = Checks(dut, "search_rule")
    harness = Harness(dut)
    await harness.start()
    await harness.run_until(lambda out: out.locked, 200)

    checks.expect(tap_samples(1.2) == 0b0110 and tap_samples(0.56) == 0b1000, "scripted taps")
    probes, band = await search(harness, ScriptedLine(ALIASED))
    checks.expect((probes, band) == ([4, 2, 3], 2), f"aliased line: probes {probes}, released {band}")
    locked = await harness.run_until(lambda out: out.locked, 40)
    checks.expect(locked is not None, "lock after the aliased search")

    # one wrong vote in every step changes nothing
    flips = {0: (6,), 1: (9,), 2: (7,)}
    probes, band = await search(harness, ScriptedLine(ALIASED, flips))
    checks.expect((probes, band) == ([4, 2, 3], 2), f"one wrong vote a step: probes {probes}, released {band}")
    probes, band = await search(harness, ScriptedLine(SHORT_TO_5, {0: (8,), 1: (6,), 2: (9,)}))
    checks.expect((probes, band) == ([4, 6, 5], 5), f"short line: probes {probes}, released {band}")

    # a tie of two short and two long votes reads long
    probes, band = await search(harness, ScriptedLine(SHORT_TO_5, {0: (6, 9)}))
    checks.expect((probes, band) == ([4, 2, 3], 3), f"tied votes at band 4: probes {probes}, released {band}")

    # wrong votes outside the vote window are not counted
    probes, band = await search(harness, ScriptedLine(SHORT_TO_5, {0: (0, 1, 2, 3, 4, 5, 10, 11)}))
    checks.expect((probes, band) == ([4, 6, 5], 5), f"flips outside the votes: probes {probes}, released {band}")
    checks.finish()


@cocotb.test()
async def search_band_zero(dut):
    """A search that ends at band 0 probes it, and a long band 0 sets search failed."""
    checks = Checks(dut, "search_band_zero")
    harness = Harness(dut)
    await harness.start()
    await harness.run_until(lambda out: out.locked, 200)

    probes, band = await search(harness, ScriptedLine([0.45] + [0.6] * 7))
    checks.expect((probes, band) == ([4, 2, 1, 0], 0), f"band 0 alone short: probes {probes}, released {band}")

    start = harness.cycles
    probes, band = await search(harness, ScriptedLine([0.6] * 8))
    checks.expect((probes, band) == ([4, 2, 1, 0], None), f"every band long: probes {probes}, released {band}")
    checks.expect(harness.cycles - start <= 4 * 12 + 6, f"search failed after {harness.cycles - start} cycles")
    await harness.run(100)
    out = harness.last
    checks.expect(out.status[2] and out.preset and not out.cp_en, "parked at the preset after band 0 read long")
    checks.finish()
