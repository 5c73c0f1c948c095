"""Block figures of one corner for the loop model"""

import dataclasses
import sys

import numpy as np

from . import band_bus, decks, line, model, sim

# Control levels of the pump and vctrl figures: the window's ends and its middle, as the detector and pump bench
LEVELS = (0.0, 0.5, 1.0)
TEMPS = (-40.0, 27.0, 125.0)
# The lag and temperature runs use band 1 (the middle of the plan) at x = 1, clocked as the band sweep measured it
LAG_BAND = 1
LAG_STEP = (0.0, 1.0)
# AC source on vctrl, whose DC level a source holds through a choke; the AC reading is at loop frequencies
CHOKE = 1.0
AC_FREQUENCY = 20e6
LINE_DECK = line.POINT_DECK
# How the band sweep, temperature and period runs read a point (see line.SHORT_WINDOW)
POINT_WINDOW = line.SHORT_WINDOW
# The period slope's run, band LAG_BAND mid-window at two clocks, whose last cycles lie 5 % above its lock period
PERIOD_RUN = "model_period"
# Largest distance of a band's mean delay from half its clock before it runs again there, and the first guess
RERUN_SHARE = 0.10
FIRST_ESTIMATE = 180e-12
# The line's mirror input, where the tail current goes
TAIL_LEVEL = 0.65
PRESET_AT = 1e-9
PRESET_STOP = 12e-9
# Holds of the staircase steps: the line's response to vctrl still moves 1 % of its step 6 to 8 ns after it, and a
# band step down's slow tail drifts about 0.4 % of its step 12 ns after it
VCTRL_HOLD = 10e-9
BAND_HOLD = 12e-9
# Each preset from past the threshold that fires it, as in a hop, or from V_hi for a restart, to its tap
PRESET_STEPS = {"up": (1.1, ("preset_up",), "xwin.v_up"), "dn": (-0.1, ("preset_dn",), "xwin.v_dn"),
                "lo": (1.0, ("preset_up", "preset_dn"), "v_lo")}
# A strobe lasts one clk_ctrl period, the longest at 1.5 GHz, and the switch's opening step is read after it
STROBE = 16 / 1.5e9
OPENING = 1.5e-9
# Maximum time step of the preset runs. With 20 ps the waves were the same within 0.0006 of the step, but at the
# fast corner a window switch then read Vgb 1.77 V against its 1.6 V rating in the preset down run
PRESET_STEP = 10e-12
WAVE_STEP = 20e-12
# The band groups' cascodes in the tail bias of the line block, whose drain currents add up to the tail current
# where the band share and the V-to-I share join
JOIN_DEVICES = tuple(f"@n.xdll.xbias.xmg{units}_cas.nsg13_lv_pmos[ids]" for units in (34, 10, 13, 17))
# Mean of the join current over this long before a step and at the end of its hold
JOIN_FINAL = 2e-9
# Knots of the lag after the join, a step response fitted to the band steps. The line's 1/D is read once a cycle
# and stamped half way along the line, so it may lead the tail current, and the knots start before the step.
JOIN_KNOTS = (-0.4e-9, -0.2e-9, -0.1e-9, 0.0, 0.1e-9, 0.2e-9, 0.35e-9, 0.5e-9, 0.75e-9, 1.0e-9, 1.5e-9, 2.0e-9,
              3.0e-9, 4.0e-9)
# Weight of the fit's curvature penalty on the lag's impulse response (per ns), against the squared errors of shares
JOIN_SMOOTHING = 1e-3


def head(corner, title):
    return [f"* {title}", *sim.header_lines(corner), ".option warn=1", ".param SWSOA=1", *sim.netlist_lines(),
            f'.include "{decks.stdcells()}"', "", "* supplies", f"vcml vcml 0 {corner.vcml}", f"vdd vdd 0 {corner.vdd}"]


def idle_inputs(sink=False, source=False):
    """Detector outputs at the pump: late asserted to sink, early asserted to source, else both idle."""
    def level(on):
        return ("{vcml}", "{vcml-0.3}") if on else ("{vcml-0.3}", "{vcml}")
    late, early = level(sink), level(source)
    return [f"vlate_p late_p 0 {late[0]}", f"vlate_n late_n 0 {late[1]}",
            f"vearly_p early_p 0 {early[0]}", f"vearly_n early_n 0 {early[1]}", "vhold pd_hold 0 0"]


