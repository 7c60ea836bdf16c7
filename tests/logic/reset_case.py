"""Outputs of rawpi_ctrl during and after reset, with every input unknown while reset is held."""
import cocotb
from cocotb.clock import Clock
from cocotb.triggers import FallingEdge
from cocotb.types import Logic, LogicArray

from harness import CLOCK_NS, OUTPUTS, Checks

RESET_CYCLES = 8
AFTER_CYCLES = 300
INPUT_WIDTHS = {"samp": 4, "vmon_hi": 1, "vmon_lo": 1, "vmon_up": 1, "vmon_down": 1,
                "reg_addr": 2, "reg_wdata": 8, "reg_we": 1}


def unknown(signal):
    return any(bit in "xXzZuUwW-" for bit in str(signal.value))


@cocotb.test()
async def reset_unknowns(dut):
    checks = Checks(dut, "reset_unknowns")
    cocotb.start_soon(Clock(dut.clk, CLOCK_NS, unit="ns").start())
    dut.rst_n.value = 0
    for name, width in INPUT_WIDTHS.items():
        getattr(dut, name).value = Logic("X") if width == 1 else LogicArray("X" * width)

    seen = set()
    for _ in range(RESET_CYCLES):
        await FallingEdge(dut.clk)
        seen.update(name for name in OUTPUTS if unknown(getattr(dut, name)))

    # Inputs known from here on, reset released on a falling edge
    for name in INPUT_WIDTHS:
        getattr(dut, name).value = 0
    dut.reg_addr.value = 2
    dut.rst_n.value = 1
    for _ in range(AFTER_CYCLES):
        await FallingEdge(dut.clk)
        seen.update(name for name in OUTPUTS if unknown(getattr(dut, name)))

    checks.figures["reset_unknowns"] = len(seen)
    checks.expect(not seen, f"outputs unknown during or after reset: {sorted(seen)}")
    checks.expect(int(dut.locked.value) == 1, "locked within the run with the samplers low")
    checks.finish()
