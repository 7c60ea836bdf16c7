from dataclasses import dataclass
from pathlib import Path

import numpy as np

from rawpi import measure, spice
from rawpi.spice import SimulationError

ROOT = Path(__file__).resolve().parent.parent
LINE = ROOT / "spice" / "line.spice"

BANDS = 8
WINDOW_FLOOR = 0.1         # the window's lower end sits this far above v1p1
SOURCE_SWING = 0.4         # V peak to peak per side at the source, before 50 ohm
SOURCE_COMMON = 1.0
SOURCE_EDGE = 0.12         # 0 to 100% edge as a share of the period
SETTLE = 0.7e-9
PROBE_PERIODS = 2
TAP_PERIODS = 3
FALSE_POSITION_STEPS = 4
SECANT_STEPS = 2

OPTIONS = ".option method=trap xmu=0.4 klu rshunt=1e12 gmin=1e-11"

class NoEdges(SimulationError):
    """The clock does not reach S4, as in a band far too slow for fin."""


@dataclass
class Setting:
    band: int
    vctrl: float
    residual: float        # s, inverted S4 rise minus C0 rise one period later
    window: tuple          # (low, high) in V, from the simulated vref levels
    runs: int
    wave: dict = None      # waveforms of the run at vctrl


# DECK PIECES

def source_lines(fin):
    """Differential clock at fin through 50 ohm, starting at its common level.

    The operating point sees no differential input, and the first high phase
    lasts a quarter period, so the charge that the receiver's coupling
    capacitors take swings evenly about its starting value. A first half
    period of full length leaves an offset that decays only over the
    coupling time constant, several nanoseconds.
    """
    period = 1.0 / fin
    edge = SOURCE_EDGE * period
    high = SOURCE_COMMON + SOURCE_SWING / 2
    low = SOURCE_COMMON - SOURCE_SWING / 2
    quarter = period / 4
    points = [(0, SOURCE_COMMON), (edge / 2, high),
              (quarter - edge / 2, high), (quarter + edge / 2, low),
              (3 * quarter - edge / 2, low), (3 * quarter + edge / 2, high),
              (5 * quarter - edge / 2, high)]
    repeat = quarter - edge / 2
    positive = " ".join(f"{t:.6e} {v:.4f}" for t, v in points)
    negative = " ".join(f"{t:.6e} {2 * SOURCE_COMMON - v:.4f}" for t, v in points)
    return "\n".join([
        f"vsrcp srcp 0 pwl({positive}) r={repeat:.6e}",
        f"vsrcn srcn 0 pwl({negative}) r={repeat:.6e}",
        "rsrcp srcp inp 50",
        "rsrcn srcn inn 50",
    ])


def band_lines(band):
    if not 0 <= band < BANDS:
        raise ValueError(f"band {band} outside 0 to {BANDS - 1}")
    return "\n".join(f"vband{bit} band{bit} 0 {{vdd * {(band >> bit) & 1}}}" for bit in range(3))


def line_deck(header, netlist, fin, band, vctrl, loads="", select=(0, 0, 0, 0), control=""):
    """A whole deck: receiver, line, bias and the PFD input pairs.

    vctrl is a voltage or a source value (for example "pwl(...)") for the
    source vvctrl. loads is spliced in as it is and may use the line's port
    nodes (ap an bp bn refp refn fbp fbn q1 to q4 vctrl vbn vdda vddl) with 0
    as ground. control is the body of the control block.
    """
    vctrl_value = vctrl if isinstance(vctrl, str) else f"{vctrl:.6f}"
    sela0, sela1, selb0, selb1 = select
    return f"""* rawpi line at {fin:.6g} Hz, band {band}
.include {header}
.include {netlist}
.include {LINE}

* SUPPLIES AND BIAS
vdd vdda 0 {{vdd}}
vddl vddl 0 {{vddl}}
* BENCH MODEL: 100 uA reference, 101 V through 1 Mohm (0.1% per 0.1 V at iref).
* An ideal current source into vref's diode sends the first Newton steps far
* past any junction limit and the operating point often fails.
virefsrc irefsrc 0 101
riref irefsrc iref 1meg
xvref iref vbg v2p0 v1p9 v1p85 v1p25 v1p1 vdda 0 vref
xrbias vbg vbn vdda 0 rbias
* estimate: vbn wire across the macro
cwvbn vbn 0 1p

* CLOCK INPUT
{source_lines(fin)}
xrx inp inn rxp rxn auxp auxn vbn vdda 0 rx
* aux output drives the first divider
xdiv auxp auxn divp divn vbn vdda 0 div2

* LINE
xline rxp rxn vctrl band0 band1 band2 fast sela0 sela1 selb0 selb1 ap an bp bn
+ refp refn fbp fbn q1 q2 q3 q4 vbn vdda vddl 0 line
vvctrl vctrl 0 {vctrl_value}
{band_lines(band)}
vfast fast 0 0
vsela0 sela0 0 {{vdd * {sela0}}}
vsela1 sela1 0 {{vdd * {sela1}}}
vselb0 selb0 0 {{vdd * {selb0}}}
vselb1 selb1 0 {{vdd * {selb1}}}

* PFD INPUTS
xpfdref refp refn pfdrefp pfdrefn vbn vdda 0 efb
xpfdfb fbp fbn pfdfbp pfdfbn vbn vdda 0 efb

* LOADS
{loads}

* rshunt puts 1 Tohm on every node and gmin is raised to 10 pS. Without them
* the operating point of the replica loop and the bandgap takes thousands of
* gmin steps or fails.
* xmu=0.4 damps trap a little. Pure trap stops some runs with a time step
* too small on the first falling input edge.
{OPTIONS}
.control
set num_threads=1
{control}
.endc
.end
"""


