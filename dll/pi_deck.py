"""Interpolator lane decks and their measurements"""

import argparse
import os
from dataclasses import dataclass

import numpy as np

from . import decks, measure, pi_code, sim

CODES = pi_code.CODES
LANE_LOAD = 50e-15
LINE_WIRE = 10e-15
# Output resistance of a drive-1 kit buffer, for lines whose edge does not matter
DRIVE_RESISTANCE = 3e3
EDGE = 30e-12
STEPS_PER_CYCLE = 50
# Tuning of the chain's stage current to half a period over four stages
TUNE_RUNS = 8
TUNE_TOLERANCE = 100e-15
TUNE_CYCLES = 4
START_CURRENT = {1.5e9: 110e-6, 2.0e9: 144e-6}
SETTLED_LSB = 0.5
CHAIN_LIMIT = 0.5e-12

PHASE_STAGE = """* bench CML stage, swing held at 300 mV
* The load resistor follows the tail current so that the current alone sets
* the delay. The 70 ohm term is the rppd end resistance at w = 1 um.
.subckt phase_stage in_p in_n out_p out_n nbias vcml vdd vss params: current=150u
xq_p out_n in_p emitter vss npn13G2 Nx=1
xq_n out_p in_n emitter vss npn13G2 Nx=1
xq_cascode emitter vdd source vss npn13G2 Nx=1
xm_tail source nbias vss vss sg13_lv_nmos w={0.106*current} l=1u ng=4
xr_p vcml out_p vss rppd w=1u l={(0.3/current-70)*1.006e-6/260}
xr_n vcml out_n vss rppd w=1u l={(0.3/current-70)*1.006e-6/260}
c_wire_p out_p vss 20f
c_wire_n out_n vss 20f
.ends phase_stage"""


@dataclass
class Lines:
    """A lane's code lines: their names in port order, and their levels for a schedule's entry."""

    names: tuple
    levels: object


LANE_LINES = Lines(tuple(pi_code.lines(0)), pi_code.levels)


def bench_setup(name, description):
    """A lane bench's corner, clocks and run folder, from signoff's variables or the command line."""
    parser = argparse.ArgumentParser(description=description)
    parser.add_argument("--corner", default="tt")
    parser.add_argument("--fclk", type=float, nargs="+", default=[1.5e9, 2.0e9])
    parser.add_argument("--blocks", help="another folder of block netlists")
    args = parser.parse_args()
    corner = sim.from_environment(args.corner)
    clocks = [float(os.environ["SIGNOFF_FCLK"])] if os.environ.get("SIGNOFF_FCLK") else args.fclk
    folder = sim.bench_folder(name, corner)
    print(f"{name}: corner {corner.name}, clocks {', '.join(f'{fclk / 1e9:.1f}' for fclk in clocks)} GHz, "
          f"runs in {folder}", flush=True)
    return corner, clocks, folder, args.blocks


def line_points(schedule, levels, line, high):
    """PWL points of one line over a schedule of (time, entry), or None if it never moves."""
    values = [levels(entry)[line] for _, entry in schedule]
    if len(set(values)) == 1:
        return None
    points = [(0.0, high * values[0])]
    for (time, _), before, after in zip(schedule[1:], values, values[1:]):
        if before != after:
            points += [(time, high * before), (time + EDGE, high * after)]
    return points


def line_sources(lane, schedule, lines, vdd, buffered=True):
    """A lane's code lines. A still line is a DC source. A moving one comes from a kit buffer of drive 1, as from
    a controller flip-flop's output stage, fed from a PWL, or where the edge does not matter, from the PWL
    through the buffer's output resistance."""
    out = []
    for line in lines.names:
        node = f"l{lane}_{line}"
        points = line_points(schedule, lines.levels, line, vdd)
        if points is None:
            out.append(f"v_{node} {node} 0 {vdd * lines.levels(schedule[0][1])[line]}")
            continue
        drive = (f"x_{node}_drive {node} {node}_d vdd_lanes 0 sg13g2_buf_1" if buffered
                 else f"r_{node} {node}_d {node} {DRIVE_RESISTANCE:g}")
        out += [f"v_{node}_d {node}_d 0 {decks.pwl(points)}", drive, f"c_{node} {node} 0 {LINE_WIRE:g}"]
    return out


