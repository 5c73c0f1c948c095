#!/usr/bin/env python3
"""Detector and pump bench."""

import argparse
import os
import re
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))
from dll import decks, line, measure, sim  # noqa: E402

ERRORS_PS = (-40, -20, -10, -5, 0, 5, 10, 20, 40)
# The loop model takes the gain and the zero-error charge alone, from fewer errors
MODEL_ERRORS_PS = (-20, -10, 0, 10, 20)
# Control voltages as window fractions x (V_lo, mid-window, V_hi), one run each from its own operating point.
# The pump's common-node servos settle over about 1 us, far longer than a run, so a run that stepped vctrl
# would measure the later levels with the servos still at the first level's state.
LEVELS = (0.0, 0.5, 1.0)
# The detector runs with the pump at the level nearest mid-window only. At the other levels the pump runs alone,
# driven by the detector outputs recorded there, since its input followers load the detector alike at every vctrl.
# nbias is played back too, because the detector's tails put a ripple on it that moved every charge by 0.1 fC.
MIDDLE = 0.5
RECORDED = ("late_p", "late_n", "early_p", "early_n", "nbias")
GAIN_SPAN_PS = 20
# The charge creeps for two cycles after each step of the error (1.2 % from the second cycle to the third at
# -40 ps, 0.2 % after), so each error is measured in its third cycle
SETTLE_CYCLES = 2
MEASURE_CYCLES = 1
# The bypass capacitors of the pump's level shifts settle over 5 to 10 ns once pulses start, so the run
# begins with 15 ns at zero error and returns to zero error before the late side. At the slow corner the
# zero-error charge is still 0.1 fC short of its settled value after 15 ns, and it moves by 0.005 fC (0.03 ps
# of offset) a cycle at the end of the 15 ns at tt, so the offset follows the length of this warm-up.
WARM_CYCLES = 30
REWARM_CYCLES = 3
VCTRL_TOLERANCE = 1e-3
START = 200e-12
ENABLE = 50e-12
EDGE = 30e-12 / 0.8
# Start-up pairs: errors besides the line's shortest delay (band 0 at x = 0, measured at this corner), and
# the phases of pd_en against the reference
STARTUP_ERRORS = (-40e-12, 2e-12, 40e-12)
ENABLE_PHASES = (0.1, 0.3, 0.45, 0.7)
# The cases run one after another in one run, three periods each after four of clock alone. pd_en falls
# 2.4 periods into a case, after its first pair has ended and before the reference's falling edge, and the
# next case's pd_en rises 0.7 to 1.3 periods later.
STARTUP_LEAD = 4
STARTUP_CYCLES = 3
DISABLE_AT = 2.4
# Under mismatch each deck draws its device offsets in its own netlist order, so the pump's operating point, found
# alone, is not the state of the pump in the detector and pump deck, and the pump's servos follow over about 1 us.
# A settling run of that deck itself, clocks held and pd_en low, then gives the state to start from.
SETTLE_TIME = 6e-6
SETTLE_STEP = 20e-9


def options():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--corner", default="tt")
    parser.add_argument("--fclk", type=float, default=2.0e9)
    parser.add_argument("--startup", action="store_true",
                        help="check the first pulse pairs after pd_en alone, without the charge per cycle")
    return parser.parse_args()


# measurements

def charge_per_cycle(time, current, bounds):
    """Mean charge per cycle in fC between consecutive boundary times, from the current into vctrl's source."""
    time = np.asarray(time, dtype=float)
    current = np.asarray(current, dtype=float)
    bounds = np.asarray(bounds, dtype=float)
    if time.shape != current.shape or time.size < 2:
        raise ValueError("time and current differ in length or hold fewer than two points")
    if not np.all(np.isfinite(current)):
        raise ValueError("current holds a non-finite value")
    if bounds.size < 2:
        raise ValueError("fewer than two cycle boundaries")
    if np.any(np.diff(bounds) <= 0):
        raise ValueError("cycle boundaries do not increase")
    if bounds[0] < time[0] or bounds[-1] > time[-1]:
        raise ValueError("cycle boundaries lie outside the waveform")

    # integrate with the boundaries inserted as points
    inside = (time > bounds[0]) & (time < bounds[-1])
    points = np.sort(np.concatenate([bounds, time[inside]]), kind="stable")
    values = np.interp(points, time, current)
    charge = np.sum(0.5 * (values[1:] + values[:-1]) * np.diff(points))
    return 1e15 * charge / (bounds.size - 1)


