#!/usr/bin/env python3
"""Interpolator unit headroom and selector voltage."""

import importlib.util
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))
from dll import measure, pi_code, pi_deck, sim  # noqa: E402

# Each lane holds all 16 units on one bus, both buses and four selects between them, where the active bus sits
# lowest and its idle selectors see the most. The step runs are those of the code-step bench.
HELD_CODES = (0, 16, 32, 48)
WARM_CYCLES = 6
HELD_CYCLES = 4
STEPS = 40
REFERENCE_DRAIN = 0.30
SWEEP = (0.05, 0.60, 0.005)
UNITS = pi_code.UNITS
# Selector k of a bus takes the tail of pair 2k (even) or 2k + 1 (odd)
SELECTORS = tuple((f"{bus}{index}", f"tail{2 * index + (bus == 'odd')}", f"bus_{bus}")
                  for bus in ("even", "odd") for index in range(4))


def code_step_bench():
    spec = importlib.util.spec_from_file_location("pi_step_bench", Path(__file__).resolve().parent / "pi_step.py")
    module = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(module)
    return module


def inner_saves(lanes):
    names = []
    for lane in range(lanes):
        names += [f"v(x_lane{lane}.bus_even)", f"v(x_lane{lane}.bus_odd)"]
        names += [f"v(x_lane{lane}.tail{pair})" for pair in range(8)]
        names += [f"v(x_lane{lane}.unit{unit})" for unit in range(UNITS)]
    return names


def node(waves, lane, name):
    key = f"v(x_lane{lane}.{name})"
    if key not in waves:
        raise sim.SimulationError(f"no waveform {key}")
    return waves[key]


def window(time, start, end):
    inside = (time >= start) & (time <= end)
    if np.count_nonzero(inside) < 2:
        raise sim.SimulationError(f"fewer than two points from {start * 1e9:.3f} to {end * 1e9:.3f} ns")
    return inside


def lowest_cycle_mean(time, values, period, start, end):
    """Lowest mean of a waveform over each whole period from start to end, by the trapezoidal rule."""
    cycles = int(np.floor((end - start) / period + 1e-9))
    if cycles < 1:
        raise sim.SimulationError("the held window is shorter than a period")
    means = []
    for cycle in range(cycles):
        begin = start + cycle * period
        grid = np.linspace(begin, begin + period, 401)
        means.append(np.trapezoid(np.interp(grid, time, values), grid) / period)
    return float(min(means))


def largest_selector_vce(waves, lane, start, end):
    """The largest collector-emitter voltage of any of a lane's eight selectors from start to end, and which."""
    inside = window(waves["time"], start, end)
    worst = None
    for name, collector, emitter in SELECTORS:
        vce = float(np.max(node(waves, lane, collector)[inside] - node(waves, lane, emitter)[inside]))
        if worst is None or vce > worst[0]:
            worst = (vce, name)
    return worst


def unit_curve(corner, folder):
    """Drain current and saturation voltage of one unit source over its drain voltage, biased as in the lane
    decks."""
    start, stop, step = SWEEP
    device = "@n.xm_unit.nsg13_lv_nmos"
    lines = ["* interpolator unit source", *sim.header_lines(corner), "",
             f"v_vdd vdd 0 {corner.vdd}", "i_ref vdd nbias 50u", "xm_bias nbias nbias 0 0 sg13_lv_nmos w=5u l=1u",
             f"v_drain drain 0 {REFERENCE_DRAIN}", "xm_unit drain nbias 0 0 sg13_lv_nmos w=6.6u l=1u", "",
             ".control", "set wr_singlescale", "set wr_vecnames", "option numdgt=10",
             f"save i(v_drain) {device}[vdss]", f"dc v_drain {start} {stop} {step}",
             f"wrdata unit_curve.txt i(v_drain) {device}[vdss]", "quit", ".endc", ".end"]
    sim.run("\n".join(lines) + "\n", "unit_curve", folder, analysis="op")
    return read_sweep(folder / "unit_curve.txt", ["i(v_drain)", f"{device}[vdss]"])


def read_sweep(path, names):
    """Drain voltage, unit current and saturation voltage from a DC sweep's wrdata file."""
    lines = Path(path).read_text().splitlines()
    if len(lines) < 3 or lines[0].split() != ["v-sweep", *names]:
        raise sim.SimulationError(f"{path}: expected a header 'v-sweep {' '.join(names)}' and two rows or more")
    data = np.loadtxt(lines[1:], ndmin=2)
    if data.shape[1] != 3 or not np.all(np.isfinite(data)) or np.any(np.diff(data[:, 0]) <= 0):
        raise sim.SimulationError(f"{path}: a sweep needs three finite columns and a rising drain voltage")
    return data[:, 0], -data[:, 1], data[:, 2]