def text(corner, fclk, current, schedules, stop, wave_file, saves, blocks=None, lines=LANE_LINES,
         title="interpolator lanes", loads=4, steps=None, buffered=True):
    """The phase chain at this stage current and a lane for each code schedule. Each tap carries the input
    stages of as many lanes as there are schedules, and of loads lanes at least."""
    period = 1.0 / fclk
    vdd, vcml = corner.vdd, corner.vcml
    out = [f"* {title}", *sim.header_lines(corner), ".option warn=1", ".param SWSOA=1",
           *sim.netlist_lines(blocks), f'.include "{decks.stdcells()}"', "", PHASE_STAGE, "",
           "* supplies, lanes apart from the chain",
           f"v_vcml vcml 0 {vcml}", f"v_vdd vdd 0 {vdd}",
           f"v_vcml_lanes vcml_lanes 0 {vcml}", f"v_vdd_lanes vdd_lanes 0 {vdd}",
           "", "* bias", "i_ref vdd nbias 50u", "xm_bias nbias nbias 0 0 sg13_lv_nmos w=5u l=1u",
           ".nodeset v(nbias)=0.48",
           "", "* clock, 50 ohm, 30 ps edges",
           "* Start the clock at its crossing, so that every pair is balanced in the operating point and",
           "* no npn13G2 starts hot on one side.",
           f"v_clock_p source_p start_p pulse({vcml - 0.3} {vcml} 0 30p 30p {period / 2 - 30e-12:.6g} {period:.6g})",
           f"v_clock_n source_n start_n pulse({vcml} {vcml - 0.3} 0 30p 30p {period / 2 - 30e-12:.6g} {period:.6g})",
           "v_start_p start_p 0 pwl(0 0.15 30p 0)", "v_start_n start_n 0 pwl(0 -0.15 30p 0)",
           "r_source_p source_p clock_p 50", "r_source_n source_n clock_n 50",
           "", "* phase chain, two shaping stages, four tap stages and a dummy"]
    chain = ["clock", "shape", "tap0", "tap1", "tap2", "tap3", "tap4", "tail"]
    names = ["shape1", "shape2", "stage1", "stage2", "stage3", "stage4", "stage5"]
    for name, node_in, node_out in zip(names, chain, chain[1:]):
        out.append(f"x_{name} {node_in}_p {node_in}_n {node_out}_p {node_out}_n nbias vcml vdd 0 phase_stage "
                   f"current={current:.6g}")
    out += ["", "* dummy input stages on tap4"]
    out += [f"x_dummy{index} tap4_p tap4_n dummy{index}_p dummy{index}_n nbias vcml vdd 0 pi_input"
            for index in range(4)]
    for lane in range(max(len(schedules), loads)):
        out += ["", f"* lane {lane}"]
        for index, (phase, tap) in enumerate((("ev0", 0), ("od0", 1), ("ev1", 2), ("od1", 3))):
            out.append(f"x_in{lane}{index} tap{tap}_p tap{tap}_n l{lane}_{phase}_p l{lane}_{phase}_n nbias "
                       "vcml_lanes vdd_lanes 0 pi_input")
        if lane >= len(schedules):
            continue
        out += line_sources(lane, schedules[lane], lines, vdd, buffered)
        inputs = " ".join(f"l{lane}_{phase}_{side}" for phase in ("ev0", "ev1", "od0", "od1") for side in "pn")
        codes = " ".join(f"l{lane}_{line}" for line in lines.names)
        out += [f"x_lane{lane} {inputs}", f"+ {codes}",
                f"+ lane{lane}_p lane{lane}_n nbias vcml_lanes vdd_lanes 0 pi",
                f"c_load{lane}_p lane{lane}_p 0 {LANE_LOAD:g}", f"c_load{lane}_n lane{lane}_n 0 {LANE_LOAD:g}"]
    step = period / (steps or STEPS_PER_CYCLE)
    # The lanes' idle selector switches start with their base-emitter junction reversed, and the operating
    # point of a lane then needs the shunt to converge
    out += ["", ".options method=trap noopiter klu rshunt=1e15", "", ".control", "set wr_singlescale",
            "set wr_vecnames", "option numdgt=10", f"save {' '.join(saves)}",
            f"tran 1p {stop:.6g} 0 {step:.6g}", f"wrdata {wave_file} {' '.join(saves)}", "quit", ".endc", ".end"]
    return "\n".join(out) + "\n"