def checked(errors_ps, charges_fc):
    """Errors and charges as arrays of one length, every charge a number."""
    errors = np.asarray(errors_ps, dtype=float)
    charges = np.asarray(charges_fc, dtype=float)
    if errors.shape != charges.shape:
        raise ValueError("errors and charges differ in length")
    if not np.all(np.isfinite(charges)):
        raise ValueError("a charge is not a number")
    return errors, charges


def gain_and_offset(errors_ps, charges_fc, span_ps=GAIN_SPAN_PS):
    """Gain in uA (fC/ps x 1000, positive when the charge falls as the error rises) and offset in ps.

    The gain is the least-squares slope over |e| <= span, the offset the charge at zero error over that
    slope. The offset is None when the gain has the wrong sign.
    """
    errors, charges = checked(errors_ps, charges_fc)
    near = np.abs(errors) <= span_ps
    if not np.any(errors[near] > 0) or not np.any(errors[near] < 0):
        raise ValueError(f"the fit needs errors of both signs within {span_ps} ps")
    zero = np.flatnonzero(errors == 0)
    if zero.size != 1:
        raise ValueError("exactly one case must have zero error")
    gain = -1e3 * np.polyfit(errors[near], charges[near], 1)[0]
    if gain <= 0:
        return gain, None
    return gain, abs(charges[zero[0]]) / (gain / 1e3)


def wrong_sign(errors_ps, charges_fc):
    """Nonzero errors whose charge does not oppose them. A zero charge counts as wrong."""
    errors, charges = checked(errors_ps, charges_fc)
    nonzero = errors != 0
    return int(np.count_nonzero(np.sign(charges[nonzero]) != -np.sign(errors[nonzero])))


def schedule(errors_ps=ERRORS_PS, history=()):
    """The error of every cycle of the run, and for each error the cycles whose charge is measured.

    The errors of history come first, then zero for WARM_CYCLES, the early errors in rising size, zero again,
    and the late errors in rising size.
    """
    if list(errors_ps).count(0) != 1:
        raise ValueError("exactly one error must be zero")
    early = sorted((e for e in errors_ps if e < 0), reverse=True)
    late = sorted(e for e in errors_ps if e > 0)
    segments = [(0, WARM_CYCLES)] + [(e, SETTLE_CYCLES + MEASURE_CYCLES) for e in early]
    segments += [(0, REWARM_CYCLES)] + [(e, SETTLE_CYCLES + MEASURE_CYCLES) for e in late]
    cycles, measured = [float(error) for error in history], {}
    for error, count in segments:
        first = len(cycles)
        cycles += [error] * count
        measured.setdefault(error, list(range(first + count - MEASURE_CYCLES, first + count)))
    return cycles, measured


def feedback_pwl(period, cycle_errors_ps, swing=0.3):
    """PWL points, relative to vcml, of the feedback source's two sides.

    The feedback edge of reference edge k rises one period after it, late by that cycle's error.
    """
    plus, minus = [(0.0, -swing)], [(0.0, 0.0)]
    for index, error in enumerate(cycle_errors_ps):
        rise = START + (index + 1) * period + error * 1e-12
        for at, level in ((rise, 0.0), (rise + period / 2, -swing)):
            plus += [(at, plus[-1][1]), (at + EDGE, level)]
            minus += [(at, minus[-1][1]), (at + EDGE, -swing - level)]
    return plus, minus


def cycle_windows(time, ref, period, count):
    """Falling reference edges that bound cycles 0 to count - 1; cycle k holds reference edge k + 1."""
    falls = measure.crossings(time, ref, 0.0, "fall")
    if falls.size < count + 1:
        raise ValueError(f"{falls.size} falling reference edges, {count + 1} needed")
    falls = falls[:count + 1]
    slip = falls - (falls[0] + period * np.arange(count + 1))
    if np.max(np.abs(slip)) > period / 4:
        raise ValueError("the reference edges do not follow the period")
    return falls


