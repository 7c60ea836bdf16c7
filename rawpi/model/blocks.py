import re

import numpy as np

from rawpi import bench, lineset, spice
from rawpi import measure as traces
from rawpi.model import decks, fits, noise
from rawpi.model.parameters import Parameters, Spectrum
from rawpi.spice import SimulationError

SWEEP_HOLD = 0.4e-9        # at the top of the sweep, plus two periods
SWEEP_RAMP = 2.0e-9        # or five periods, whichever is longer
SWEEP_OVERSHOOT = 0.05     # V past each end of the window
SLEW_SPAN = 2e-12          # half width of a slope read at a crossing
AC_FREQUENCIES = (1e6, 300e6)     # the loop's range; the output nodes add poles above
NETWORK_TOLERANCE = 0.08
# A stage's output noise counts up to 40 GHz. The next stage, a CML pair whose
# own output pole lies near 3 GHz, does not follow its input above that.
NOISE_FREQUENCIES = (1e5, 40e9)
PUMP_SKEWS = (2e-12, 5e-12, 12e-12)    # feedback skew levels in the PFD and pump runs
PUMP_SETTLE = 3.0e-9
PUMP_HOLD = 2.5e-9
# An AC-coupled tap select (2 pF, 2 ns at typical, 4.3 ns at slow) settles
# after the clock starts, so code 0 is held this long first. Where the
# buffer has not switched by then or the tap select still drifts, the run is
# made again with five of the slow corner's time constants.
STEP_SETTLE = 5.0e-9
STEP_SETTLE_LONG = 22e-9
DRIFT_LIMIT = 1e-3         # V of the tap select's output mean over the codes
STEP_HOLD = 2              # periods a code is held
WEIGHTS = 16               # codes 0 to 15, one interval
# The five stages C0 to S4 are alike, so S2's own noise stands for each of
# them, over each stage's own slew.
LINE_OUTPUTS = {
    "rx": ("rxp", "rxn", "xrx"),
    "s2": ("xline.t2p", "xline.t2n", "xline.xs2"),
}
LINE_WAVES = {"rx": "rx", "c0": "ref", "s1": "t1", "s2": "t2", "s3": "t3", "s4": "t4"}
STAGES = ("c0", "s1", "s2", "s3", "s4")
PATH_OUTPUTS = {
    "tapsel": ("ap", "an", "xtap"),
    "pi": ("pip", "pin", "xpi"),
    "obuf": ("outp", "outn", "xobuf"),
}
PUMP_HOLD_RESISTANCE = 1.0  # ohm that holds vctrl in the pump's noise run


# NOISE FILES

def own_noise(raw, instance):
    """Output noise density (V**2/Hz) of the devices under one instance.

    ngspice gives each device's amplitude density (V/sqrt(Hz)) as
    onoise_<device>, with the device's subcircuit path in its name, and
    each of its noise sources as onoise_<device>_<source>. A fully-on hv
    MOS switch can get a negative thermal density from the kit's model,
    which leaves its amplitude nan. Such a device is taken as the sum of
    its finite sources, and the number of them is returned with the density.
    """
    if "frequency" not in raw:
        raise SimulationError("no frequency vector in the noise file")
    frequency = raw["frequency"]
    pattern = re.compile(rf"(^|[._]){re.escape(instance.lower())}\.")
    names = [name for name in raw.names if name.startswith("onoise_") and name != "onoise_spectrum"]
    devices = [name for name in dict.fromkeys(names)
               if pattern.search(name) and any(other.startswith(name + "_") for other in names)]
    if not devices:
        raise SimulationError(f"no noise contribution from {instance}")
    total = np.zeros_like(frequency)
    flawed = 0
    for device in devices:
        amplitude = raw[device]
        if np.all(np.isfinite(amplitude)):
            total += amplitude ** 2
            continue
        flawed += 1
        for index, name in enumerate(raw.names):
            if name.startswith(device + "_"):
                source = raw.table[:, index]
                total += np.where(np.isfinite(source), source, 0.0) ** 2
    return Spectrum(frequency, total), flawed


def read_noise(folder, name):
    return decks.read_raw(folder / f"noise_{name}.raw")


