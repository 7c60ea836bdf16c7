import re
from pathlib import Path

import numpy as np

from rawpi import lineset
from rawpi.spice import SimulationError

ROOT = Path(__file__).resolve().parents[2]
# With 1 Tohm shunts the operating point of these decks fails its first
# attempt at fast and -40 C, and the runner then repeats the whole run.
# 100 Mohm (10 nA per volt a node, against 20 kohm at the varactors' bias
# nodes) lets it converge at once, as in the loop testbench.
OPTIONS = ".option method=trap xmu=0.4 klu rshunt=1e8 gmin=1e-11"
# KLU breaks .noise, so every noise deck uses the sparse solver.
NOISE_OPTIONS = ".option method=trap rshunt=1e8 gmin=1e-11 klu=0"
PFD_HIGH = 0.15            # V below vdda, the PFD's output high level
PFD_SWING = 0.3
LINE_SWING = 0.3           # V single-ended at a line node
VARACTORS = [f"xline.xs2.v{side}{index}" for side in "pn" for index in range(3)]

# every port any version of these cells has, and its node in the decks below
PUMP_NODES = {"upp": "upp", "upn": "upn", "dnp": "dnp", "dnn": "dnn", "vctrl": "vctrl", "preset": "preset",
              "presetb": "presetb", "en": "en", "enb": "enb", "v1p9": "v1p9", "vbn": "vbn", "vdda": "vdda",
              "vss": "0"}
MONITOR_NODES = {"vctrl": "vctrl", "v2p0": "v2p0", "v1p1": "v1p1", "v1p85": "v1p85", "v1p25": "v1p25",
                 "hi": "mon_hi", "lo": "mon_lo", "up": "mon_up", "down": "mon_down", "vbn": "vbn",
                 "vdda": "vdda", "vddl": "vddl", "vss": "0"}


# NETLIST PORTS

def ports(netlist, cell):
    """Port names of a cell as its subcircuit line in the netlist gives them."""
    text = Path(netlist).read_text(errors="replace")
    match = re.search(rf"^\.subckt\s+{re.escape(cell)}\s+(.*(?:\n\+.*)*)", text, re.MULTILINE | re.IGNORECASE)
    if not match:
        raise SimulationError(f"no subcircuit {cell} in {netlist}")
    words = match.group(1).replace("\n+", " ").split()
    return [word.lower() for word in words if "=" not in word]


def instance(netlist, name, cell, nodes):
    """An instance line that connects the cell's ports by name.

    A port that the map does not name fails, so a cell whose ports change
    stops the run instead of being wired wrong.
    """
    names = ports(netlist, cell)
    missing = [port for port in names if port not in nodes]
    if missing:
        raise SimulationError(f"{cell} port {missing[0]} has no node in the {name} testbench")
    return f"{name} {' '.join(nodes[port] for port in names)} {cell}"


def smooth_step(start, level, rise=30e-12, base=0.0):
    """B-source value stepping from base to level around start, with no breakpoint."""
    return f"{base} + ({level} - ({base})) * 0.5 * (1 + tanh((time - {start:.6e}) / {rise:.3e}))"


def clock_wave(fin, delay="0"):
    """A unit clock, sine with a third harmonic, started at its mean.

    delay is an expression in time, so a feedback skew can step without a
    breakpoint.
    """
    phase = f"(2 * pi * {fin:.8e} * (time - ({delay})))"
    return f"(sin({phase}) + sin(3 * {phase}) / 6) / 1.1547"


def bias_lines():
    return "\n".join([
        "* SUPPLIES AND BIAS",
        "vdd vdda 0 {vdd}",
        "vddl vddl 0 {vddl}",
        "* BENCH MODEL: 100 uA reference, 101 V through 1 Mohm, as in the line testbench",
        "virefsrc irefsrc 0 101",
        "riref irefsrc iref 1meg",
        "xvref iref vbg v2p0 v1p9 v1p85 v1p25 v1p1 vdda 0 vref",
        "xrbias vbg vbn vdda 0 rbias",
        "* estimate: vbn wire across the macro",
        "cwvbn vbn 0 1p",
    ])


# LINE