def segment_figures(time, ref, fb, late, early, current, vctrl, period, target, errors_ps=ERRORS_PS, pump_time=None,
                    history=()):
    """Applied error (ps), charge per cycle (fC) and pulse widths (ps) of each error, in the order given.

    current and vctrl may come from a run of the pump alone, on its own time axis pump_time. vctrl must sit
    within VCTRL_TOLERANCE of the target voltage through every measured cycle. The run's schedule starts with the
    errors of history.
    """
    pump_time = time if pump_time is None else np.asarray(pump_time, dtype=float)
    if np.shape(current) != pump_time.shape or np.shape(vctrl) != pump_time.shape:
        raise ValueError("the pump's current or vctrl differs in length from its time axis")
    cycles, measured = schedule(errors_ps, history)
    falls = cycle_windows(time, ref, period, len(cycles))
    ref_edges = measure.crossings(time, ref, 0.0, "rise")
    fb_edges = measure.crossings(time, fb, 0.0, "rise")
    found = []
    for error in errors_ps:
        indices = measured[error]
        start, stop = falls[indices[0]], falls[indices[-1] + 1]
        inside = (pump_time >= start) & (pump_time <= stop)
        if not np.any(inside) or np.max(np.abs(vctrl[inside] - target)) > VCTRL_TOLERANCE:
            raise ValueError(f"error {error} ps: vctrl is not at {target:.4f} V in the measured cycles")
        edges = ref_edges[(ref_edges > start) & (ref_edges < stop)]
        applied = measure.cycle_errors(edges, fb_edges, period)
        if edges.size != len(indices) or not np.all(np.isfinite(applied)):
            raise ValueError(f"error {error} ps: reference and feedback edges do not pair in the measured cycles")
        widths = []
        for signal in (late, early):
            found_pulses = [end - begin for begin, end in pulses(time, signal, start) if end < stop]
            if len(found_pulses) != len(indices):
                raise ValueError(f"error {error} ps: {len(found_pulses)} pulses in {len(indices)} cycles")
            widths.append(1e12 * float(np.mean(found_pulses)))
        charge = charge_per_cycle(pump_time, current, falls[indices[0]:indices[-1] + 2])
        found.append((1e12 * float(np.mean(applied)), charge, widths[0], widths[1]))
    return found


def pulses(time, signal, after, before=np.inf):
    """(start, end) of each positive pulse of a differential signal that starts between two times."""
    rises = measure.crossings(time, signal, 0.0, "rise")
    falls = measure.crossings(time, signal, 0.0, "fall")
    found = []
    for start in rises[(rises > after) & (rises < before)]:
        ends = falls[falls > start]
        if ends.size:
            found.append((start, ends[0]))
    return found


def first_pair(time, late, early, after, before=np.inf):
    """The first late and early pulses between two times: (late start, late width, early start, early width)."""
    late_pulses = pulses(time, late, after, before)
    early_pulses = pulses(time, early, after, before)
    if not late_pulses or not early_pulses:
        raise ValueError("no late or no early pulse while pd_en is high")
    (late_start, late_end), (early_start, early_end) = late_pulses[0], early_pulses[0]
    return late_start, late_end - late_start, early_start, early_end - early_start


def pairing_error(error, pair, tolerance):
    """Why a first pair does not match the error, or None. Width and start differences must both equal it."""
    late_start, late_width, early_start, early_width = pair
    if abs(error) > tolerance and (late_start < early_start) != (error > 0):
        return "first pulse of the wrong sign"
    if abs((late_width - early_width) - error) > tolerance:
        return f"width difference {1e12 * (late_width - early_width):.1f} ps"
    if abs((early_start - late_start) - error) > tolerance:
        return f"start difference {1e12 * (early_start - late_start):.1f} ps"
    return None