# LINE

class Line:
    """The line at fin: band and lock point, gain, capacitance on vctrl and noise."""

    def __init__(self, env, folder):
        self.env = env
        self.folder = folder
        self.setter = lineset.LineSetter(folder, env["header"], env["netlist"], env["fin"])
        self.period = 1.0 / env["fin"]

    def choose_band(self):
        """Window from vref and the sequencer's band: the highest short at the preset."""
        self.setter.levels()
        self.window = self.setter.window
        self.band, self.preset_residual = self.setter.pick_band(self.window[1])
        return self.band

    def sweep(self):
        """Delay against effective vctrl down the window in the chosen band.

        The varactors see vctrl less the excursion of their coupled nodes,
        which follow a vctrl change through the cmim and relax through the
        bias rppd, so the delay is read against that effective vctrl and
        the gain is the static one.
        """
        low, high = self.window
        period = self.period
        top, bottom = high + SWEEP_OVERSHOOT, low - lineset.WINDOW_FLOOR - SWEEP_OVERSHOOT
        hold = SWEEP_HOLD + 2 * period
        ramp = max(SWEEP_RAMP, 5 * period)
        stop = hold + ramp + 1.5 * period
        control, names = decks.sweep_control(stop, period / 50, "sweep")
        deck = lineset.line_deck(self.env["header"], self.env["netlist"], self.env["fin"], self.band, top,
                                 control=control)
        deck = decks.smooth_vctrl(deck, top, top, bottom, hold, hold + ramp)
        spice.run(deck.replace(lineset.OPTIONS, decks.OPTIONS), self.folder, "sweep")
        wave = traces.read_wrdata(self.folder / "sweep.dat", list(lineset.WAVES) + names)
        if wave["time"][-1] < stop * 0.999:
            raise SimulationError(f"the sweep stopped at {wave['time'][-1]:.4g} s")
        varactors = [name for name in names if name.startswith("x")]
        excursion = np.mean([wave[name] - wave[name][0] for name in varactors], axis=0)
        points = fits.sweep_points(wave, period, 0.2e-9 + period, wave["vc"] - excursion)
        self.vctrl, self.gain, self.fit = fits.lock_point(points[:, 1], points[:, 2], period / 2)
        self.span = (float(points[:, 1].min()), float(points[:, 1].max()))
        self.window_gain = tuple(fits.gain(self.fit, np.clip(end, *self.span)) for end in
                                 (low, high))

        # slews at the lock point, read over two periods either side
        when = points[np.argmin(np.abs(points[:, 1] - self.vctrl)), 0]
        self.slews = {}
        for block, vector in LINE_WAVES.items():
            self.slews[block] = traces.crossing_slope(wave["time"], wave[vector], SLEW_SPAN,
                                                       start=when - 2 * period, stop=when + 2 * period)
        return self.vctrl

    def admittance(self):
        """C on vctrl and the varactor network at the lock point and at the window's ends.

        Each of S2's six varactors sees vctrl through its own coupling cmim
        and bias rppd, and their mean transfer is fitted with one pole and
        zero, as the line bench takes their mean excursion for the effective
        vctrl. The bias dividers of vp1 and vp2 add a second, faster time
        constant, so the fit is held to NETWORK_TOLERANCE only.
        """
        low, high = self.window
        points = [(centre, True) for centre in (self.vctrl, low, high)]
        deck = lineset.line_deck(self.env["header"], self.env["netlist"], self.env["fin"], self.band,
                                 f"dc {self.vctrl:.5f} ac 1", loads=decks.vctrl_loads(self.env["netlist"]),
                                 control=decks.ac_control(points, *AC_FREQUENCIES))
        spice.run(deck.replace(lineset.OPTIONS, decks.OPTIONS), self.folder, "admittance")
        nodes = range(len(decks.VARACTORS))
        names = ["yre", "yim"] + [f"h{node}{part}" for node in nodes for part in ("re", "im")]
        results = []
        for index in range(len(points)):
            data = decks.read_columns(self.folder / f"ac{index}.dat", names)
            mean = np.mean([data[f"h{node}re"] + 1j * data[f"h{node}im"] for node in nodes], axis=0)
            share, tau = fits.pole_zero(data["scale"], mean, NETWORK_TOLERANCE)
            admittance = data["yre"] + 1j * data["yim"]
            results.append(split_capacitance(data["scale"], admittance, tau, NETWORK_TOLERANCE) + (share, tau))
        return results

    def noise(self):
        """Timing density of the receiver and of each line stage at its own output."""
        outputs = {name: (positive, negative) for name, (positive, negative, _) in LINE_OUTPUTS.items()}
        loads = "* noise reference source, outside the circuit\nvnref nref 0 dc 0 ac 1\nrnref nref 0 1k"
        deck = lineset.line_deck(self.env["header"], self.env["netlist"], self.env["fin"], self.band,
                                 self.vctrl, loads=loads,
                                 control=decks.noise_control(outputs, "vnref", *NOISE_FREQUENCIES))
        deck = deck.replace(lineset.OPTIONS, decks.NOISE_OPTIONS)
        spice.run(deck, self.folder, "line_noise")
        voltages, flawed = {}, 0
        for name, (_, _, instance) in LINE_OUTPUTS.items():
            voltages[name], count = own_noise(read_noise(self.folder, name), instance)
            flawed += count
        stage = voltages["s2"]
        line = sum(noise.timing(stage, self.slews[name]).density for name in STAGES)
        spectra = {"rx": noise.timing(voltages["rx"], self.slews["rx"]), "line": Spectrum(stage.frequency, line)}
        return spectra, flawed