# vctrl node: leakage, capacitance and preset

def vctrl_lines(corner, band=0):
    """Window and tail bias on vctrl, the tail current into a source at the line's mirror input level.

    The line is left out (with its clock held ngspice finds no operating point of its replica loops), and so is
    the pump, which runs in a deck of its own: no operating point has the pump's servos in one matrix with the
    window's latches.
    """
    bits = band_bus.levels(band, corner.vdd)
    return ["iiref vdd iref 50u", "vclk clk_ctrl 0 0", f"vband0 band0 0 {bits['band0']}",
            f"vband1 band1 0 {bits['band1']}",
            "xwin vctrl clk_ctrl preset_up preset_dn cmp_hi cmp_lo v_lo v_ref nbias vdd 0 vc_window",
            "xbias iref band0 band1 vctrl v_lo v_ref itail iswing nbias vcml vdd 0 tail_bias",
            f"vtail itail 0 {TAIL_LEVEL}", f"vswing iswing 0 {TAIL_LEVEL}", decks.OPTIONS]


def pump_lines(nbias):
    """The idle pump on vctrl, biased from a source at the level the tail bias gives nbias."""
    return [*idle_inputs(), f"vnbias nbias 0 {nbias:.6g}",
            "xpump late_p late_n early_p early_n pd_hold vctrl nbias vcml vdd 0 charge_pump", decks.OPTIONS]


def node_figures(lines, vctrl, name, folder, prints=""):
    """Leakage (A) and capacitance (F) of what the lines hang on vctrl, and any voltages named in prints.

    The capacitance is read from an AC current into vctrl at 20 MHz, with the DC level held through a 1 H choke.
    The idle pump's port is high-impedance at DC, so a resistor feed lets a few nA carry vctrl far off its level.
    """
    deck = [*lines, f"vforce force 0 {vctrl:.6g}", f"lchoke force vctrl {CHOKE:g}", "iac 0 vctrl dc 0 ac 1",
            ".control", "op", "let leak = -i(vforce)", f"print leak {prints}",
            f"ac lin 1 {AC_FREQUENCY:g} {AC_FREQUENCY:g}",
            f"let c_node = imag(1 / v(vctrl)) / (2 * pi * {AC_FREQUENCY:g})", "print c_node",
            "quit", ".endc", ".end", ""]
    text = sim.run("\n".join(deck), name, folder, analysis="op")[0]
    return sim.measured(text, "leak"), sim.measured(text, "c_node"), text


def vctrl_loads(corner, folder, levels=LEVELS):
    """Leakage of the idle pump and of every load on vctrl (A), and vctrl's capacitance (F), at each level."""
    figures = {"i_leak_pump": [], "i_leak": [], "c_int": [], "c_pump": []}
    for level in levels:
        vctrl = decks.window(corner.vdd, level)
        tag = f"{level * 100:03.0f}"
        rest = [*head(corner, "window and bias on vctrl"), *vctrl_lines(corner), "vpreset_up preset_up 0 0",
                "vpreset_dn preset_dn 0 0"]
        leak_rest, c_rest, text = node_figures(rest, vctrl, f"vctrl_rest_{tag}", folder,
                                               "v(nbias) v(v_lo) v(xwin.v_up) v(xwin.v_dn) v(xwin.v_hi)")
        taps = {tap: sim.measured(text, f"v({node})") for tap, node in
                (("v_lo", "v_lo"), ("v_up", "xwin.v_up"), ("v_dn", "xwin.v_dn"), ("v_hi", "xwin.v_hi"))}
        nbias = sim.measured(text, "v(nbias)")
        leak_pump, c_pump, _ = node_figures([*head(corner, "idle pump on vctrl"), *pump_lines(nbias)], vctrl,
                                            f"vctrl_pump_{tag}", folder)
        figures["i_leak_pump"].append(leak_pump)
        figures["i_leak"].append(leak_pump + leak_rest)
        figures["c_int"].append(c_pump + c_rest)
        figures["c_pump"].append(c_pump)
        print(f"model: vctrl {vctrl:.4f} V: leakage {figures['i_leak'][-1] * 1e9:+.3f} nA "
              f"(pump {leak_pump * 1e9:+.3f} nA), {figures['c_int'][-1] * 1e12:.4f} pF "
              f"(pump {c_pump * 1e12:.4f} pF)", flush=True)
    return {name: np.array(values) for name, values in figures.items()}, taps


