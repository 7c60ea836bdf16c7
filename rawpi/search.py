import re
from dataclasses import dataclass

from rawpi import icarus

BANDS = 8
PROBE_WAIT = 8             # logic cycles from a band change to the first vote, as in rawpi_seq
RESET_CYCLES = 4
CYCLE_LIMIT = 400          # the longest search, four steps of 12 cycles with a restart, is far shorter

TESTBENCH = """\
`timescale 1ns/1ps
module search_tb;
    logic       clk = 1'b0;
    logic       rst_n = 1'b0;
    logic [4:1] samp = 4'b0000;
    logic [7:0] reg_rdata;
    logic [2:0] band;
    logic       preset;
    logic       cp_en;
    logic [1:0] sel_a;
    logic [1:0] sel_b;
    logic [15:0] cells;
    logic       locked;

    logic [4:1] reading [0:%(bands_last)d];
    logic       known [0:%(bands_last)d];
    logic [2:0] held_band;
    int         held = 0;

    rawpi_ctrl dut (
        .clk(clk), .rst_n(rst_n), .samp(samp),
        .vmon_hi(1'b0), .vmon_lo(1'b0), .vmon_up(1'b0), .vmon_down(1'b0),
        .reg_addr(2'd2), .reg_wdata(8'd0), .reg_we(1'b0), .reg_rdata(reg_rdata),
        .band(band), .preset(preset), .cp_en(cp_en), .sel_a(sel_a), .sel_b(sel_b),
        .cells(cells), .locked(locked)
    );

    always #5 clk = ~clk;

    initial begin
%(readings)s
        repeat (%(reset)d) @(negedge clk);
        rst_n = 1'b1;
        for (int cycle = 0; cycle < %(limit)d; cycle++) begin
            @(negedge clk);
            if (cp_en && !preset) begin
                $display("CHOSEN %%0d", band);
                $finish;
            end
            if (reg_rdata[2]) begin
                $display("FAILED %%0d", band);
                $finish;
            end
            if (cycle == 0 || band != held_band) begin
                held_band = band;
                held = 0;
            end
            held++;
            if (held == %(wait)d && preset) begin
                if (!known[band]) begin
                    $display("NEED %%0d", band);
                    $finish;
                end
                $display("PROBE %%0d %%b", band, reading[band]);
            end
            samp = known[band] ? reading[band] : 4'b0000;
        end
        $display("UNDECIDED");
        $finish;
    end
endmodule
"""

LINE = re.compile(r"^(CHOSEN|FAILED|NEED|PROBE) ([0-7])(?: ([01]{4}))?$")
FINISH = re.compile(r"^\S+:\d+: \$finish called at \d+")


class SearchError(RuntimeError):
    pass


@dataclass
class Outcome:
    need: int = None           # a band whose reading the search asks for next
    chosen: int = None         # the band released
    failed: bool = False       # search failed set, parked
    probes: tuple = ()         # (band, reading) in the order the search read them


def reading_bits(samples):
    """samp[4:1] of (q1, q2, q3, q4), each 0 or 1, as a bit string t4 first."""
    if len(samples) != 4 or any(bit not in (0, 1) for bit in samples):
        raise SearchError(f"a reading is four bits, not {samples!r}")
    return "".join(str(bit) for bit in reversed(samples))


def testbench(readings):
    lines = []
    for band in range(BANDS):
        if band in readings:
            lines.append(f"        reading[{band}] = 4'b{reading_bits(readings[band])};")
            lines.append(f"        known[{band}] = 1'b1;")
        else:
            lines.append(f"        reading[{band}] = 4'b0000;")
            lines.append(f"        known[{band}] = 1'b0;")
    return TESTBENCH % {"bands_last": BANDS - 1, "readings": "\n".join(lines), "reset": RESET_CYCLES,
                        "limit": CYCLE_LIMIT, "wait": PROBE_WAIT}


def parse(output):
    probes, outcome = [], None
    for line in output.splitlines():
        line = line.strip()
        if not line or FINISH.match(line):
            continue
        if line == "UNDECIDED":
            raise SearchError(f"the search neither released nor failed in {CYCLE_LIMIT} cycles")
        match = LINE.match(line)
        if not match:
            raise SearchError(f"unparsed line from the search: {line!r}")
        kind, band = match.group(1), int(match.group(2))
        if kind == "PROBE":
            bits = match.group(3)
            if bits is None:
                raise SearchError(f"probe line without its reading: {line!r}")
            probes.append((band, tuple(int(bit) for bit in reversed(bits))))
        elif outcome is not None:
            raise SearchError(f"two outcomes from one search: {line!r}")
        elif kind == "NEED":
            outcome = Outcome(need=band)
        elif kind == "CHOSEN":
            outcome = Outcome(chosen=band)
        else:
            outcome = Outcome(chosen=None, failed=True)
    if outcome is None:
        raise SearchError("the search printed no outcome")
    outcome.probes = tuple(probes)
    return outcome


def run(readings):
    """rawpi_ctrl's search from reset in Icarus, with each band's sampler reading.

    readings maps a band to (q1, q2, q3, q4) as the samplers give them at the
    preset. The run stops at the first band that the search reads and that
    readings lacks (Outcome.need), at the release (Outcome.chosen) or when
    the search fails.
    """
    for band in readings:
        if not 0 <= band < BANDS:
            raise SearchError(f"band {band} outside 0 to {BANDS - 1}")
    try:
        output = icarus.simulate(testbench(readings), "search_tb", timeout=120)
    except icarus.IcarusError as error:
        raise SearchError(str(error))
    return parse(output)


def search(read_band):
    """The search's outcome, calling read_band(band) for each band it reads, once each."""
    readings = {}
    for _ in range(BANDS + 1):
        outcome = run(readings)
        if outcome.need is None:
            return outcome, readings
        readings[outcome.need] = tuple(read_band(outcome.need))
    raise SearchError("the search asked for more readings than there are bands")