def split_capacitance(frequency, admittance, tau, tolerance=fits.POLE_ZERO_TOLERANCE):
    """Y = G + j w (C_fast + C_slow / (1 + j w tau)), fitted for G, C_fast and C_slow.

    Returns (C_fast + C_slow, C_slow, G): the low-frequency C on vctrl, the
    share of it behind the varactor bias network and the conductance.
    """
    w = 2 * np.pi * np.asarray(frequency)
    lag = 1 / (1 + 1j * w * tau)
    columns = np.array([np.ones_like(w, dtype=complex), 1j * w, 1j * w * lag]).T
    matrix = np.vstack([columns.real, columns.imag])
    target = np.concatenate([admittance.real, admittance.imag])
    weights = 1 / np.concatenate([np.abs(admittance), np.abs(admittance)])
    solution = np.linalg.lstsq(matrix * weights[:, None], target * weights, rcond=None)[0]
    conductance, fast, slow = solution
    model = columns @ solution
    misfit = np.max(np.abs(model - admittance) / np.abs(admittance))
    if misfit > tolerance or fast <= 0 or slow < 0:
        raise fits.FitError(f"vctrl's admittance misses C, C_slow and G by {100 * misfit:.1f}% "
                            f"(C_fast {fast:.3g}, C_slow {slow:.3g})")
    return float(fast + slow), float(slow), float(conductance)


# PFD AND PUMP

