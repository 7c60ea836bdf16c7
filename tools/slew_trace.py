#!/usr/bin/env python3
import argparse
import re
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))

from rawpi import icarus  # noqa: E402

LOCK_LIMIT = 400           # logic cycles from reset
SETTLE = 40                # logic cycles for the first code to be applied
TRACE_LIMIT = 200          # logic cycles after the write

# The samplers are held low throughout, which is how t1 to t3 read in lock, and
# every probe reads short, so the sequencer locks in band 7. The slew does not
# depend on the band.
TESTBENCH = """\
module slew_trace_tb;
    logic        clk = 1'b0;
    logic        rst_n = 1'b0;
    logic [4:1]  samp = 4'b0000;
    logic        vmon_hi = 1'b0;
    logic        vmon_lo = 1'b0;
    logic        vmon_up = 1'b0;
    logic        vmon_down = 1'b0;
    logic [1:0]  reg_addr = 2'd0;
    logic [7:0]  reg_wdata = 8'd0;
    logic        reg_we = 1'b0;
    logic [7:0]  reg_rdata;
    logic [2:0]  band;
    logic        preset;
    logic        cp_en;
    logic [1:0]  sel_a;
    logic [1:0]  sel_b;
    logic [15:0] cells;
    logic        locked;

    rawpi_ctrl dut (.*);

    always #5 clk = ~clk;

    task automatic write_phase(input logic [6:0] value);
        @(negedge clk);
        reg_addr  = 2'd0;
        reg_wdata = {1'b0, value};
        reg_we    = 1'b1;
        @(posedge clk);
        #1 reg_we = 1'b0;
    endtask

    initial begin
        int cycle;
        int after;

        repeat (3) @(negedge clk);
        rst_n = 1'b1;
        for (cycle = 0; cycle < %(lock_limit)d && !locked; cycle++)
            @(negedge clk);
        if (!locked) begin
            $display("FAIL no lock");
            $finish;
        end

        write_phase(7'd%(start)d);
        repeat (%(settle)d) @(posedge clk);
        if (dut.code != 7'd%(start)d) begin
            $display("FAIL start code %%0d", dut.code);
            $finish;
        end

        write_phase(7'd%(end)d);
        after = -1;
        for (cycle = 0; cycle < %(trace_limit)d && after < 1; cycle++) begin
            $display("ROW %%0d %%0d %%0d %%0d %%b", cycle, dut.code, sel_a, sel_b, cells);
            if (after >= 0 || dut.code == 7'd%(end)d)
                after++;
            @(posedge clk);
            #1;
        end
        if (after < 1)
            $display("FAIL code %%0d not reached", %(end)d);
        $finish;
    end
endmodule
"""

ROW = re.compile(r"ROW (\d+) (\d+) ([0-3]) ([0-3]) ([01]{16})$")


def fail(message):
    print(f"slew_trace: {message}", file=sys.stderr)
    sys.exit(1)


def testbench(start, end):
    return TESTBENCH % {"lock_limit": LOCK_LIMIT, "settle": SETTLE, "trace_limit": TRACE_LIMIT,
                        "start": start, "end": end}


def parse(output, end):
    """Rows of (cycle, code, sel_a, sel_b, cells) from the testbench's print, cell 0 first."""
    rows = []
    for line in output.splitlines():
        line = line.strip()
        if line.startswith("FAIL"):
            raise ValueError(line)
        if not line.startswith("ROW"):
            continue
        match = ROW.match(line)
        if not match:
            raise ValueError(f"unreadable line from the testbench: {line!r}")
        cycle, code, sel_a, sel_b, bits = match.groups()
        rows.append((int(cycle), int(code), int(sel_a), int(sel_b), [int(bit) for bit in reversed(bits)]))

    if not rows:
        raise ValueError("no rows from the testbench")
    if [row[0] for row in rows] != list(range(len(rows))):
        raise ValueError("rows are not one per cycle from cycle 0")
    reached = [index for index, row in enumerate(rows) if row[1] == end]
    if not reached or reached[0] != len(rows) - 2:
        raise ValueError(f"the trace does not end one cycle after code {end} is reached")
    return rows


def main():
    parser = argparse.ArgumentParser(description="Trace the selects and cells of rawpi_ctrl over a phase write.")
    parser.add_argument("out", type=Path, help="CSV file to write")
    parser.add_argument("--start", type=int, default=15, help="phase code before the write")
    parser.add_argument("--end", type=int, default=79, help="phase code written")
    args = parser.parse_args()
    if not (0 <= args.start < 128 and 0 <= args.end < 128):
        fail("codes run from 0 to 127")

    try:
        rows = parse(icarus.simulate(testbench(args.start, args.end), "slew_trace_tb"), args.end)
    except (icarus.IcarusError, ValueError) as error:
        fail(str(error))

    header = ["cycle", "sel_a", "sel_b"] + [f"cell{index}" for index in range(16)]
    lines = [",".join(header)]
    lines += [",".join(map(str, [cycle, sel_a, sel_b] + cells)) for cycle, _, sel_a, sel_b, cells in rows]

    icarus.write_lines(args.out, lines)
    print(f"slew_trace: {len(rows)} cycles from code {args.start} to {args.end} in {args.out}")


if __name__ == "__main__":
    main()
