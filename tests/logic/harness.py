"""Clock, reset, register port and plant loop around rawpi_ctrl for the cocotb cases."""
import json
import os
from pathlib import Path

import cocotb
from cocotb.clock import Clock
from cocotb.triggers import FallingEdge

CLOCK_NS = 10
OUTPUTS = ("reg_rdata", "band", "preset", "cp_en", "sel_a", "sel_b", "cells", "locked")
STATUS = 2
CONTROL = 1
PHASE = 0


class Checks:
    """Counts the checks of one case and keeps the failed ones."""

    def __init__(self, dut, name):
        self.dut = dut
        self.name = name
        self.count = 0
        self.failures = []
        self.figures = {}

    def expect(self, condition, message):
        self.count += 1
        if not condition:
            self.failures.append(message)
            self.dut._log.error("check failed: %s", message)
        return bool(condition)

    def finish(self):
        """Write the case's record for the bench and fail the case on any failed check."""
        folder = Path(os.environ.get("RAWPI_CHECKS", "checks"))
        folder.mkdir(parents=True, exist_ok=True)
        record = {"case": self.name, "checks": self.count, "failures": self.failures, "figures": self.figures}
        (folder / f"{self.name}.json").write_text(json.dumps(record, indent=1))
        assert not self.failures, f"{len(self.failures)} of {self.count} checks failed: {self.failures[:3]}"


class Outputs:
    def __init__(self, dut):
        self.rdata = int(dut.reg_rdata.value)
        self.band = int(dut.band.value)
        self.preset = int(dut.preset.value)
        self.cp_en = int(dut.cp_en.value)
        self.sel_a = int(dut.sel_a.value)
        self.sel_b = int(dut.sel_b.value)
        value = int(dut.cells.value)
        self.cells = [(value >> index) & 1 for index in range(16)]
        self.locked = int(dut.locked.value)

    @property
    def status(self):
        """(locked, lock lost, search failed, band) from a status read."""
        return self.rdata & 1, (self.rdata >> 1) & 1, (self.rdata >> 2) & 1, (self.rdata >> 3) & 7


class Harness:
    """One logic cycle per call of cycle(): inputs change on the falling edge of clk.

    With a plant, the samplers and vmon flags come from the plant, which runs one
    logic cycle with the band, preset and cp_en that the logic drives. Without one,
    the samplers give samples (t1 in bit 0), or what sampler returns for the
    outputs, and vmon is quiet.
    """

    def __init__(self, dut, plant=None):
        self.dut = dut
        self.plant = plant
        self.pending = []            # register writes, one a cycle
        self.landing = None          # write that takes effect at the next edge
        self.registers = {PHASE: 0, CONTROL: 0}
        self.phase_before = 0        # phase register as the slew saw it at the last edge
        self.samples = 0             # samplers without a plant
        self.sampler = None          # or a function of the outputs that gives them
        self.cycles = 0
        self.last = None
        self.observation = None
        self.watchers = []           # called with each cycle's outputs

    async def start(self, reset_cycles=4):
        dut = self.dut
        cocotb.start_soon(Clock(dut.clk, CLOCK_NS, unit="ns").start())
        dut.rst_n.value = 0
        dut.samp.value = 0
        for flag in ("vmon_hi", "vmon_lo", "vmon_up", "vmon_down"):
            getattr(dut, flag).value = 0
        dut.reg_addr.value = STATUS
        dut.reg_wdata.value = 0
        dut.reg_we.value = 0
        for _ in range(reset_cycles):
            await FallingEdge(dut.clk)
        dut.rst_n.value = 1

    def write(self, address, value):
        self.pending.append((address, value))

    def read_address(self, address):
        self.dut.reg_addr.value = address

    def drive(self):
        dut = self.dut
        if self.plant is None:
            dut.samp.value = self.sampler(self.last) if self.sampler else self.samples
            return
        out = self.last
        observation = self.plant.logic_cycle(out.band, out.preset, out.cp_en)
        q1, q2, q3, q4 = observation.samples
        dut.samp.value = q1 | q2 << 1 | q3 << 2 | q4 << 3
        dut.vmon_hi.value = int(observation.hi)
        dut.vmon_lo.value = int(observation.lo)
        dut.vmon_up.value = int(observation.up)
        dut.vmon_down.value = int(observation.down)
        self.observation = observation

    async def cycle(self):
        dut = self.dut
        await FallingEdge(dut.clk)
        self.phase_before = self.registers[PHASE]
        if self.landing is not None:
            address, value = self.landing
            if address == PHASE:
                self.registers[PHASE] = value & 0x7F
            elif address == CONTROL:
                self.registers[CONTROL] = value & 0x1F
            self.landing = None
        self.last = Outputs(dut)
        self.cycles += 1
        for watcher in self.watchers:
            watcher(self.last)
        self.drive()
        if self.pending:
            address, value = self.pending.pop(0)
            held = int(dut.reg_addr.value)
            dut.reg_addr.value = address
            dut.reg_wdata.value = value
            dut.reg_we.value = 1
            self.restore = held
            self.landing = (address, value)
        elif int(dut.reg_we.value):
            dut.reg_we.value = 0
            dut.reg_addr.value = self.restore
        return self.last

    async def run(self, count):
        for _ in range(count):
            await self.cycle()
        return self.last

    async def run_until(self, condition, limit):
        """Cycles until condition(outputs) holds, at most limit; the number taken or None."""
        for index in range(limit):
            out = await self.cycle()
            if condition(out):
                return index + 1
        return None

    async def settle_writes(self):
        while self.pending or int(self.dut.reg_we.value):
            await self.cycle()
