#!/usr/bin/env python3
"""Interpolator code steps with the clock running."""

import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))
from dll import pi_code, pi_deck, sim  # noqa: E402

# A lane steps two codes up from a code and back, at each of the eight octant boundaries (from the code below it)
# and at two steps inside an octant, one of them 7 to 8, the middle carry of a binary weight. The controller slews a
# written code one step a clk_ctrl cycle, so a lane never jumps, and each location has a lane of its own, stepping
# at its own point of the clock cycle. A deck holds four lanes, as a phase buffer drives four. Where a select must
# move before its weight, it moves two cycles ahead here, against a whole clk_ctrl cycle in the controller.
LOCATIONS = ((15, 31, 47, 63), (79, 95, 111, 127), (7, 40))
LANES = 4
WARM_CYCLES = 5
HOLD_CYCLES = 4
SELECT_LEAD = 2
# At 40 time steps a cycle against 50 the worst excursion at tt and 2.0 GHz moved by 0.001 LSB
STEPS = 40


def lane_plan(code, lane, period):
    """The schedule of (time, state) of a lane at a location, and its end."""
    codes = [(code + offset) % pi_deck.CODES for offset in (1, 2, 1, 0)]
    start = (WARM_CYCLES + (lane + 0.5) / LANES) * period
    schedule, _, end = pi_deck.walk(pi_code.start(code), codes, start, period, HOLD_CYCLES, SELECT_LEAD)
    return schedule, end


def judge(waves, lane, schedule, end, period):
    """Figures of every change of a lane's lines, each from its own cycle to the next change."""
    results = []
    stops = [time for time, _ in schedule[2:]] + [end]
    for (_, before), (time, state), stop in zip(schedule, schedule[1:], stops):
        kind = "select" if before[0] == state[0] else "code"
        phases, swings = pi_deck.lane_cycles(waves, lane, period, time, stop)
        excursion, settle, swing = pi_deck.step_figures(phases, swings, period)
        print(f"pi_step: lane {lane}, {kind} {before} to {state}: largest excursion {excursion:.2f} LSB, "
              f"within {pi_deck.SETTLED_LSB} LSB from cycle {settle}, smallest swing {100 * swing:.1f} %",
              flush=True)
        results.append((excursion, settle, swing))
    return results


def one_clock(corner, fclk, folder, blocks):
    period = 1.0 / fclk
    current, _ = pi_deck.tune(corner, fclk, folder, blocks, loads=LANES, steps=STEPS)
    results = []
    for deck, codes in enumerate(LOCATIONS):
        plans = [lane_plan(code, lane, period) for lane, code in enumerate(codes)]
        stop = max(end for _, end in plans) + 1.5 * period
        waves = pi_deck.run(corner, fclk, current, [schedule for schedule, _ in plans], stop, folder,
                            f"pi_step_{fclk / 1e9:.1f}ghz_{deck}", blocks, loads=LANES, steps=STEPS)
        for lane, (schedule, end) in enumerate(plans):
            results += judge(waves, lane, schedule, end, period)
    return np.array(results)


def main():
    corner, clocks, folder, blocks = pi_deck.bench_setup("pi_step", __doc__)
    figures = []
    try:
        for fclk in clocks:
            figures.append((fclk, one_clock(corner, fclk, folder, blocks)))
    except (sim.SimulationError, OSError, ValueError) as error:
        sim.fail(str(error))
    for fclk, results in figures:
        print(f"pi_step: {fclk / 1e9:.1f} GHz, worst of {len(results)} steps", flush=True)
        sim.figure("excursion_lsb", np.max(results[:, 0]))
        sim.figure("settle_cycles", np.max(results[:, 1]))
        sim.figure("swing_pct", 100 * np.min(results[:, 2]))


if __name__ == "__main__":
    main()
