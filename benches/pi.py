#!/usr/bin/env python3
"""Interpolator DNL and INL over a full turn."""

import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))
from dll import pi_code, pi_deck, sim  # noqa: E402

# Four lanes walk a quarter turn each, one code at a time as the controller slews them, and each code is read in
# the last cycle of its hold. A lane is within 0.1 LSB of its settled phase two cycles after a step. A select moves
# eight cycles before its weight, against a whole clk_ctrl cycle in the controller: with two, the first unit on a
# bus read up to 0.38 LSB long, with eight 0.08 LSB at most, at tt and 2.0 GHz. The lines come from a PWL through
# a drive-1 buffer's output resistance instead of the buffer, and the walk runs at 40 time steps a cycle, which
# together take about 45 % less CPU (design notes, interpolator bench run time).
STEPS = 40
LANES = 4
WARM_CYCLES = 6
HOLD_CYCLES = 3
SELECT_LEAD = 8


def lane_walk(lane, period):
    """A lane's schedule, the time of each of its code steps and the end of its walk."""
    quarter = pi_deck.CODES // LANES
    first = lane * quarter
    codes = [(first + offset) % pi_deck.CODES for offset in range(1, quarter + 1)]
    start = (WARM_CYCLES + 0.25) * period
    return pi_deck.walk(arrival(first), codes, start, period, HOLD_CYCLES, SELECT_LEAD)


def arrival(code):
    """The state in which a lane slewed up from code 0 arrives at a code, so that each lane starts as the lane
    before it ends."""
    state = pi_code.start(0)
    for step in range(1, code + 1):
        state = pi_code.step(state, step)[-1]
    return state


def settled_steps(waves, lane, period, steps, end):
    """Phase steps of a lane's walk (s), each code read in the last cycle of its hold."""
    bounds = [steps[0] - HOLD_CYCLES * period] + list(steps) + [end]
    phases = []
    for begin, stop in zip(bounds, bounds[1:]):
        cycles, _ = pi_deck.lane_cycles(waves, lane, period, begin, stop)
        phases.append(cycles[-1])
    return pi_deck.wrapped(np.diff(phases), period)


def turn_steps(waves, period):
    """Phase steps of the four lanes' walks over a turn in one run (s)."""
    walks = [lane_walk(lane, period) for lane in range(LANES)]
    return np.concatenate([settled_steps(waves, lane, period, times, end)
                           for lane, (_, times, end) in enumerate(walks)])


def one_clock(corner, fclk, folder, blocks, start=None):
    period = 1.0 / fclk
    walks = [lane_walk(lane, period) for lane in range(LANES)]
    current, _ = pi_deck.tune(corner, fclk, folder, blocks, LANES, [schedule[0][1] for schedule, _, _ in walks],
                              start, STEPS)
    stop = max(end for _, _, end in walks) + 1.5 * period
    waves = pi_deck.run(corner, fclk, current, [schedule for schedule, _, _ in walks], stop, folder,
                        f"pi_{fclk / 1e9:.1f}ghz", blocks, steps=STEPS, buffered=False)
    steps = turn_steps(waves, period)
    chain = pi_deck.chain_error(waves, period, (WARM_CYCLES - 1) * period)
    if abs(chain) > pi_deck.CHAIN_LIMIT:
        raise sim.SimulationError(f"the phase chain is {chain * 1e12:+.3f} ps from half a period in the lane deck")
    lsb = period / pi_deck.CODES
    dnl, inl, closure = pi_deck.nonlinearity(steps, period)
    print(f"pi: {fclk / 1e9:.1f} GHz, chain {chain * 1e12:+.3f} ps from half a period, steps "
          f"{np.min(steps) / lsb:.3f} to {np.max(steps) / lsb:.3f} LSB, turn {closure:+.3f} LSB from a period",
          flush=True)
    worst = int(np.argmax(np.abs(dnl)))
    print(f"pi: {fclk / 1e9:.1f} GHz, largest DNL {dnl[worst]:+.3f} LSB on the step from code {worst}", flush=True)
    return float(np.max(np.abs(dnl))), float(np.max(np.abs(inl))), current


def main():
    corner, clocks, folder, blocks = pi_deck.bench_setup("pi", __doc__)
    figures, start = [], None
    try:
        for index, fclk in enumerate(clocks):
            if index:
                # Start from the last clock's current, scaled as the chain's current at tt
                start = figures[-1][2] * pi_deck.start_current(fclk) / pi_deck.start_current(clocks[index - 1])
            figures.append(one_clock(corner, fclk, folder, blocks, start))
    except (sim.SimulationError, OSError, ValueError) as error:
        sim.fail(str(error))
    for dnl, inl, _ in figures:
        sim.figure("dnl_lsb", dnl)
        sim.figure("inl_lsb", inl)


if __name__ == "__main__":
    main()