def smooth_vctrl(deck, held, top, bottom, start, stop, corner=30e-12):
    """The line deck with vvctrl, held at held, made a ramp from top to bottom.

    The ramp runs from start to stop with its corners rounded over corner,
    as a B-source with no breakpoint: a PWL corner next to a clock edge cut
    the time step to 1e-23 s in the kit's npn13G2 thermal node at typical.
    """
    line = f"vvctrl vctrl 0 {held:.6f}"
    if line not in deck:
        raise SimulationError("no vctrl source in the line deck")
    slope = (top - bottom) / (stop - start)

    def softplus(at):
        return f"{corner:.3e} * ln(1 + exp((time - {at:.6e}) / {corner:.3e}))"

    return deck.replace(line, f"bvctrl vctrl 0 v = {top:.6f} - {slope:.6e} * ({softplus(start)} - {softplus(stop)})")


def sweep_control(stop, step, name):
    extra = {"vc": "v(vctrl)", "rx": "v(rxp)-v(rxn)"}
    extra.update({f"x{index}": f"v({node})" for index, node in enumerate(VARACTORS)})
    return lineset.wave_control(stop, step, f"{name}.dat", extra), list(extra)


def pump_controls():
    """The pump enabled and its preset off."""
    return ["vpreset preset 0 0", "vpresetb presetb 0 {vdd}", "ven en 0 {vdd}", "venb enb 0 0"]


def vctrl_loads(netlist):
    """What hangs on vctrl beside the line: the pump, the monitor and the wire."""
    return "\n".join([
        "* PUMP AND MONITOR",
        "* BENCH MODEL: the PFD's outputs at rest, UP and DN off",
        f"vupp upp 0 {{vdd - {PFD_HIGH + PFD_SWING}}}",
        f"vupn upn 0 {{vdd - {PFD_HIGH}}}",
        f"vdnp dnp 0 {{vdd - {PFD_HIGH + PFD_SWING}}}",
        f"vdnn dnn 0 {{vdd - {PFD_HIGH}}}",
        *pump_controls(),
        instance(netlist, "xcp", "cp", PUMP_NODES),
        instance(netlist, "xvmon", "vmon", MONITOR_NODES),
        "* estimate: vctrl from the pump to the eight stage nodes, as in the loop level",
        "cwvctrl vctrl 0 50f",
    ])


def ac_control(points, start, stop, per_decade=10):
    """AC of vctrl's admittance and of each varactor's voltage per vctrl.

    points holds (vctrl, full): a full sweep from start to stop, or the
    single frequency stop.
    """
    lines = ["set wr_singlescale", "set wr_vecnames"]
    names = ["yre", "yim"]
    for index, node in enumerate(VARACTORS):
        names += [f"h{index}re", f"h{index}im"]
    for index, (vctrl, full) in enumerate(points):
        sweep = f"ac dec {per_decade} {start:.4e} {stop:.4e}" if full else f"ac lin 1 {stop:.4e} {stop:.4e}"
        lines += [
            f"alter vvctrl dc = {vctrl:.5f}",
            sweep,
            "let yre = -real(i(vvctrl))",
            "let yim = -imag(i(vvctrl))",
        ]
        for node_index, node in enumerate(VARACTORS):
            lines += [f"let h{node_index}re = 1 - real(v({node}))", f"let h{node_index}im = -imag(v({node}))"]
        lines.append(f"wrdata ac{index}.dat {' '.join(names)}")
    return "\n".join(lines)


def noise_control(outputs, reference, start, stop, points=5):
    """One .noise sweep per output, each written as an ASCII raw file."""
    lines = ["set filetype=ascii"]
    for name, (positive, negative) in outputs.items():
        lines += [
            f"noise v({positive},{negative}) {reference} dec {points} {start:.4e} {stop:.4e} 1",
            *write_spectrum(f"noise_{name}.raw"),
        ]
    return "\n".join(lines)


def write_spectrum(path):
    """A noise analysis leaves its totals plot current, made just after its spectrum plot."""
    return ["setplot previous", f"write {path} all"]


# PFD AND PUMP

