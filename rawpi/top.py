from pathlib import Path

from rawpi import bench

ROOT = Path(__file__).resolve().parent.parent
CLOCK_SWING = 0.4           # V peak to peak per side at the source, before 50 ohm
CLOCK_COMMON = 1.0
SMOOTH_EDGE = 30e-12


def cell_bits(code, mode=0):
    """Selects and cell bits of one code from the fill decoder's table."""
    sel_a, sel_b, cells = bench.fill_table()[(mode, code)]
    return sel_a, sel_b, list(cells)


def edge_time(periods, period):
    """A control edge placed between clock edges.

    An edge that falls within femtoseconds of a clock breakpoint drives the
    time step to 1e-23 s, where the kit's npn13G2 thermal node turns NaN and
    the run stops, so every control edge sits a third of a period off the grid.
    """
    return (periods + 0.37) * period


def smooth_step(start, level, rise=SMOOTH_EDGE):
    """A B-source expression stepping from 0 to level around start.

    Sources in these runs carry no breakpoints, because a breakpoint that cuts
    the time step near 1e-23 s turns the kit's npn13G2 thermal node to NaN.
    """
    return f"v = {level} * 0.5 * (1 + tanh((time - {start:.5e}) / {rise:.3e}))"


def clock_source(wave):
    """Differential B-sources of wave about CLOCK_COMMON, each behind 50 ohm onto clkp and clkn."""
    return "\n".join([
        f"bclkp srcp 0 v = {CLOCK_COMMON} + {wave}",
        f"bclkn srcn 0 v = {CLOCK_COMMON} - {wave}",
        "rsrcp srcp clkp 50",
        "rsrcn srcn clkn 50",
    ])


def clock_lines(fin):
    """Forwarded clock through 50 ohm: a sine with a third harmonic for steeper edges.

    It starts at a peak, where its slope is zero, so the run can start from rest.
    """
    amplitude = CLOCK_SWING / 2 / (1 - 1 / 9)
    return clock_source(f"{amplitude:.4f} * (cos(2 * pi * {fin:.6e} * time) "
                        f"- cos(6 * pi * {fin:.6e} * time) / 9)")


def top_deck(env, band, control, sources, clock, initial="", code=0):
    """The whole rawpi top level with the samplers' load, its logic inputs held by sources."""
    fin = env["fin"]
    sel_a, sel_b, cells = cell_bits(code)
    logic = {
        "band0": band & 1, "band1": (band >> 1) & 1, "band2": (band >> 2) & 1,
        "sela0": sel_a & 1, "sela1": (sel_a >> 1) & 1, "selb0": sel_b & 1, "selb1": (sel_b >> 1) & 1,
    }
    logic.update({f"cell{i}": bit for i, bit in enumerate(cells)})
    static = "\n".join(f"vl_{name} {name} 0 {{vddl * {value}}}" for name, value in logic.items())
    cells_ports = " ".join(f"cell{i}" for i in range(16))

    return f"""* rawpi top level at {fin:.6g} Hz, band {band}
.include {env['header']}
.include {env['netlist']}
.include {ROOT / 'spice' / 'line.spice'}
.include {ROOT / 'spice' / 'loop.spice'}
.include {ROOT / 'spice' / 'rawpi.spice'}

* SUPPLIES AND CONTROLS
{sources}

* FORWARDED CLOCK
{clock}

* LOGIC OUTPUTS
* rawpi_ctrl's outputs are held by testbench sources.
{static}

xtop clkp clkn iref rst_n cp_en preset band0 band1 band2 sela0 sela1 selb0 selb1
+ {cells_ports}
+ sclkp sclkn clk_logic samp1 samp2 samp3 samp4 vmon_hi vmon_lo vctrl vdda vddl 0 rawpi

* SAMPLERS' LOAD
* 300 um wire as a pi of 25 fF, 30 ohm, 25 fF per side, then 120 fF of sampler input
cwnp sclkp 0 25f
rwp sclkp loadp 30
cwfp loadp 0 25f
clp loadp 0 120f
cwnn sclkn 0 25f
rwn sclkn loadn 30
cwfn loadn 0 25f
cln loadn 0 120f

{initial}
* The shunt keeps the operating point search from running the HBT thermal nodes to NaN.
.option method=trap xmu=0.4 klu rshunt=1e8
.control
set num_threads=1
set wr_singlescale
set wr_vecnames
{control}
.endc
.end
"""