def preset_waves(corner, folder, taps, c_pump):
    """vctrl through each preset strobe, as its share of the way from its start to the tap, by time from the strobe.

    Each strobe lasts one clk_ctrl period of 1.5 GHz, so a shorter clk_ctrl period reads its own part of the wave,
    and the run goes on past the strobe to show the switch's opening step. The pump, which ngspice can't solve in
    one matrix with the window, is stood in for by its capacitance on vctrl.
    """
    found = {}
    for name, (start, strobes, tap) in PRESET_STEPS.items():
        pulse = decks.pwl([(0, 0), (PRESET_AT, 0), (PRESET_AT + 30e-12, corner.vdd), (PRESET_AT + STROBE, corner.vdd),
                           (PRESET_AT + STROBE + 30e-12, 0)])
        sources = [f"v{pin} {pin} 0 {pulse if pin in strobes else 0}" for pin in ("preset_up", "preset_dn")]
        lines = [*head(corner, f"vctrl preset {name}"), *vctrl_lines(corner, band=LAG_BAND), f"cpump vctrl 0 {c_pump:.6g}",
                 *sources, f".ic v(vctrl)={decks.window(corner.vdd, start):.6g}", ".control", "set wr_singlescale",
                 "set wr_vecnames", "option numdgt=10",
                 f"tran {PRESET_STEP:g} {PRESET_AT + STROBE + OPENING + 0.5e-9:g} 0 {PRESET_STEP:g}",
                 f"wrdata preset_{name}.txt v(vctrl) v({tap})", "quit", ".endc", ".end", ""]
        sim.run("\n".join(lines), f"vctrl_preset_{name}", folder)
        data = np.loadtxt(folder / f"preset_{name}.txt", skiprows=1)
        target = float(np.interp(PRESET_AT + STROBE, data[:, 0], data[:, 2]))
        times, shares = step_wave(data[:, 0], data[:, 1], PRESET_AT, target)
        found[name] = {"time": times.tolist(), "share": shares.tolist()}
        low = float(np.min(shares[times < STROBE]))
        high = float(np.max(shares[times < STROBE]))
        print(f"model: preset {name} from x {start:g}: 63 % after {time_constant(data[:, 0], data[:, 1], PRESET_AT) * 1e9:.3f} ns, "
              f"share {low:.3f} to {high:.3f} in the strobe, {share_at(found[name], STROBE):.4f} at its end, "
              f"{share_at(found[name], STROBE + OPENING):.4f} after the switch opened", flush=True)
    return found


def step_wave(time, value, start, target=None):
    """Share of a step made after start, (value - before) / (target - before), on a 20 ps grid from start.

    The target is the settled final value unless given.
    """
    time, value = np.asarray(time, dtype=float), np.asarray(value, dtype=float)
    if time.size < 3 or time.shape != value.shape or not np.all(np.isfinite(value)) or np.any(np.diff(time) <= 0):
        raise sim.SimulationError("the step waveform is empty, unordered or holds a non-number")
    if not time[0] <= start < time[-1]:
        raise sim.SimulationError("the step lies outside its waveform")
    before = float(np.interp(start, time, value))
    final = float(np.mean(value[time > time[-1] - 0.1 * (time[-1] - start)])) if target is None else float(target)
    if abs(final - before) < 1e-3:
        raise sim.SimulationError(f"the waveform stepped only {(final - before) * 1e3:.2f} mV or uA")
    grid = np.arange(0.0, time[-1] - start, WAVE_STEP)
    return grid, (np.interp(start + grid, time, value) - before) / (final - before)


def share_at(wave, time):
    """A step wave's share at a time after its step, held at its last value beyond the run."""
    return model.share_at(wave, time)


def time_constant(time, value, start):
    """Time after start at which a settling waveform has made 1 - 1/e of its way to its final value."""
    time, value = np.asarray(time, dtype=float), np.asarray(value, dtype=float)
    if time.size < 3 or time.shape != value.shape or not np.all(np.isfinite(value)):
        raise sim.SimulationError("the settling waveform is empty or holds a non-number")
    before = float(np.interp(start, time, value))
    final = float(np.mean(value[time > time[-1] - 0.1 * (time[-1] - start)]))
    if abs(final - before) < 1e-3:
        raise sim.SimulationError(f"the waveform moved only {(final - before) * 1e3:.2f} mV")
    share = (value - before) / (final - before)
    later = np.flatnonzero((time > start) & (share >= 1 - np.exp(-1)))
    if later.size == 0:
        raise sim.SimulationError("the waveform never reached 63 % of its step")
    index = later[0]
    fraction = (1 - np.exp(-1) - share[index - 1]) / (share[index] - share[index - 1])
    return float(time[index - 1] + fraction * (time[index] - time[index - 1]) - start)