def release_error(pair, enabled, period):
    """Why a first pair starts before the mask can have released the flip-flops, or None.

    The mask sets on a falling reference edge after pd_en and releases half a period ahead of the next rising one,
    so no pulse of the designed pair starts within a quarter period of pd_en's rise. A pulse there is state left
    from before pd_en fell, whose widths can match the error by chance.
    """
    start = min(pair[0], pair[2])
    if start - enabled < period / 4:
        return f"first pulse {1e12 * (start - enabled):.1f} ps after pd_en, before the mask can release"
    return None


def startup_schedule(period, errors, phases=ENABLE_PHASES):
    """Feedback error of every cycle and the cases of the start-up run, each (error, phase, pd_en rise, pd_en fall).

    Case k opens at reference edge m = STARTUP_LEAD + 3k, and pd_en rises at the case's phase after it. The mask
    sets on the falling reference edge at m + 0.5 or, when pd_en rises close to it, at m + 1.5, so the first pair
    comes at reference edge m + 1 or m + 2. The feedback edges of reference edges m to m + 2 (cycles m - 1 to
    m + 1) are late by the case's error.
    """
    cases = [(error, phase) for error in errors for phase in phases]
    if not cases or not all(0 <= phase < 1 for _, phase in cases):
        raise ValueError("start-up cases need phases of pd_en from 0 up to one period")
    found, cycle_errors = [], []
    for index, (error, phase) in enumerate(cases):
        first = STARTUP_LEAD + STARTUP_CYCLES * index
        rise = START + (first + phase) * period
        found.append((error, phase, rise, START + (first + DISABLE_AT) * period))
        cycle_errors += [error * 1e12] * (first + 2 - len(cycle_errors))
    return cycle_errors, found


def enable_pwl(cases, vdd):
    """pd_en rising and falling for every start-up case, with 50 ps edges."""
    points = [(0.0, 0.0)]
    for _, _, rise, fall in cases:
        points += [(rise, 0.0), (rise + 50e-12, vdd), (fall, vdd), (fall + 50e-12, 0.0)]
    return decks.pwl(points)


# decks

def clock_lines(period, feedback=None):
    """Reference, feedback and sampler clocks from 50 ohm sources with 30 ps edges, through phase buffers.

    The feedback is a pulse a period after the reference, or the given PWL pair.
    """
    def pulse(high, delay):
        first, second = (-0.3, 0) if high else (0, -0.3)
        return f"pulse({first} {second} {delay} {EDGE:.4g} {EDGE:.4g} {period / 2 - EDGE:.6g} {period:.6g})"

    def clock(name, plus, minus):
        return [f"v{name}_p {name}_source_p vcml {plus}", f"v{name}_n {name}_source_n vcml {minus}",
                f"r{name}_p {name}_source_p {name}_in_p 50", f"r{name}_n {name}_source_n {name}_in_n 50",
                f"xb_{name} {name}_in_p {name}_in_n {name}_p {name}_n nbias vcml vdd 0 phase_buf"]

    fb_delay = f"{START + period:.6g}"
    fb = (decks.pwl(feedback[0]), decks.pwl(feedback[1])) if feedback else (pulse(True, fb_delay), pulse(False, fb_delay))
    return [".subckt clocks ref_p ref_n fb_p fb_n smp_p smp_n nbias vcml vdd",
            *clock("ref", pulse(True, f"{START:.6g}"), pulse(False, f"{START:.6g}")), *clock("fb", *fb),
            *clock("smp", pulse(True, f"{START + period / 4:.6g}"), pulse(False, f"{START + period / 4:.6g}")),
            ".ends clocks"]


def head(corner, title, bias=True):
    """Models, cells, supplies and, unless a recording drives nbias, the bias."""
    lines = [f"* {title}", *sim.header_lines(corner), ".option warn=1", ".param SWSOA=1", *sim.netlist_lines(),
             "", "* supplies and bias", f"vcml vcml 0 {corner.vcml}", f"vdd vdd 0 {corner.vdd}"]
    if bias:
        lines += ["iref vdd nbias 50u", "xm_bias nbias nbias 0 0 sg13_lv_nmos w=5u l=1u"]
    return lines + ["vhold pd_hold 0 0"]