def pfd_pump_deck(env, netlist, vctrl, edges, skews, stop, step, name="pfdpump"):
    """The PFD and pump at fin with the feedback skew stepped at edges.

    Reference and feedback are line-level clocks through 50 ohm. skews[k]
    holds from edges[k - 1] to edges[k], skews[0] from the start. vctrl is
    held by a source that takes the pump's current: ngspice's i(source)
    is the current into its positive terminal, here the pump's output.
    """
    fin = env["fin"]
    skew = f"{skews[0]:.4e}"
    for edge, before, after in zip(edges, skews[:-1], skews[1:]):
        skew += f" + {after - before:.4e} * 0.5 * (1 + tanh((time - {edge:.6e}) / 30e-12))"
    level = f"vdd - {PFD_HIGH}"
    half = LINE_SWING / 2
    pump = dict(PUMP_NODES, vctrl="vctrl")
    return "\n".join([
        f"* rawpi PFD and pump at {fin:.6g} Hz",
        f".include {env['header']}",
        f".include {netlist}",
        "",
        bias_lines(),
        "",
        "* BENCH MODEL: C0 and inverted S4 as line-level clocks through 50 ohm",
        f"brefp srefp 0 v = {level} - {half} + {half} * {clock_wave(fin)}",
        f"brefn srefn 0 v = {level} - {half} - {half} * {clock_wave(fin)}",
        f"bfbp sfbp 0 v = {level} - {half} + {half} * {clock_wave(fin, skew)}",
        f"bfbn sfbn 0 v = {level} - {half} - {half} * {clock_wave(fin, skew)}",
        "rrefp srefp refp 50",
        "rrefn srefn refn 50",
        "rfbp sfbp fbp 50",
        "rfbn sfbn fbn 50",
        "* estimate: line wire to the PFD inputs",
        "cwrefp refp 0 10f",
        "cwrefn refn 0 10f",
        "cwfbp fbp 0 10f",
        "cwfbn fbn 0 10f",
        "",
        "* CONTROLS",
        "* en rises after the bias settles, so the arm logic starts as after a release",
        f"ben en 0 v = {smooth_step(0.5e-9, '{vdd}')}",
        f"benb enb 0 v = {{vdd}} - v(en)",
        "vpreset preset 0 0",
        "vpresetb presetb 0 {vdd}",
        "",
        "* DEVICES",
        instance(netlist, "xpfd", "pfd", {"refp": "refp", "refn": "refn", "fbp": "fbp", "fbn": "fbn",
                                          "upp": "upp", "upn": "upn", "dnp": "dnp", "dnn": "dnn",
                                          "en": "en", "vbn": "vbn", "vdda": "vdda", "vss": "0"}),
        "* estimate: PFD to pump wiring",
        "cwupp upp 0 5f",
        "cwupn upn 0 5f",
        "cwdnp dnp 0 5f",
        "cwdnn dnn 0 5f",
        instance(netlist, "xcp", "cp", pump),
        f"vvctrl vctrl 0 {vctrl:.5f}",
        "",
        OPTIONS,
        ".control",
        "set num_threads=1",
        "set wr_singlescale",
        "set wr_vecnames",
        f"tran {step:.4e} {stop:.4e} 0 {step:.4e}",
        "let up = v(upp)-v(upn)",
        "let dn = v(dnp)-v(dnn)",
        "let ipump = i(vvctrl)",
        f"wrdata {name}.dat up dn ipump",
        ".endc",
        ".end",
        "",
    ])


def pump_static_deck(env, netlist, vctrl, low=1.1, high=2.0, start=1e5, stop=1e10):
    """The pump with static PFD levels: currents over vctrl, noise at the lock point.

    su and sd at 1 turn UP and DN on. For noise, vctrl is held through
    1 ohm, so the pump's current noise appears as a voltage across it.
    """
    high_level = f"v(lhigh)"
    pump = dict(PUMP_NODES, vctrl="pump")
    noise = []
    for name, up, down in (("off", 0, 0), ("on", 1, 1)):
        noise += [
            f"alter vsu dc = {up}",
            f"alter vsd dc = {down}",
            f"noise v(pump) vset dec 5 {start:.4e} {stop:.4e} 1",
            *write_spectrum(f"noise_pump_{name}.raw"),
        ]
    return "\n".join([
        f"* rawpi pump with static inputs",
        f".include {env['header']}",
        f".include {netlist}",
        "",
        bias_lines(),
        "",
        "* BENCH MODEL: PFD output levels, su and sd switch UP and DN",
        "vsu su 0 0",
        "vsd sd 0 0",
        f"vhigh lhigh 0 {{vdd - {PFD_HIGH}}}",
        f"bup upp 0 v = {high_level} - {PFD_SWING} + {PFD_SWING} * v(su)",
        f"bun upn 0 v = {high_level} - {PFD_SWING} * v(su)",
        f"bdp dnp 0 v = {high_level} - {PFD_SWING} + {PFD_SWING} * v(sd)",
        f"bdn dnn 0 v = {high_level} - {PFD_SWING} * v(sd)",
        *pump_controls(),
        instance(netlist, "xcp", "cp", pump),
        f"vset set 0 dc {vctrl:.5f} ac 1",
        "rhold set pump 1 noisy=0",
        "",
        NOISE_OPTIONS,
        ".control",
        "set num_threads=1",
        "set wr_singlescale",
        "set wr_vecnames",
        "set filetype=ascii",
        f"alter vsu dc = 1",
        f"dc vset {low} {high} 0.05",
        "let iup = i(vset)",
        "wrdata pump_up.dat iup",
        "alter vsu dc = 0",
        "alter vsd dc = 1",
        f"dc vset {low} {high} 0.05",
        "let idn = -i(vset)",
        "wrdata pump_dn.dat idn",
        "alter vsd dc = 0",
        f"dc vset {low} {high} 0.05",
        "let ioff = i(vset)",
        "wrdata pump_off.dat ioff",
        f"alter vset dc = {vctrl:.5f}",
        *noise,
        ".endc",
        ".end",
        "",
    ])