# pump DC currents

def pump_currents(corner, folder, levels=LEVELS):
    """Source and sink current of the pump at each level, each side switched on alone (A)."""
    found = {}
    for side in ("source", "sink"):
        lines = [*head(corner, f"pump {side} current"), "iref_pump vdd nbias 50u",
                 "xm_bias nbias nbias 0 0 sg13_lv_nmos w=5u l=1u", *idle_inputs(sink=side == "sink",
                                                                                  source=side == "source"),
                 "vctrl vctrl 0 0.6", "xpump late_p late_n early_p early_n pd_hold vctrl nbias vcml vdd 0 charge_pump",
                 decks.OPTIONS, ".control"]
        for index, level in enumerate(levels):
            lines += [f"alter vctrl dc = {decks.window(corner.vdd, level):.6g}", "op",
                      f"let current_{index} = i(vctrl)", f"print current_{index}"]
        lines += ["quit", ".endc", ".end", ""]
        text, _ = sim.run("\n".join(lines), f"pump_{side}", folder, analysis="op")
        values = np.array([sim.measured(text, f"current_{index}") for index in range(len(levels))])
        # ngspice's source current is positive into its + node: the source pushes into vctrl, the sink pulls
        found[side] = values if side == "source" else -values
    for name, values in found.items():
        print(f"model: pump {name} " + ", ".join(f"{value * 1e6:.1f}" for value in values) + " uA", flush=True)
    if np.any(found["source"] <= 0) or np.any(found["sink"] <= 0):
        raise sim.SimulationError("a pump current has the wrong sign")
    return found["source"], found["sink"]


# line

def window_delays(corner, folder, blocks=None, bands=range(line.BANDS), window=line.WINDOW, start=None, after=None):
    """Settled delay of each band at both window ends, both clocked where the band locks mid-window.

    The line delay follows the clock period too (about 0.14 ps per ps near lock), so both ends of a band share
    one clock. A band whose mean delay lies more than 10 % from half its clock runs again at twice that mean.
    start, a function of the clock, gives band LAG_BAND's delay at x = 0 in place of its point run, or None for
    the point run. after, a function of the band, its delays and its clock, runs once a band is settled.
    Returns the delays (bands x 2) and each band's clock, NaN for a band not asked for.
    """
    def end(band, x, period, attempt):
        found = start(period) if start is not None and band == LAG_BAND and x == 0.0 else None
        if found is not None:
            return found
        return line.fixed_point(corner, folder, band, x, period, blocks,
                                f"model_band{band}_x{x:g}" + ("_again" if attempt else ""), LINE_DECK, window)

    known, clocks = {}, {}
    for band in bands:
        period = (line.guess(known, band, 0.0) + line.guess(known, band, 1.0)) if known \
            else 2 * FIRST_ESTIMATE / line.RATIO ** band
        for attempt in range(2):
            ends = [end(band, x, period, attempt) for x in (0.0, 1.0)]
            if not all(np.isfinite(ends)) or min(ends) <= 0:
                raise sim.SimulationError(f"band {band}: line delays {ends} are not positive numbers")
            print(f"model: band {band}: {ends[0] * 1e12:.2f} to {ends[1] * 1e12:.2f} ps with a "
                  f"{period * 1e12:.1f} ps clock", flush=True)
            if abs(sum(ends) - period) <= RERUN_SHARE * period:
                break
            period = sum(ends)
        known[(band, 0.0)], known[(band, 1.0)] = ends
        clocks[band] = period
        if after is not None:
            after(band, np.array(ends), period)
    delays = np.array([[known.get((band, x), np.nan) for x in (0.0, 1.0)] for band in range(line.BANDS)])
    return delays, np.array([clocks.get(band, np.nan) for band in range(line.BANDS)])