CLOCKS = "xclocks ref_p ref_n fb_p fb_n smp_p smp_n nbias vcml vdd clocks"
DETECTOR = "xpd ref_p ref_n fb_p fb_n smp_p smp_n pd_en late_p late_n early_p early_n order_ok nbias vcml vdd 0 pd"
PUMP = "xpump late_p late_n early_p early_n pd_hold vctrl nbias vcml vdd 0 charge_pump"
SAVES = [f"v({node})" for node in ("ref_p", "ref_n", "fb_p", "fb_n", "late_p", "late_n", "early_p", "early_n",
                                   "pd_en", "vctrl", "nbias")] + ["i(vctrl)"]


def vctrl_source(level=0.5, path=None):
    """The vctrl source at a point x of the window, as a fraction of vdd, or along a path of (time, V) points."""
    if path is not None:
        return f"vctrl vctrl 0 {decks.pwl(path)}"
    return f"vctrl vctrl 0 {{{decks.window(1.0, level):.6g}*vdd}}"


def detector_point(corner, period, folder):
    """Node voltages at time zero of the clocks and the detector, found one after the other.

    pd_en is low and the clocks have not started, so every case starts from the same point. ngspice finds
    no operating point of the detector at every corner, so the detector is powered up instead, its inputs
    rising with vcml, and its state is read once it has settled.
    """
    clocks = [*head(corner, "clock operating point"), *clock_lines(period), CLOCKS, decks.OPTIONS]
    sim.run("\n".join(clocks + decks.op_control("clocks.txt")), "clocks_op", folder, analysis="op")
    found = decks.read_op(folder / "clocks.txt")

    inputs = ("ref_p", "ref_n", "fb_p", "fb_n", "smp_p", "smp_n", "nbias")
    models = [*sim.header_lines(corner), *sim.netlist_lines()]
    return found | decks.detector_state(corner, models, {node: found[node] for node in inputs}, folder)


def pump_point(corner, found, folder, level=0.5, path=None):
    """Node voltages at time zero of the pump, driven by the detector's outputs, with vctrl at a level (or at the
    start of a path)."""
    outputs = ("late_p", "late_n", "early_p", "early_n")
    name = f"pump_op_{level * 100:03.0f}"
    pump = [*head(corner, "pump operating point"), *(f"v{node} {node} 0 {found[node]:.9g}" for node in outputs),
            PUMP, vctrl_source(level, path), decks.OPTIONS]
    sim.run("\n".join(pump + decks.op_control(f"{name}.txt")), name, folder, analysis="op")
    return found | decks.read_op(folder / f"{name}.txt")


def held_sources(lines):
    """The deck's lines with every pulse source held at its first value."""
    held = []
    for line in lines:
        if " pulse(" in line:
            match = re.match(r"^(v\S+ \S+ \S+) pulse\(\s*([-+0-9.eE]+)\s+[-+0-9.eE]+\s", line)
            if not match:
                raise ValueError(f"unreadable pulse source: {line}")
            line = f"{match.group(1)} {match.group(2)}"
        held.append(line)
    return held


def settled_point(corner, period, part, folder, level=0.5):
    """The state of the detector and pump deck after SETTLE_TIME with its clocks held and pd_en low, from the parts'
    operating point."""
    name = f"settle_{level * 100:03.0f}"
    lines = [*head(corner, "detector and pump, settling"), *clock_lines(period), CLOCKS, "ven pd_en 0 0", DETECTOR,
             PUMP, vctrl_source(level), decks.OPTIONS.replace("method=trap", "method=gear"), *initial_lines(part)]
    lines = [*held_sources(lines), ".control", "set wr_singlescale", "set wr_vecnames", "option numdgt=10",
             f"tran {SETTLE_STEP:.4g} {SETTLE_TIME:.4g} {SETTLE_TIME - 5 * SETTLE_STEP:.4g} {SETTLE_STEP:.4g}",
             f"wrdata {name}.txt all", "quit", ".endc", ".end", ""]
    sim.run("\n".join(lines), name, folder, analysis="tran")
    state = decks.final_state(folder / f"{name}.txt")
    return part | {node: value for node, value in state.items() if node in part}