def saves(lanes, supplies=False):
    names = ["v(tap0_p)", "v(tap0_n)", "v(tap4_p)", "v(tap4_n)"]
    names += [f"v(lane{lane}_{side})" for lane in range(lanes) for side in "pn"]
    return names + (["i(v_vcml_lanes)", "i(v_vdd_lanes)"] if supplies else [])


def run(corner, fclk, current, schedules, stop, folder, name, blocks=None, lines=LANE_LINES, supplies=False,
        loads=4, steps=None, buffered=True):
    """Run one lane deck; returns the waveforms by name, with time."""
    deck = text(corner, fclk, current, schedules, stop, f"{name}.txt", saves(len(schedules), supplies), blocks,
                lines, f"interpolator lanes, {name}", loads, steps, buffered)
    sim.run(deck, name, folder)
    _, time, waves = measure.read_wrdata(folder / f"{name}.txt")
    return dict(waves, time=time)


def differential(waves, node):
    return waves[f"v({node}_p)"] - waves[f"v({node}_n)"]


def rising(waves, node):
    return measure.crossings(waves["time"], differential(waves, node), 0.0, "rise")


def chain_error(waves, period, after):
    """Delay of the four tap stages against half a period, from the first reference edge after a time."""
    reference = rising(waves, "tap0")
    reference = reference[reference > after]
    far = rising(waves, "tap4")
    if reference.size == 0 or not np.any(far > reference[0]):
        raise sim.SimulationError("the phase chain has no reference or far edge to measure")
    return far[far > reference[0]][0] - reference[0] - period / 2


def start_current(fclk):
    """The chain's stage current for half a period at tt, or a guess in proportion to the clock."""
    return START_CURRENT.get(fclk, START_CURRENT[2.0e9] * fclk / 2.0e9)


def tune(corner, fclk, folder, blocks=None, loads=4, lanes=(), start=None, steps=None):
    """Stage current at which the four tap stages delay half a period, with every tap loaded by the input
    stages of this many lanes and the lanes held in the given states: a power law first, then secant steps
    within a factor of 2. A lane's input stage loads its tap less when it drives no lane."""
    period = 1.0 / fclk
    current = start or start_current(fclk)
    schedules = [[(0.0, state)] for state in lanes]
    previous = None
    for attempt in range(TUNE_RUNS):
        waves = run(corner, fclk, current, schedules, (TUNE_CYCLES + 1.1) * period, folder,
                    f"chain_{fclk / 1e9:.1f}ghz_{attempt}", blocks, loads=loads, steps=steps)
        error = chain_error(waves, period, (TUNE_CYCLES - 1) * period)
        print(f"chain at {fclk / 1e9:.1f} GHz: stage current {current * 1e6:.2f} uA, four stages "
              f"{(error + period / 2) * 1e12:.2f} ps against {period / 2 * 1e12:.2f} ps", flush=True)
        if abs(error) < TUNE_TOLERANCE:
            return current, error
        ratio = min(max((error + period / 2) / (period / 2), 0.5), 2.0)
        step = current * ratio ** 1.4
        if previous is not None:
            slope = (error - previous[1]) / (current - previous[0])
            if slope < 0:
                step = current - error / slope
        previous = (current, error)
        current = min(max(step, current / 2), 2 * current)
    raise sim.SimulationError(f"the phase chain is {error * 1e12:.2f} ps from half a period after {TUNE_RUNS} "
                              f"runs at {fclk / 1e9:.1f} GHz")