def period_slope(corner, folder, delays, blocks=None, window=line.WINDOW):
    """Slope of the line delay against the clock period near lock, at band 1 mid-window (one run, two clocks)."""
    inverse = 1.0 / delays[LAG_BAND]
    lock = 2.0 / (inverse[0] + 0.5 * (inverse[1] - inverse[0]))
    periods = [0.95 * lock, 1.05 * lock]
    found = line.point_run(corner, folder, LAG_BAND, 0.5, periods, blocks, PERIOD_RUN, top=LINE_DECK,
                           window=window)
    slope = float((found[1] - found[0]) / (periods[1] - periods[0]))
    print(f"model: band {LAG_BAND} x 0.5: {found[0] * 1e12:.2f} ps at {periods[0] * 1e12:.1f} ps, "
          f"{found[1] * 1e12:.2f} ps at {periods[1] * 1e12:.1f} ps, slope {slope:.4f}", flush=True)
    return slope


def temperature_coefficients(corner, folder, delay, period, blocks=None, window=line.WINDOW):
    """Relative change of the line delay per K and per K^2 about the corner's temperature.

    The lag point of the line (band 1 at x = 1) runs at the two other temperatures of -40, 27 and 125 C; its
    delay at the corner's own temperature comes from the band sweep, with the same clock.
    """
    band, x = LAG_BAND, LAG_STEP[1]
    found = {}
    for temp in TEMPS:
        if abs(temp - corner.temp) < 0.5:
            found[temp] = delay
            continue
        other = dataclasses.replace(corner, temp=temp)
        found[temp] = line.fixed_point(other, folder, band, x, period, blocks, f"model_temp{temp:+.0f}", LINE_DECK,
                                       window)
        print(f"model: band {band} x {x:g} at {temp:+.0f} C: {found[temp] * 1e12:.2f} ps", flush=True)
    if corner.temp not in found:
        raise sim.SimulationError(f"the corner's temperature {corner.temp:+.0f} C is not one of {TEMPS}")
    return fit_temperature(list(found), list(found.values()), corner.temp)


def fit_temperature(temps, delays, reference):
    """(a1, a2) with D(T) / D(reference) = 1 + a1 (T - reference) + a2 (T - reference)^2, through three points."""
    temps = np.asarray(temps, dtype=float)
    delays = np.asarray(delays, dtype=float)
    if temps.size != 3 or delays.shape != temps.shape or not np.all(np.isfinite(delays)) or np.any(delays <= 0):
        raise sim.SimulationError("the temperature fit needs three positive delays")
    rise = temps - reference
    a2, a1, a0 = np.polyfit(rise, delays, 2)
    return float(a1 / a0), float(a2 / a0)


def step_waves(corner, folder, band, period, blocks=None, directions=("rise", "fall"), bands=True, start=None):
    """The line's 1/D after steps in one staircase run at a clock, each as its share of the step by time.

    A vctrl step across the window in a band, up (rise, x = 0 to 1) and down (fall, x = 1 to 0), and, with bands,
    a band step up to the next band at x = 1 and back down at x = 0 with vctrl held. The band groups switch at the
    output mirror, after the V-to-I, so a band step wave is the band's whole path to the line. A direction left
    out takes the other's wave. Returns the vctrl step waves, the band step waves (None without bands) and the
    settled delay of the run's start point read with the window start (None without start).
    """
    other = band + 1 if band + 1 < line.BANDS else band - 1
    up, down = (band, other) if other > band else (other, band)
    if bands:
        steps = [(band, 0.0, 0.0), (band, 1.0, VCTRL_HOLD), (other, 1.0, BAND_HOLD), (other, 0.0, VCTRL_HOLD),
                 (band, 0.0, BAND_HOLD)]
        names = [("lag", "rise"), ("band", "up" if other > band else "down"), ("lag", "fall"),
                 ("band", "down" if other > band else "up")]
    elif tuple(directions) == ("fall",):
        steps, names = [(band, 1.0, 0.0), (band, 0.0, VCTRL_HOLD)], [("lag", "fall")]
    else:
        steps, names = [(band, 0.0, 0.0), (band, 1.0, VCTRL_HOLD)], [("lag", "rise")]
        if "fall" in directions:
            steps.append((band, 0.0, VCTRL_HOLD))
            names.append(("lag", "fall"))
    if bands and (up, down) != (1, 2):
        print(f"model: band steps between bands {up} and {down}", flush=True)
    responses, start_delay, waves = line.step_responses(corner, folder, steps, period, blocks, "model_steps",
                                                        top=LINE_DECK, start=start,
                                                        saves=JOIN_DEVICES if bands else ())
    lags, band_waves, join = {}, ({} if bands else None), ({} if bands else None)
    current = sum(waves[device] for device in JOIN_DEVICES) if bands else None
    starts, holds = line.staircase_times(steps, period)
    for index, ((kind, name), (times, shares, drift)) in enumerate(zip(names, responses), start=1):
        wave = {"time": times.tolist(), "share": shares.tolist()}
        (lags if kind == "lag" else band_waves)[name] = wave
        what = f"a vctrl step ({name})" if kind == "lag" else f"a band step {name}"
        print(f"model: 1/D after {what}: 63 % after {model.rise_time(wave) * 1e12:.0f} ps, peak "
              f"{max(shares):.3f} of the step, {drift * 100:+.2f} % still moving over the last 2 ns", flush=True)
        if bands:
            join[name] = join_share(waves["time"], current, starts[index], holds[index])
            print(f"model: tail current after {what}: 63 % after {model.rise_time(join[name]) * 1e12:.0f} ps, "
                  f"peak {max(join[name]['share']):.3f} of the step", flush=True)
    for name in ("rise", "fall"):
        lags.setdefault(name, lags[directions[0]])
    return lags, band_waves, start_delay, join