def initial_lines(part):
    """.ic lines that clamp every node at the parts' values for the operating point.

    The kit's thermal and substrate nodes are left free. Clamped, they sent the operating point to gmin stepping
    (5.5 s against 0.8 s at tt), and free they settle within 0.09 K of the detector power-up's temperatures.
    """
    return decks.cards(".ic", [(node, value) for node, value in decks.clamps(part)
                               if node not in ("vcml", "vdd", "pd_hold", "vctrl")])


def time_step(period):
    # At the typical corner and mid-window, a 5 ps step gives every charge within 0.04 fC, the gain within 0.7 % and the
    # offset within 0.02 ps of a 2.5 ps run, in two thirds of its time
    return min(5e-12, period / 100)


def transient(lines, stop, period, name, folder, saves):
    """Run a deck with the transient appended and return its time axis and waveforms by name."""
    step = time_step(period)
    lines = [*lines, ".control", "set wr_singlescale", "set wr_vecnames", "option numdgt=10",
             f"tran {step:.4g} {stop:.6g} 0 {step:.4g}", f"wrdata {name}.txt {' '.join(saves)}", "quit",
             ".endc", ".end", ""]
    decks.run_with_retries("\n".join(lines), step, name, folder, minutes=20)
    _, time, waves = measure.read_wrdata(folder / f"{name}.txt")
    return time, waves


def simulate(corner, period, part, stop, folder, name, enable=ENABLE, feedback=None, level=0.5, saves=SAVES):
    """Run the detector and pump from the parts' operating point and return the waveforms by name.

    enable is the time at which pd_en rises, or the PWL text of pd_en.
    """
    enable = enable if isinstance(enable, str) else f"pwl(0 0 {enable:.6g} 0 {enable + 50e-12:.6g} {{vdd}})"
    lines = [*head(corner, "detector and pump"), *clock_lines(period, feedback), CLOCKS, f"ven pd_en 0 {enable}",
             DETECTOR, PUMP, vctrl_source(level), decks.OPTIONS, *initial_lines(part)]
    return transient(lines, stop, period, name, folder, saves)


def recorded_sources(time, waves, nodes=RECORDED):
    """B sources that play back the given node voltages of a run.

    A PWL voltage source sets a breakpoint at every point, which cut the pump's time step below 1 ps and cost five
    times the points of the run recorded. A B source's pwl sets none.
    """
    time = np.asarray(time, dtype=float)
    if time.size < 2 or np.any(np.diff(time) <= 0):
        raise ValueError("the recorded time axis does not increase")
    lines = []
    for node in nodes:
        values = np.asarray(waves[f"v({node})"], dtype=float)
        if values.shape != time.shape or not np.all(np.isfinite(values)):
            raise ValueError(f"the recording of {node} is garbled")
        pairs = [f"{at:.12e}, {value:.9g}" for at, value in zip(time, values)]
        rows = [", ".join(pairs[index:index + 6]) for index in range(0, len(pairs), 6)]
        lines += [f"b{node} {node} 0 v = pwl(time,", *(f"+ {row}," for row in rows[:-1]), f"+ {rows[-1]})"]
    return lines


def replay(corner, period, part, stop, folder, name, level, time, waves):
    """Run the pump alone at a level, driven by the detector outputs and nbias of another run."""
    pump_nodes = {node: value for node, value in part.items() if node.startswith("xpump.")}
    lines = [*head(corner, "pump on recorded detector outputs", bias=False), *recorded_sources(time, waves), PUMP,
             vctrl_source(level), decks.OPTIONS, *initial_lines(pump_nodes)]
    return transient(lines, stop, period, name, folder, ["v(vctrl)", "i(vctrl)"])


def differential(waves, node):
    return waves[f"v({node}_p)"] - waves[f"v({node}_n)"]


# runs