def pfd_pump(env, folder, vctrl):
    """PFD and pump at the lock point with the feedback skew stepped.

    One run holds the skew at zero, one steps it through PUMP_SKEWS (UP
    path) and one through their negatives (DN path), each level held
    PUMP_HOLD. The pump's current still drifts for several ns after the
    start, so each stepped run is read against the zero run: the steps
    give the charge a cycle against skew and each path's two mirror poles.
    The zero run's cycle mean at its end is the pair's current at zero
    skew. The pair's charge is not Icp times the skew: the PFD's pulses are
    short and their width moves the reset too.
    """
    period = 1.0 / env["fin"]
    edges = [(round((PUMP_SETTLE + k * PUMP_HOLD) / period) + 0.37) * period for k in range(len(PUMP_SKEWS))]
    stop = edges[-1] + PUMP_HOLD
    waves = {}
    for name, sign in (("zero", 0.0), ("up", 1.0), ("dn", -1.0)):
        skews = (0.0,) + tuple(sign * skew for skew in PUMP_SKEWS)
        deck = decks.pfd_pump_deck(env, env["netlist"], vctrl, edges, skews, stop, period / 50, f"pfdpump_{name}")
        spice.run(deck, folder, f"pfdpump_{name}")
        waves[name] = traces.read_wrdata(folder / f"pfdpump_{name}.dat", ["up", "dn", "ipump"])
        if waves[name]["time"][-1] < stop * 0.999:
            raise SimulationError(f"the PFD and pump run stopped at {waves[name]['time'][-1]:.4g} s")

    zero = waves["zero"]
    times, mean = fits.cycle_average(zero["time"], zero["ipump"], period)
    standing = float(np.mean(mean[times > stop - 2 * period]))
    window = (stop - 1.5e-9, stop)
    width_up = fits.mean_pulse_width(zero["time"], zero["up"], *window)
    width_down = fits.mean_pulse_width(zero["time"], zero["dn"], *window)

    result, widths = {}, {}
    for name, sign in (("up", 1.0), ("dn", -1.0)):
        t = waves[name]["time"]
        difference = waves[name]["ipump"] - np.interp(t, zero["time"], zero["ipump"])
        _, sizes, *poles = fits.fit_steps(t, difference, edges[0] - 1.5e-9, stop - period, edges, period)
        charges = sign * np.cumsum(sizes) / env["fin"]
        if not (np.all(charges > 0) and np.all(np.diff(charges) > 0)):
            raise SimulationError(f"the {name} charge does not grow with skew: {charges}")
        result[name] = (tuple(charges), tuple(poles))
        widths[name] = fits.mean_pulse_width(t, waves[name][name], *window)

    return {
        "up_charges": result["up"][0],
        "down_charges": result["dn"][0],
        "icp_up": result["up"][0][-1] / PUMP_SKEWS[-1],
        "icp_down": result["dn"][0][-1] / PUMP_SKEWS[-1],
        "up_poles": result["up"][1],
        "down_poles": result["dn"][1],
        "mean_current": standing,
        "reset_width": min(width_up, width_down),
        "pfd_offset": width_up - width_down,
        "pfd_gain": 0.5 * ((widths["up"] - width_up) + (widths["dn"] - width_down)) / PUMP_SKEWS[-1],
    }


def pump_static(env, folder, vctrl):
    """Pump currents over 1.1 to 2.0 V and its current noise at the lock point."""
    deck = decks.pump_static_deck(env, env["netlist"], vctrl)
    spice.run(deck, folder, "pump")
    currents = {}
    for name in ("up", "dn", "off"):
        data = decks.read_columns(folder / f"pump_{name}.dat", [f"i{name}"])
        currents[name] = (data["scale"], data[f"i{name}"])
    vctrl_axis = currents["up"][0]
    if vctrl_axis[0] > 1.1 + 1e-6 or vctrl_axis[-1] < 2.0 - 1e-6:
        raise SimulationError("the pump sweep does not cover 1.1 to 2.0 V")
    spectra, flawed = {}, 0
    for state in ("off", "on"):
        voltage, count = own_noise(read_noise(folder, f"pump_{state}"), "xcp")
        flawed += count
        spectra[state] = Spectrum(voltage.frequency, voltage.density / PUMP_HOLD_RESISTANCE ** 2)
    return currents, spectra, flawed


# TAP SELECT, INTERPOLATOR AND BUFFER

def interpolator_path(env, folder):
    """interpolator_run after STEP_SETTLE, or after STEP_SETTLE_LONG where the
    first run's output never switched or the tap select still drifted.

    The tap select's output mean must hold within DRIFT_LIMIT over the codes,
    because it moves the mixed edge by the drift over the slew, some 2 ps
    for 1 mV.
    """
    try:
        path = interpolator_run(env, folder, STEP_SETTLE)
        if abs(path["drift"]) <= DRIFT_LIMIT:
            return path
    except fits.NoEdge:
        pass
    path = interpolator_run(env, folder, STEP_SETTLE_LONG)
    if abs(path["drift"]) > DRIFT_LIMIT:
        raise fits.FitError(f"the tap select's output still drifts {path['drift'] * 1e3:.2f} mV "
                            f"after {STEP_SETTLE_LONG * 1e9:.0f} ns")
    return path