# INTERPOLATOR PATH

def tap_lines(netlist, fin):
    """BENCH MODEL: the line's taps t1 to t4, 45 degrees apart, each through a stage's rsil load."""
    level = "vdd - 0.15"
    half = LINE_SWING / 2
    lines = ["* BENCH MODEL: line taps, 45 degrees apart, through a stage's rsil load"]
    for tap in range(1, 5):
        wave = clock_wave(fin, f"{tap / 8 / fin:.6e}")
        lines += [
            f"btap{tap}p s{tap}p 0 v = {level} + {half} * {wave}",
            f"btap{tap}n s{tap}n 0 v = {level} - {half} * {wave}",
            f"xrtap{tap}p s{tap}p t{tap}p 0 rsil w=1e-6 l=84e-6 m=1 b=0",
            f"xrtap{tap}n s{tap}n t{tap}n 0 rsil w=1e-6 l=84e-6 m=1 b=0",
            f"* estimate: a stage's output node, its own devices and wire",
            f"ctap{tap}p t{tap}p 0 40f",
            f"ctap{tap}n t{tap}n 0 40f",
        ]
    return "\n".join(lines)


def code_sources(codes, times, fill, edge=30e-12):
    """Selects and cell bits (vdda level) for codes applied at times, through 1 kohm."""
    names = ["sela0", "sela1", "selb0", "selb1"] + [f"cell{i}" for i in range(16)]

    def bits(code):
        sel_a, sel_b, cells = fill[(0, code)]
        return [sel_a & 1, sel_a >> 1, sel_b & 1, sel_b >> 1] + list(cells)

    values = [bits(code) for code in codes]
    lines = ["* CODE BITS (mirrored fill, from the decoder's table)"]
    for position, name in enumerate(names):
        points = [(0.0, values[0][position])]
        for index in range(1, len(codes)):
            if values[index][position] != values[index - 1][position]:
                points += [(times[index], values[index - 1][position]),
                           (times[index] + edge, values[index][position])]
        pwl = " ".join(f"{time:.6e} {{vdd * {value}}}" for time, value in points)
        lines += [f"vbit_{name} bitsrc_{name} 0 pwl({pwl})", f"rbit_{name} bitsrc_{name} {name} 1k"]
    return "\n".join(lines)