def charge_runs(corner, fclk, folder, levels=LEVELS, errors_ps=ERRORS_PS, detector=None, settle=False):
    """(applied error, charge, late width, early width) of every error at each control level.

    The detector and pump run together at the level nearest mid-window, and the pump runs alone at the others.
    detector is the clocks' and detector's state at time zero, found here unless given. settle starts the run from
    settled_point, for one level only, since a replay deck draws other offsets again.
    """
    if settle and len(levels) != 1:
        raise ValueError("a settled start serves one level only")
    period = 1.0 / fclk
    cycles, _ = schedule(errors_ps)
    middle = min(levels, key=lambda level: abs(level - MIDDLE))
    print(f"pd_pump: corner {corner.name}, {fclk / 1e9:.3f} GHz, x {', '.join(map(str, levels))}, "
          f"errors {', '.join(map(str, errors_ps))} ps, {len(cycles)} cycles, detector at x = {middle:g}", flush=True)
    detector = detector or detector_point(corner, period, folder)
    stop = START + (len(cycles) + 1) * period

    # detector and pump
    part = pump_point(corner, detector, folder, middle)
    if settle:
        part = settled_point(corner, period, part, folder, middle)
    time, waves = simulate(corner, period, part, stop, folder, f"pd_pump_{middle * 100:03.0f}",
                           feedback=feedback_pwl(period, cycles), level=middle)
    edges = [differential(waves, node) for node in ("ref", "fb", "late", "early")]

    return level_figures(corner, period, detector, folder, "pd_pump", (levels, middle), (time, waves), edges,
                         errors_ps, stop)


def level_figures(corner, period, detector, folder, name, levels, run, edges, errors_ps, stop, history=(), digits=1):
    """Figures of each level from one detector run at the middle level, the pump alone replayed at the others."""
    levels, middle = levels
    time, waves = run
    found = {}
    for level in levels:
        pump_time, pump = time, waves
        if level != middle:
            part = pump_point(corner, detector, folder, level)
            pump_time, pump = replay(corner, period, part, stop, folder, f"{name}_{level * 100:03.0f}", level,
                                     time, waves)
        found[level] = segment_figures(time, *edges, pump["i(vctrl)"], pump["v(vctrl)"], period,
                                       decks.window(corner.vdd, level), errors_ps, pump_time, history)
        for (applied, charge, late_width, early_width), nominal in zip(found[level], errors_ps):
            print(f"{name}: x = {level:.{digits}f}, error {applied:+7.2f} ps, late {late_width:6.1f} ps, "
                  f"early {early_width:6.1f} ps, charge {charge:+8.3f} fC a cycle", flush=True)
            if abs(applied - nominal) > 1.0:
                raise ValueError(f"feedback {applied:.2f} ps late at the detector, {nominal} ps intended")
    return found


def model_figures(corner, fclk, folder, levels=LEVELS):
    """Gain (A), charge at zero error (C) at each level, and the mean reset width (s), for the loop model."""
    found = charge_runs(corner, fclk, folder, levels, MODEL_ERRORS_PS)
    gains, zeros, widths = [], [], []
    for level in levels:
        rows = found[level]
        gain, offset = gain_and_offset(MODEL_ERRORS_PS, [charge for _, charge, _, _ in rows])
        if offset is None:
            raise ValueError(f"the gain has the wrong sign at x = {level:g} ({gain:.1f} uA)")
        zero = rows[MODEL_ERRORS_PS.index(0)]
        gains.append(gain * 1e-6)
        zeros.append(zero[1] * 1e-15)
        widths.append((zero[2] + zero[3]) / 2 * 1e-12)
    return {"gain": np.array(gains), "charge_zero": np.array(zeros), "reset_width": float(np.mean(widths))}