def join_lag(pairs, checks=(), knots=JOIN_KNOTS, smoothing=JOIN_SMOOTHING):
    """The line's 1/D after a step of the tail current, from steps whose tail current and 1/D were both read.

    Each pair holds the tail current's share of a step (a wave on a fine grid) and the line's 1/D share of the same
    step (a wave at the line's own stamps). The lag is a step response that rises linearly between the knots, from
    zero at the first to one at the last, and each 1/D share is the tail current's share seen through it: a sum of
    the current's mean over each knot interval, weighted by the lag's rise there. The rises come from least squares
    over the pairs, with their sum held at one and a small penalty on the impulse response's curvature. Returns
    the lag on a 20 ps grid from the first knot (it may start before the step), and the rms misfit of each pair
    and then of each pair in checks, which the fit does not use.
    """
    knots = np.asarray(knots, dtype=float)
    if knots.ndim != 1 or knots.size < 3 or np.any(np.diff(knots) <= 0):
        raise sim.SimulationError("the lag's knots must rise")
    rows, targets = lag_rows(pairs, knots)
    if rows.shape[0] < knots.size:
        raise sim.SimulationError(f"{rows.shape[0]} line delays for a lag of {knots.size - 1} rises")
    count = knots.size - 1
    curvature = np.diff(np.eye(count) / (np.diff(knots)[:, None] / 1e-9), 2, axis=0)
    system = np.block([[2 * rows.T @ rows + 2 * smoothing * curvature.T @ curvature, np.ones((count, 1))],
                       [np.ones((1, count)), np.zeros((1, 1))]])
    rises = np.linalg.solve(system, np.concatenate([2 * rows.T @ targets, [1.0]]))[:count]
    misfits = []
    for pair in [*pairs, *checks]:
        pair_rows, pair_targets = lag_rows([pair], knots)
        misfits.append(float(np.sqrt(np.mean((pair_rows @ rises - pair_targets) ** 2))))
    grid = np.arange(knots[0], knots[-1] + WAVE_STEP / 2, WAVE_STEP)
    share = np.interp(grid, knots, np.concatenate([[0.0], np.cumsum(rises)]))
    return {"time": grid.tolist(), "share": share.tolist()}, misfits


def lag_rows(pairs, knots):
    """For every 1/D share of the pairs after its step, the tail current's mean share over each knot interval
    before it, and that 1/D share."""
    rows, targets = [], []
    for index, (current, delay) in enumerate(pairs):
        times, shares = (np.asarray(current[key], dtype=float) for key in ("time", "share"))
        stamps, found = (np.asarray(delay[key], dtype=float) for key in ("time", "share"))
        if times.size < 3 or shares.shape != times.shape or stamps.size < 3 or found.shape != stamps.shape \
                or not np.all(np.isfinite(shares)) or not np.all(np.isfinite(found)) or np.any(np.diff(times) <= 0) \
                or np.any(np.diff(stamps) <= 0):
            raise sim.SimulationError(f"step {index} of the lag fit is empty, unordered or holds a non-number")
        # the current's integral, zero before its step and growing at its last share after its wave
        area = np.concatenate([[0.0], np.cumsum(0.5 * (shares[1:] + shares[:-1]) * np.diff(times))])
        for stamp, share in zip(stamps[1:], found[1:]):
            at = stamp - knots
            inside = np.interp(np.clip(at, times[0], times[-1]), times, area)
            integral = np.where(at < times[0], 0.0, inside + np.maximum(at - times[-1], 0.0) * shares[-1])
            rows.append((integral[:-1] - integral[1:]) / np.diff(knots))
            targets.append(share)
    return np.array(rows), np.array(targets)


