#!/usr/bin/env python3
"""Cold start direction and first step on transistors."""

import argparse
import os
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))
from dll import decks, line, sim  # noqa: E402

# Cycles simulated after pd_en: the rows read the first pulse, and four cycles show the rise that follows it
CYCLES = 4
# Design pump current and integrator, against which the first step is judged
PUMP_CURRENT = 175e-6
INTEGRATOR = 1.0e-12
# Share of the full pump rate at which a pulse counts as begun
RATE_SHARE = 0.3


def options():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--corner", default="tt")
    parser.add_argument("--fclk", type=float, default=2.0e9)
    parser.add_argument("--blocks", help="another folder of block netlists, for bring-up")
    return parser.parse_args()


def judge(waves, period, enable_at):
    """The first vctrl step after pd_en, its rise at the end, and when the step began.

    The step begins where vctrl first moves at a third of the rate that the design pump current gives, so a
    slow drift before it is not taken for the pulse, and is read half a period later, after the first pulse
    and before the second.
    """
    time, vctrl = waves["time"], waves["v(vctrl)"]
    if len(time) < 3:
        raise sim.SimulationError("too few points to read vctrl")
    grid = np.arange(enable_at, time[-1], 5e-12)
    level = np.interp(grid, time, vctrl)
    rate = np.gradient(level, grid)
    fast = grid[np.abs(rate) > RATE_SHARE * PUMP_CURRENT / INTEGRATOR]
    if len(fast) == 0:
        raise sim.SimulationError("vctrl never moved after pd_en")
    began = fast[0]
    if began + period / 2 > time[-1]:
        raise sim.SimulationError("the run ends before the first pump pulse was over")
    first = np.interp(began + period / 2, time, vctrl) - np.interp(began - 20e-12, time, vctrl)
    return first, vctrl[-1] - np.interp(enable_at, time, vctrl), began - enable_at


def expected_step(period, delay):
    """One early pulse of T/2 - D_min at the design pump current into the design integrator."""
    if delay >= period / 2:
        raise sim.SimulationError(f"minimum delay {delay * 1e12:.1f} ps is not under half a period")
    return PUMP_CURRENT * (period / 2 - delay) / INTEGRATOR


def main():
    args = options()
    corner = sim.from_environment(args.corner)
    fclk = float(os.environ.get("SIGNOFF_FCLK") or args.fclk)
    period = 1.0 / fclk
    folder = sim.bench_folder("start", corner, fclk)
    print(f"start: corner {corner.name}, {fclk / 1e9:.3f} GHz, band 0 at minimum delay", flush=True)
    # Leave four cycles of the idle line before pd_en to read its delay
    enable_at = np.ceil((line.settle_time(period) + (line.CYCLES + 2) * period) / period) * period
    enable = decks.pwl([(0, 0), (enable_at, 0), (enable_at + 100e-12, corner.vdd)])
    deck = decks.Deck(corner, fclk, enable_at + CYCLES * period, blocks=args.blocks, sources={"pd_en": enable},
                      initial={"vctrl": decks.window(corner.vdd, 0.0)})
    try:
        waves = deck.run("cold start", "start", folder)
        delay = line.settled_delay(waves, period, line.settle_time(period), enable_at - 2 * period)
        expected = expected_step(period, delay)
        first, last, began = judge(waves, period, enable_at)
    except (sim.SimulationError, ValueError) as error:
        sim.fail(str(error))
    print(f"start: minimum delay {delay * 1e12:.1f} ps, first pump pulse {began * 1e9:.2f} ns after pd_en, "
          f"vctrl stepped {first * 1e3:.2f} mV against {expected * 1e3:.2f} mV for one pulse, "
          f"{last * 1e3:.2f} mV after {CYCLES} cycles", flush=True)
    sim.figure("first_move_mv", first * 1e3)
    sim.figure("expected_move_mv", expected * 1e3)
    sim.figure("first_move_ratio", first / expected)
    sim.figure("rise_mv", last * 1e3)


if __name__ == "__main__":
    main()