def run_charge(corner, fclk, folder, detector=None):
    found = charge_runs(corner, fclk, folder, detector=detector)

    # figures, each level in turn
    charges = {level: [charge for _, charge, _, _ in rows] for level, rows in found.items()}
    fits = {level: gain_and_offset(ERRORS_PS, values) for level, values in charges.items()}
    for rows in found.values():
        for applied, *_ in rows:
            sim.figure("error_ps", applied)
    for values in charges.values():
        for charge in values:
            sim.figure("charge_fc", charge)
    for gain, _ in fits.values():
        sim.figure("gain_ua", gain)
    for _, offset in fits.values():
        if offset is not None:
            sim.figure("offset_ps", offset)
    sim.figure("wrong_sign", sum(wrong_sign(ERRORS_PS, values) for values in charges.values()))
    for rows in found.values():
        zero = rows[ERRORS_PS.index(0)]
        sim.figure("reset_width_ps", (zero[2] + zero[3]) / 2)
    reversed_levels = [f"x = {level:g} ({gain:.1f} uA)" for level, (gain, offset) in fits.items() if offset is None]
    if reversed_levels:
        raise ValueError(f"the gain has the wrong sign at {', '.join(reversed_levels)}, so no offset can be given")


def shortest_delay(corner, period, folder):
    """Line delay of band 0 at x = 0, the shortest of a cold start, as the detector sees it (s)."""
    delay = line.fixed_point(corner, folder, 0, 0.0, period, name="startup_line", top="line")
    print(f"pd_pump: band 0 at x = 0: line delay {delay * 1e12:.1f} ps", flush=True)
    return delay


def startup_pairs(time, waves, cases, vdd, period):
    """Start-up cases whose first pair after pd_en rises pairs the wrong edges, each case reported as it is read."""
    late, early = differential(waves, "late"), differential(waves, "early")
    rises = measure.crossings(time, waves["v(pd_en)"], vdd / 2, "rise")
    if rises.size != len(cases):
        raise ValueError(f"pd_en rose {rises.size} times for {len(cases)} start-up cases")
    failures = 0
    for (error, phase, _, fall), enabled in zip(cases, rises):
        try:
            pair = first_pair(time, late, early, enabled, fall)
            problem = (release_error(pair, enabled, period)
                       or pairing_error(error, pair, max(5e-12, 0.2 * abs(error))))
        except ValueError as fault:
            pair, problem = None, str(fault)
        failures += problem is not None
        detail = "" if pair is None else (
            f"first {'late' if pair[0] < pair[2] else 'early'} {1e12 * (min(pair[0], pair[2]) - enabled):6.1f} ps "
            f"after pd_en, late {1e12 * pair[1]:6.1f} ps, early {1e12 * pair[3]:6.1f} ps")
        print(f"pd_pump: error {error * 1e12:+7.1f} ps, pd_en at {phase:.2f} T: {detail}"
              f"{'' if problem is None else ', FAIL ' + problem}", flush=True)
    return failures


def run_startup(corner, fclk, folder, detector=None):
    """Start-up cases in one run from the detector's disabled state, with pd_en low between them."""
    period = 1.0 / fclk
    errors = (shortest_delay(corner, period, folder) - period / 2, *STARTUP_ERRORS)
    cycle_errors, cases = startup_schedule(period, errors)
    print(f"pd_pump: start-up pairs, corner {corner.name}, {fclk / 1e9:.3f} GHz, {len(cases)} cases", flush=True)
    part = pump_point(corner, detector or detector_point(corner, period, folder), folder)
    time, waves = simulate(corner, period, part, cases[-1][3] + 100e-12, folder, "startup",
                           enable=enable_pwl(cases, corner.vdd), feedback=feedback_pwl(period, cycle_errors))
    failures = startup_pairs(time, waves, cases, corner.vdd, period)
    sim.figure("startup_failures", failures)
    return failures


def main():
    args = options()
    corner = sim.from_environment(args.corner)
    fclk = float(os.environ.get("SIGNOFF_FCLK") or args.fclk)
    folder = sim.bench_folder("pd_startup" if args.startup else "pd_pump", corner, fclk)
    decks.count_fallbacks(folder, "pd_pump")
    try:
        detector = detector_point(corner, 1.0 / fclk, folder)
        if not args.startup:
            run_charge(corner, fclk, folder, detector)
        failures = run_startup(corner, fclk, folder, detector)
    except (sim.SimulationError, ValueError) as error:
        sim.fail(str(error))
    if args.startup and failures:
        sim.fail(f"{failures} start-up cases paired the wrong edges")


if __name__ == "__main__":
    main()