def join_share(time, current, step_at, hold, final=JOIN_FINAL):
    """Share of a step of the tail current made by time from the step, on a 20 ps grid to the end of its hold.

    The old current is the mean over the final 2 ns before the step and the new one that over the last 2 ns of
    the hold.
    """
    time, current = np.asarray(time, dtype=float), np.asarray(current, dtype=float)
    if time.size < 3 or time.shape != current.shape or not np.all(np.isfinite(current)) \
            or np.any(np.diff(time) <= 0):
        raise sim.SimulationError("the tail current waveform is empty, unordered or holds a non-number")
    # Let the last hold end a little past the waveform, since the deck gives its stop time to six digits
    if step_at - final < time[0] or step_at + hold > time[-1] * (1 + 1e-5) or hold <= final:
        raise sim.SimulationError("the tail current step lies outside its waveform")
    end = min(step_at + hold, float(time[-1]))
    grid = np.arange(0.0, hold, WAVE_STEP)
    before = float(np.mean(np.interp(np.linspace(step_at - final, step_at, 101), time, current)))
    after = float(np.mean(np.interp(np.linspace(end - final, end, 101), time, current)))
    if abs(after - before) < 0.01 * abs(before):
        raise sim.SimulationError(f"the tail current moved only from {before * 1e6:.1f} to {after * 1e6:.1f} uA")
    shares = (np.interp(step_at + grid, time, current) - before) / (after - before)
    return {"time": grid.tolist(), "share": shares.tolist()}


def staircase_start(corner, folder, blocks, directions, hops, window, found):
    """A function of band LAG_BAND's clock that runs the step responses there and gives the settled delay at x = 0
    from their first segment, or None where that segment has not settled; found keeps the waves and the clock.

    The staircase starts from band LAG_BAND at x = 0, clocked as the band sweep clocks that point, so its first
    segment is that point's run and the sweep needs no run of its own there.
    """
    def run(period):
        lags, bands, delay, join = step_waves(corner, folder, LAG_BAND, period, blocks, directions, hops, window)
        found.update(waves=(lags, bands, join), period=period)
        if delay is not None:
            print(f"model: band {LAG_BAND} x 0 from the step responses' start: {delay * 1e12:.2f} ps", flush=True)
        return delay
    return run


# the whole set