def walk(state, codes, start, period, hold, lead):
    """A lane's schedule from a state through steps of one code: (time, state) with the first at zero, the time
    of each weight step, and the end. The lane holds its state until start, then each code for hold cycles; a
    select that must move first does so lead cycles before its weight."""
    schedule, steps, time = [(0.0, state)], [], start
    for code in codes:
        states = pi_code.step(schedule[-1][1], code)
        if len(states) == 2:
            schedule.append((time, states[0]))
            time += lead * period
        schedule.append((time, states[-1]))
        steps.append(time)
        time += hold * period
    return schedule, steps, time


def wrapped(values, period):
    """Times folded into -T/2 to T/2."""
    return (np.asarray(values) + period / 2) % period - period / 2


def lane_cycles(waves, lane, period, start, end):
    """Per lane cycle whose rising edge falls from start to end: the edge's phase after the latest reference
    edge, and the lane's swing (peak to peak) from that edge to the next."""
    time = waves["time"]
    reference = rising(waves, "tap0")
    signal = differential(waves, f"lane{lane}")
    edges = measure.crossings(time, signal, 0.0, "rise")
    phases, swings = [], []
    for index in np.nonzero((edges > start) & (edges < end))[0]:
        before = reference[reference <= edges[index]]
        if before.size == 0 or index + 1 >= edges.size:
            raise sim.SimulationError(f"lane {lane} edge at {edges[index] * 1e9:.3f} ns has no reference edge "
                                      "before it or no lane edge after it")
        inside = (time >= edges[index]) & (time <= edges[index + 1])
        phases.append((edges[index] - before[-1]) % period)
        swings.append(np.ptp(signal[inside]))
    if len(phases) < 2:
        raise sim.SimulationError(f"lane {lane} has fewer than two cycles from {start * 1e9:.3f} to "
                                  f"{end * 1e9:.3f} ns")
    return np.array(phases), np.array(swings)


def step_figures(phases, swings, period):
    """Of one code step, from its own cycle to the end of its hold, the last cycle standing for the settled
    code: the largest distance from the settled phase (LSB), the first cycle from which every cycle is within
    half an LSB, and the smallest swing as a share of the settled one."""
    lsb = period / CODES
    distance = np.abs(wrapped(phases - phases[-1], period)) / lsb
    outside = np.nonzero(distance > SETTLED_LSB)[0]
    settle = int(outside[-1]) + 1 if outside.size else 0
    return float(np.max(distance)), settle, float(np.min(swings) / swings[-1])


def nonlinearity(steps, period):
    """DNL and INL (LSB) of a full turn from its code steps (s), and how far the steps add up from a period (LSB).

    The INL is taken about its mean. A turn whose steps miss a code, hold a non-number or add up to more than half
    an LSB from a period fails.
    """
    lsb = period / CODES
    steps = np.asarray(steps, dtype=float)
    if steps.shape != (CODES,) or not np.all(np.isfinite(steps)):
        raise sim.SimulationError(f"a turn needs {CODES} finite code steps, got {steps.size}")
    closure = (np.sum(steps) - period) / lsb
    if abs(closure) > SETTLED_LSB:
        raise sim.SimulationError(f"the code steps add up to {closure:+.3f} LSB from a period")
    dnl = steps / lsb - 1
    inl = np.cumsum(np.concatenate([[0.0], dnl[:-1]]))
    return dnl, inl - np.mean(inl), closure