# MEASUREMENT

WAVES = {
    "ref": "v(refp)-v(refn)",
    "t1": "v(xline.t1p)-v(xline.t1n)",
    "t2": "v(xline.t2p)-v(xline.t2n)",
    "t3": "v(xline.t3p)-v(xline.t3n)",
    "t4": "v(fbn)-v(fbp)",
    "ck": "v(xline.ckp)-v(xline.ckn)",
}


def wave_control(stop, step, path, extra=None):
    """Control lines for one transient that writes the line waveforms, and any
    extra {name: expression}, to path."""
    expressions = dict(WAVES, **(extra or {}))
    lets = [f"let {name} = {expression}" for name, expression in expressions.items()]
    names = list(expressions)
    return "\n".join([
        "set wr_singlescale",
        "set wr_vecnames",
        f"tran {step:.4e} {stop:.4e} 0 {step:.4e}",
        *lets,
        f"wrdata {path} {' '.join(names)}",
    ])


def follow(edges, start):
    """The first edge after start, or None."""
    later = edges[edges > start]
    return later[0] if len(later) else None


def line_edges(wave, start, direction="fall"):
    """C0 edges after start and the matching edge of every stage, as rows of
    (C0, S1, S2, S3, S4) times. A stage edge is the first one of the same
    direction after the previous stage's, which holds while each stage delays
    less than a period."""
    t = wave["time"]
    columns = [measure.crossings(t, wave[name], 0.0, direction) for name in ("ref", "t1", "t2", "t3", "t4")]
    rows = []
    for first in columns[0][columns[0] > start]:
        row = [first]
        for edges in columns[1:]:
            nxt = follow(edges, row[-1])
            if nxt is None:
                break
            row.append(nxt)
        if len(row) == 5:
            rows.append(row)
    return np.array(rows)


def residual(wave, period, start, periods):
    """Mean over the last periods of inverted S4's rise minus C0's next rise.

    Inverted S4 rises when S4 falls, so each C0 fall is followed through the
    stages to S4 and compared with the C0 rise after that fall.
    """
    rows = line_edges(wave, start, "fall")
    rises = measure.crossings(wave["time"], wave["ref"], 0.0, "rise")
    pairs = []
    for row in rows:
        reference = follow(rises, row[0])
        if reference is not None:
            pairs.append(row[-1] - reference)
    if len(pairs) < periods:
        raise NoEdges(f"only {len(pairs)} whole line edges after {start:.3g} s")
    return float(np.mean(pairs[-periods:]))


# SEARCH