def interp_deck(env, netlist, codes, times, fill, stop, step, noise):
    ports_pi = {"ap": "ap", "an": "an", "bp": "bp", "bn": "bn", "outp": "pip", "outn": "pin",
                "vbn": "vbn", "vdda": "vdda", "vss": "0"}
    ports_pi.update({f"cell{i}": f"cell{i}" for i in range(16)})
    ports_tap = {f"t{tap}{side}": f"t{tap}{side}" for tap in range(1, 5) for side in "pn"}
    ports_tap.update({name: name for name in ("sela0", "sela1", "selb0", "selb1", "ap", "an", "bp", "bn", "vbn")})
    ports_tap.update({"vdda": "vdda", "vss": "0"})
    return "\n".join([
        f"* rawpi tap select, interpolator and buffer at {env['fin']:.6g} Hz",
        f".include {env['header']}",
        f".include {netlist}",
        "",
        bias_lines(),
        "",
        tap_lines(netlist, env["fin"]),
        "",
        code_sources(codes, times, fill),
        "",
        "* DEVICES",
        instance(netlist, "xtap", "tapsel", ports_tap),
        instance(netlist, "xpi", "pi", ports_pi),
        "* estimate: 50 um from the interpolator to the buffer",
        "cwpip pip 0 5f",
        "cwpin pin 0 5f",
        "vfast fast 0 0",
        instance(netlist, "xobuf", "obuf", {"inp": "pip", "inn": "pin", "outp": "outp", "outn": "outn",
                                            "fast": "fast", "vbn": "vbn", "vdda": "vdda", "vss": "0"}),
        "* SAMPLERS' LOAD",
        "* 300 um wire as a pi of 25 fF, 30 ohm and 25 fF, then 120 fF of samplers",
        "cw1p outp 0 25f",
        "rwp outp loadp 30",
        "cw2p loadp 0 25f",
        "csp loadp 0 120f",
        "cw1n outn 0 25f",
        "rwn outn loadn 30",
        "cw2n loadn 0 25f",
        "csn loadn 0 120f",
        "* noise reference source, outside the circuit",
        "vnref nref 0 dc 0 ac 1",
        "rnref nref 0 1k",
        "",
        NOISE_OPTIONS,
        ".control",
        "set num_threads=1",
        "set wr_singlescale",
        "set wr_vecnames",
        noise,
        f"tran {step:.4e} {stop:.4e} 0 {step:.4e}",
        "let ref = v(s1p)-v(s1n)",
        "let a = v(ap)-v(an)",
        "let b = v(bp)-v(bn)",
        "let mix = v(pip)-v(pin)",
        "let out = v(outp)-v(outn)",
        "wrdata interp.dat ref a b mix out",
        ".endc",
        ".end",
        "",
    ])


# READERS

def read_columns(path, names):
    """Columns of a wrdata file written with wr_singlescale and wr_vecnames,
    whatever its scale, as {name: array}; the scale is under "scale"."""
    path = Path(path)
    if not path.is_file():
        raise SimulationError(f"no data file {path}")
    lines = [line for line in path.read_text(errors="replace").splitlines() if line.strip()]
    if len(lines) < 2:
        raise SimulationError(f"{path} has no data rows")
    header = [word.lower() for word in lines[0].split()]
    try:
        data = np.array([[float(word) for word in line.split()] for line in lines[1:]])
    except ValueError:
        raise SimulationError(f"{path}: a row is not numbers")
    if data.ndim != 2 or data.shape[1] != len(header) or not np.all(np.isfinite(data)):
        raise SimulationError(f"{path}: ragged or non-finite data")
    result = {"scale": data[:, 0]}
    for name in names:
        if name.lower() not in header[1:]:
            raise SimulationError(f"{path}: no column {name}")
        result[name] = data[:, header.index(name.lower())]
    return result


class Raw:
    """The vectors of one plot of an ASCII raw file, in file order.

    Names may repeat: the kit's OSDI models give two noise sources of one
    device the same name.
    """

    def __init__(self, names, table):
        self.names = names
        self.table = table

    def __getitem__(self, name):
        try:
            return self.table[:, self.names.index(name)]
        except ValueError:
            raise SimulationError(f"no vector {name} in the raw file") from None

    def __contains__(self, name):
        return name in self.names


def read_raw(path):
    """The first plot of an ASCII raw file. A value may be nan (see own_noise)."""
    path = Path(path)
    if not path.is_file():
        raise SimulationError(f"no raw file {path}")
    lines = path.read_text(errors="replace").splitlines()
    try:
        count = int(next(line for line in lines if line.lower().startswith("no. variables:")).split(":")[1])
        points = int(next(line for line in lines if line.lower().startswith("no. points:")).split(":")[1])
        start = next(index for index, line in enumerate(lines) if line.lower().startswith("variables:"))
        values_at = next(index for index, line in enumerate(lines) if line.lower().startswith("values:"))
    except (StopIteration, ValueError, IndexError):
        raise SimulationError(f"{path}: not an ASCII raw file")
    names = []
    for line in lines[start + 1:start + 1 + count]:
        words = line.split()
        if len(words) < 2:
            raise SimulationError(f"{path}: bad variable line {line!r}")
        names.append(words[1].lower())
    numbers = []
    for line in lines[values_at + 1:]:
        words = line.split()
        if not words:
            continue
        try:
            numbers.append(float(words[-1].split(",")[0]))
        except ValueError:
            raise SimulationError(f"{path}: unreadable value {line!r}")
    expected = count * points
    if len(numbers) != expected:
        raise SimulationError(f"{path}: {len(numbers)} values for {count} vectors of {points} points")
    table = np.array(numbers).reshape(points, count)
    if not np.all(np.isfinite(table[:, 0])):
        raise SimulationError(f"{path}: the scale is not finite")
    return Raw(names, table)