def interpolator_run(env, folder, settle):
    """Step table over one interval and the path's noise.

    Testbench taps 45 degrees apart drive the tap select, the interpolator
    and the buffer into the samplers' load. Codes 0 to 15 of mirrored fill
    are each held STEP_HOLD periods after code 0 has settled, and the
    output's last rising edge of each hold is timed against tap t1. Code 16
    is left out because it moves mux B. The drift of the tap select's
    output mean over the codes is returned as well: an AC-coupled tap
    select still settling would show there, and in the table.
    """
    period = 1.0 / env["fin"]
    fill = bench.fill_table()
    codes = list(range(WEIGHTS))
    times = [0.0] + [round((settle + k * STEP_HOLD * period) / 1e-13) * 1e-13 for k in range(WEIGHTS - 1)]
    stop = settle + (WEIGHTS - 1) * STEP_HOLD * period
    outputs = {name: (positive, negative) for name, (positive, negative, _) in PATH_OUTPUTS.items()}
    control = decks.noise_control(outputs, "vnref", *NOISE_FREQUENCIES)
    deck = decks.interp_deck(env, env["netlist"], codes, times, fill, stop, period / 50, control)
    spice.run(deck, folder, "interp")
    wave = traces.read_wrdata(folder / "interp.dat", ["ref", "a", "b", "mix", "out"])
    t = wave["time"]
    if t[-1] < stop * 0.999:
        raise SimulationError(f"the interpolator run stopped at {t[-1]:.4g} s")

    changes = [settle - STEP_HOLD * period] + times[1:] + [stop]
    steps = fits.step_table(t, wave["out"], wave["ref"], changes, period)
    first, last = (t >= changes[0]) & (t < changes[0] + period), (t >= stop - period)
    drift = float(np.mean(wave["a"][last]) - np.mean(wave["a"][first]))
    slews = {"tapsel": traces.crossing_slope(t, wave["a"], SLEW_SPAN, start=changes[0], stop=stop)}
    pi_slews = [traces.crossing_slope(t, wave["mix"], SLEW_SPAN, start=end - period, stop=end, least=1)
                for end in changes[1:]]
    slews["pi"] = min(pi_slews)
    slews["obuf"] = traces.crossing_slope(t, wave["out"], SLEW_SPAN, start=changes[0], stop=stop)
    spectra, flawed = {}, 0
    for name, (_, _, instance) in PATH_OUTPUTS.items():
        voltage, count = own_noise(read_noise(folder, name), instance)
        flawed += count
        spectra[name] = noise.timing(voltage, slews[name])
    return {"steps": steps, "slews": slews, "worst_code": int(np.argmin(pi_slews)), "spectra": spectra,
            "flawed": flawed, "drift": drift, "settle": settle}


# ALL BLOCKS