def unit_margin(drain, current, saturation, voltage):
    """At a unit's drain voltage: its headroom over the saturation voltage (V) and its current as a share of that
    at the reference drain voltage."""
    if not drain[0] <= voltage <= drain[-1] or not drain[0] <= REFERENCE_DRAIN <= drain[-1]:
        raise sim.SimulationError(f"drain voltage {voltage:.3f} V outside the unit sweep")
    headroom = voltage - float(np.interp(voltage, drain, saturation))
    share = float(np.interp(voltage, drain, current) / np.interp(REFERENCE_DRAIN, drain, current))
    return headroom, share


def held_run(corner, fclk, current, folder, blocks):
    """Lowest active bus and unit drain, and the largest selector voltage, of lanes held at HELD_CODES."""
    period = 1.0 / fclk
    schedules = [[(0.0, pi_code.start(code))] for code in HELD_CODES]
    start = WARM_CYCLES * period
    stop = start + HELD_CYCLES * period
    name = f"pi_margins_held_{fclk / 1e9:.1f}ghz"
    deck = pi_deck.text(corner, fclk, current, schedules, stop, f"{name}.txt",
                        pi_deck.saves(len(schedules)) + inner_saves(len(schedules)), blocks,
                        title=f"interpolator lanes, {name}", steps=STEPS)
    sim.run(deck, name, folder)
    _, time, waves = measure.read_wrdata(folder / f"{name}.txt")
    waves["time"] = time
    bus, drain, selector = None, None, None
    for lane, code in enumerate(HELD_CODES):
        active = "bus_odd" if pi_code.odd_weight(code) == UNITS else "bus_even"
        level = lowest_cycle_mean(time, node(waves, lane, active), period, start, stop)
        lowest = min(lowest_cycle_mean(time, node(waves, lane, f"unit{unit}"), period, start, stop)
                     for unit in range(UNITS))
        vce = largest_selector_vce(waves, lane, start, stop)
        print(f"pi_margins: {fclk / 1e9:.1f} GHz, code {code} held: {active} {level:.3f} V, lowest unit drain "
              f"{lowest:.3f} V, largest selector Vce {vce[0]:.3f} V ({vce[1]})", flush=True)
        bus = level if bus is None else min(bus, level)
        drain = lowest if drain is None else min(drain, lowest)
        selector = vce[0] if selector is None else max(selector, vce[0])
    return bus, drain, selector


def step_runs(corner, fclk, current, folder, blocks):
    """The largest selector voltage from the first step on, over the code-step bench's locations."""
    steps = code_step_bench()
    period = 1.0 / fclk
    largest = None
    for deck_index, codes in enumerate(steps.LOCATIONS):
        plans = [steps.lane_plan(code, lane, period) for lane, code in enumerate(codes)]
        stop = max(end for _, end in plans) + 1.5 * period
        name = f"pi_margins_step_{fclk / 1e9:.1f}ghz_{deck_index}"
        deck = pi_deck.text(corner, fclk, current, [schedule for schedule, _ in plans], stop, f"{name}.txt",
                            pi_deck.saves(len(plans)) + inner_saves(len(plans)), blocks,
                            title=f"interpolator lanes, {name}", loads=steps.LANES, steps=steps.STEPS)
        sim.run(deck, name, folder)
        _, time, waves = measure.read_wrdata(folder / f"{name}.txt")
        waves["time"] = time
        for lane, (schedule, end) in enumerate(plans):
            vce = largest_selector_vce(waves, lane, schedule[1][0], end)
            print(f"pi_margins: {fclk / 1e9:.1f} GHz, steps from code {codes[lane]}: largest selector Vce "
                  f"{vce[0]:.3f} V ({vce[1]})", flush=True)
            largest = vce[0] if largest is None else max(largest, vce[0])
    return largest


def main():
    corner, clocks, folder, blocks = pi_deck.bench_setup("pi_margins", __doc__)
    figures = []
    try:
        drain_sweep, current_sweep, saturation = unit_curve(corner, folder)
        for fclk in clocks:
            current, _ = pi_deck.tune(corner, fclk, folder, blocks, loads=len(HELD_CODES), steps=STEPS)
            bus, drain, held_vce = held_run(corner, fclk, current, folder, blocks)
            headroom, share = unit_margin(drain_sweep, current_sweep, saturation, drain)
            step_vce = step_runs(corner, fclk, current, folder, blocks)
            figures.append((bus, drain, headroom, share, held_vce, step_vce))
    except (sim.SimulationError, OSError, ValueError) as error:
        sim.fail(str(error))
    for bus, drain, headroom, share, held_vce, step_vce in figures:
        sim.figure("bus_low_v", bus)
        sim.figure("unit_drain_v", drain)
        sim.figure("unit_headroom_mv", 1e3 * headroom)
        sim.figure("unit_current_pct", 100 * share)
        sim.figure("selector_vce_held_v", held_vce)
        sim.figure("selector_vce_step_v", step_vce)


if __name__ == "__main__":
    main()