class LineSetter:
    """Sets the line to half a period as the sequencer and PFD would."""

    def __init__(self, folder, header, netlist, fin, loads=""):
        self.folder = Path(folder)
        self.header = header
        self.netlist = netlist
        self.fin = float(fin)
        self.period = 1.0 / self.fin
        self.loads = loads
        self.runs = 0
        self.window = None
        self.waves = {}
        self.extra = None

    def levels(self):
        """Simulated v1p9 and v1p1 from vref: the preset and the window."""
        control = "op\nprint v(v1p9) v(v1p1) v(v2p0) v(vbg) v(vbn)"
        log = spice.run(line_deck(self.header, self.netlist, self.fin, 0, 1.9, self.loads, control=control),
                        self.folder, "lineset_op")
        values = spice.print_values(log, ["v(v1p9)", "v(v1p1)", "v(v2p0)", "v(vbg)", "v(vbn)"])
        self.window = (values["v(v1p1)"] + WINDOW_FLOOR, values["v(v1p9)"])
        return values

    def run(self, band, vctrl, periods, extra=None):
        """One transient; returns the waveforms of the line and any extra vectors."""
        stop = SETTLE + (periods + 2.5) * self.period
        step = self.period / 50
        name = f"lineset_{self.runs:02d}"
        control = wave_control(stop, step, f"{name}.dat", extra)
        spice.run(line_deck(self.header, self.netlist, self.fin, band, vctrl, self.loads, control=control),
                  self.folder, name)
        self.runs += 1
        wave = measure.read_wrdata(self.folder / f"{name}.dat", list(WAVES) + list(extra or {}))
        if wave["time"][-1] < stop * 0.999:
            raise SimulationError(f"{name} stopped at {wave['time'][-1]:.4g} s")
        return wave

    def measure(self, band, vctrl, periods=PROBE_PERIODS):
        wave = self.run(band, vctrl, periods, self.extra)
        self.waves[(band, vctrl)] = wave
        return residual(wave, self.period, SETTLE, periods)

    def setting(self, band, vctrl, value):
        return Setting(band=band, vctrl=vctrl, residual=value, window=self.window, runs=self.runs,
                       wave=self.waves.get((band, vctrl)))

    def pick_band(self, preset):
        """Three-step search for the highest band that is short at the preset."""
        band = 0
        residuals = {}
        for bit in (4, 2, 1):
            trial = band | bit
            try:
                residuals[trial] = self.measure(trial, preset)
            except NoEdges:
                # A band far too slow for fin loses the clock along the line. It is long.
                residuals[trial] = float("inf")
            if residuals[trial] < 0:
                band = trial
        if band == 0:
            residuals[0] = self.measure(0, preset)
            if residuals[0] >= 0:
                raise SimulationError(f"band 0 is long at the preset ({residuals[0] * 1e12:.1f} ps)")
        return band, residuals[band]

    def set(self, band=None, guess=None):
        """Band and vctrl for half a period.

        With guess, a (vctrl, slope) pair from a tuning curve for the given
        band (slope in s/V of residual, negative), the bracket search is
        replaced by secant steps from the guess.
        """
        if self.window is None:
            self.levels()
        low, preset = self.window[0] - WINDOW_FLOOR, self.window[1]

        if guess is not None:
            if band is None:
                raise ValueError("a guess needs its band")
            return self.secant(band, *guess)

        if band is None:
            band, high_residual = self.pick_band(preset)
        else:
            high_residual = self.measure(band, preset)
        if high_residual >= 0:
            raise SimulationError(f"band {band} is long at the preset")

        low_residual = self.measure(band, low)
        if low_residual <= 0:
            raise SimulationError(f"band {band} is short at {low:.3f} V, no lock above v1p1")

        # False position with the Illinois halving. The residual falls as vctrl rises.
        a, fa, b, fb = low, low_residual, preset, high_residual
        side = 0
        best = (b, fb)
        for _ in range(FALSE_POSITION_STEPS):
            c = b - fb * (b - a) / (fb - fa)
            fc = self.measure(band, c)
            if abs(fc) < abs(best[1]):
                best = (c, fc)
            if fc > 0:
                a, fa = c, fc
                if side == -1:
                    fb /= 2
                side = -1
            else:
                b, fb = c, fc
                if side == 1:
                    fa /= 2
                side = 1
        return self.setting(band, *best)

    def secant(self, band, vctrl, slope, steps=SECANT_STEPS):
        low, high = self.window[0] - WINDOW_FLOOR, self.window[1]
        points = [(vctrl, self.measure(band, vctrl))]
        for _ in range(steps):
            if len(points) > 1:
                (v0, r0), (v1, r1) = points[-2], points[-1]
                if r1 != r0 and v1 != v0:
                    slope = (r1 - r0) / (v1 - v0)
            v, r = points[-1]
            following = float(np.clip(v - r / slope, low, high))
            points.append((following, self.measure(band, following)))
        return self.setting(band, *min(points, key=lambda point: abs(point[1])))


def set_line(folder, header, netlist, fin, loads="", band=None):
    """Band, vctrl and residual for half a period at fin. See LineSetter."""
    return LineSetter(folder, header, netlist, fin, loads).set(band)