def measure_all(env):
    """Every block run at the corner; returns (Parameters, report of figures).

    The report also holds, under window_ends, the admittance fits at the
    window's two ends, and under curve the lock band's delay fit and span.
    """
    folder = env["folder"]
    fin = env["fin"]
    period = 1.0 / fin
    report = {}

    line = Line(env, folder / "line")
    line.choose_band()
    line.sweep()
    (capacitance, slow_capacitance, conductance, share, tau), *ends = line.admittance()
    line_spectra, line_flawed = line.noise()

    pair = pfd_pump(env, folder / "pump", line.vctrl)
    currents, pump_spectra, pump_flawed = pump_static(env, folder / "pump", line.vctrl)
    path = interpolator_path(env, folder / "interp")

    # pump noise over the cycle: UP and DN are on together for the reset width
    duty = min(pair["reset_width"] * fin, 1.0)
    pump_noise = Spectrum(pump_spectra["off"].frequency,
                          (1 - duty) * pump_spectra["off"].density + duty * pump_spectra["on"].density)

    # The standing current is the pair's mean current at zero skew, taken
    # through the PFD, so it holds the PFD's offset and the model adds none.
    standing = pair["mean_current"]

    spectra = {
        "rx": line_spectra["rx"],
        "line": line_spectra["line"],
        "tapsel": path["spectra"]["tapsel"],
        "pi": path["spectra"]["pi"],
        "obuf": path["spectra"]["obuf"],
    }
    parameters = Parameters(
        fin=fin, line_gain=line.gain, fast_fraction=share, slow_time=tau, capacitance=capacitance,
        slow_capacitance=slow_capacitance, icp_up=pair["icp_up"], icp_down=pair["icp_down"],
        charge_skews=PUMP_SKEWS, up_charges=pair["up_charges"], down_charges=pair["down_charges"],
        up_poles=pair["up_poles"], down_poles=pair["down_poles"], standing=standing,
        reset_width=pair["reset_width"], corner=env["corner"], band=line.band,
        vctrl=line.vctrl, window=tuple(line.window), window_gain=line.window_gain,
        preset_residuals={line.band: line.preset_residual}, noise=spectra, pump_noise=pump_noise,
        steps=tuple(path["steps"]),
    )

    vctrl_axis, up = currents["up"]
    report.update({
        "band": line.band,
        "vctrl_lock_v": line.vctrl,
        "window_lo_v": line.window[0],
        "window_hi_v": line.window[1],
        "preset_residual_ps": line.preset_residual * 1e12,
        "kdl_ps_per_v": line.gain * 1e12,
        "kdl_window_lo_ps_per_v": line.window_gain[0] * 1e12,
        "kdl_window_hi_ps_per_v": line.window_gain[1] * 1e12,
        "fast_fraction": share,
        "slow_time_ns": tau * 1e9,
        "c_vctrl_pf": capacitance * 1e12,
        "c_slow_pf": slow_capacitance * 1e12,
        "g_vctrl_us": conductance * 1e6,
        "c_window_lo_pf": ends[0][0] * 1e12,
        "c_window_hi_pf": ends[1][0] * 1e12,
        "fast_fraction_window_lo": ends[0][3],
        "fast_fraction_window_hi": ends[1][3],
        "icp_up_ua": pair["icp_up"] * 1e6,
        "icp_dn_ua": pair["icp_down"] * 1e6,
        **{f"icp_up_{skew * 1e12:g}ps_ua": charge / skew * 1e6 for skew, charge in zip(PUMP_SKEWS, pair["up_charges"])},
        **{f"icp_dn_{skew * 1e12:g}ps_ua": charge / skew * 1e6
           for skew, charge in zip(PUMP_SKEWS, pair["down_charges"])},
        "icp_static_up_ua": float(np.interp(line.vctrl, vctrl_axis, up)) * 1e6,
        "icp_static_dn_ua": float(np.interp(line.vctrl, *currents["dn"])) * 1e6,
        "icp_static_up_min_ua": float(up.min()) * 1e6,
        "icp_static_up_max_ua": float(up.max()) * 1e6,
        "icp_static_dn_min_ua": float(currents["dn"][1].min()) * 1e6,
        "icp_static_dn_max_ua": float(currents["dn"][1].max()) * 1e6,
        "standing_static_ua": float(np.interp(line.vctrl, *currents["off"])) * 1e6,
        "standing_ua": standing * 1e6,
        "up_pole1_ns": pair["up_poles"][0] * 1e9,
        "up_pole2_ns": pair["up_poles"][1] * 1e9,
        "dn_pole1_ns": pair["down_poles"][0] * 1e9,
        "dn_pole2_ns": pair["down_poles"][1] * 1e9,
        "reset_width_ps": pair["reset_width"] * 1e12,
        "pfd_width_offset_ps": pair["pfd_offset"] * 1e12,
        "pfd_gain": pair["pfd_gain"],
        "noise_flawed_devices": line_flawed + pump_flawed + path["flawed"],
        "interp_worst_code": path["worst_code"],
        "tapsel_drift_mv": path["drift"] * 1e3,
        "interp_settle_ns": path["settle"] * 1e9,
        "fin_ghz": fin * 1e-9,
    })
    for name, slew in list(line.slews.items()) + list(path["slews"].items()):
        report[f"slew_{name}_mv_per_ps"] = slew * 1e-9
    report["window_ends"] = ends
    report["curve"] = (line.fit, line.span)
    return parameters, report


def measure(env):
    """The parameters that the model bench measures at the corner of env."""
    return measure_all(env)[0]