def measure(corner, fclk, folder, pump_bench, blocks=None, line_bands=None, levels=LEVELS, hops=True, slope=0.0,
            directions=("rise", "fall")):
    """Every block figure of the model at one corner. pump_bench runs the detector and pump charge table once the
    line has run, and may give the clock it ran at (period), else fclk's.

    With line_bands, a dict of band: (delays at x = 0 and 1, clock period) that the loop or hop bench measured,
    only those bands are known (the others hold NaN), the band sweep and the temperature runs are skipped, the
    period slope is the one given, and the vctrl step responses are taken in the first of them at its clock, in the
    directions given. The pump and vctrl figures are measured at each control level. Without hops, the preset and band
    step waves are left out, and the model fails if a run strobes a preset or changes band. Without line_bands, the
    sweep reads its points in POINT_WINDOW, and the step responses run in the sweep in place of band LAG_BAND's point
    at x = 0.
    """
    print(f"model: measuring the blocks at corner {corner.name}", flush=True)
    loads, taps = vctrl_loads(corner, folder, levels)
    i_src, i_snk = pump_currents(corner, folder, levels)
    staircase, slopes = {}, {}
    if line_bands is None:
        # Run the period slope while the newest operating point is the band's own, a cheaper start than another band's
        def after(band, ends, clock):
            if band == LAG_BAND:
                rows = np.full((line.BANDS, 2), np.nan)
                rows[band] = ends
                slopes[band] = period_slope(corner, folder, rows, blocks, POINT_WINDOW)

        delays, clocks = window_delays(corner, folder, blocks, window=POINT_WINDOW,
                                       start=staircase_start(corner, folder, blocks, directions, hops, POINT_WINDOW,
                                                             staircase), after=after)
        band, period = LAG_BAND, clocks[LAG_BAND]
        slope = slopes[LAG_BAND]
        coefficients = temperature_coefficients(corner, folder, delays[LAG_BAND, 1], period, blocks, POINT_WINDOW)
    else:
        delays = np.full((line.BANDS, 2), np.nan)
        clocks = np.full(line.BANDS, np.nan)
        for known, (ends, known_period) in line_bands.items():
            delays[known] = ends
            clocks[known] = known_period
        band = next(iter(line_bands))
        period = clocks[band]
        coefficients = (0.0, 0.0)
    charges = pump_bench(corner, fclk, folder, tuple(levels))
    presets = None
    if hops:
        presets = preset_waves(corner, folder, taps, float(np.mean(loads["c_pump"])))
    if staircase.get("waves") and staircase["period"] == period:
        responses, bands, join = staircase["waves"]
    else:
        responses, bands, _, join = step_waves(corner, folder, band, period, blocks, directions, bands=hops)
    lag = None
    if hops:
        lag, misfits = join_lag([(join["up"], bands["up"]), (join["down"], bands["down"])],
                                [(join["rise"], responses["rise"]), (join["fall"], responses["fall"])])
        print(f"model: lag after the join: 63 % after {model.rise_time(lag) * 1e12:+.0f} ps, rms misfit "
              f"{misfits[0]:.4f} and {misfits[1]:.4f} of the band steps up and down it is fitted to, and "
              f"{misfits[2]:.4f} and {misfits[3]:.4f} of the vctrl steps through it", flush=True)
    print(f"model: temperature coefficients {coefficients[0] * 1e6:+.1f} ppm/K, {coefficients[1] * 1e6:+.3f} ppm/K^2",
          flush=True)
    return model.Params(vdd=corner.vdd, period_measured=charges.get("period", 1.0 / fclk), delay=delays,
                        clocks=clocks, period_slope=slope, temp_ref=corner.temp, temp_coeff=coefficients,
                        lag_waves=responses,
                        levels=list(levels), gain=charges["gain"], charge_zero=charges["charge_zero"],
                        reset_width=charges["reset_width"], i_src=i_src, i_snk=i_snk,
                        i_leak_pump=loads["i_leak_pump"], i_leak=loads["i_leak"], c_int=loads["c_int"],
                        preset_waves=presets, preset_strobe=STROBE, band_waves=bands, join_waves=join, join_lag=lag,
                        source={"corner": corner.name}, **taps)


def report(params, stream=sys.stdout):
    """The parameters, one a line, as the model takes them."""
    rows = [("vdd", f"{params.vdd:.4f} V"), ("temperature", f"{params.temp_ref:+.0f} C"),
            ("reset width", f"{params.reset_width * 1e12:.1f} ps"),
            ("line lag", f"{params.lag * 1e12:.0f} ps"),
            ("delay tempco", f"{params.temp_coeff[0] * 1e6:+.1f} ppm/K, {params.temp_coeff[1] * 1e6:+.3f} ppm/K^2"),
            ("ladder", f"V_lo {params.v_lo:.4f}, V_up {params.v_up:.4f}, V_dn {params.v_dn:.4f}, "
                       f"V_hi {params.v_hi:.4f} V")]
    rows += [(f"band {band}", f"{params.delay[band, 0] * 1e12:.2f} to {params.delay[band, 1] * 1e12:.2f} ps "
                              f"with a {params.clocks[band] * 1e12:.1f} ps clock") for band in range(model.BANDS)]
    rows.append(("delay against clock period", f"{params.period_slope:.4f}"))
    for index, level in enumerate(params.levels):
        rows.append((f"pump at x {level:g}",
                     f"gain {params.gain[index] * 1e6:.1f} uA, zero-error charge {params.charge_zero[index] * 1e15:+.3f} fC, "
                     f"source {params.i_src[index] * 1e6:.1f} uA, sink {params.i_snk[index] * 1e6:.1f} uA, "
                     f"leakage {params.i_leak[index] * 1e9:+.3f} nA, C {params.c_int[index] * 1e12:.4f} pF"))
    for name, value in rows:
        print(f"model: {name}: {value}", file=stream, flush=True)
