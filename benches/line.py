#!/usr/bin/env python3
"""Line range, band overlap and lag on transistors."""

import argparse
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))
from dll import decks, line, sim  # noqa: E402

LAG_BAND = 1
LAG_STEP = (0.3, 0.7)


def options():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--corner", default="tt")
    parser.add_argument("--blocks", help="another folder of block netlists, for bring-up")
    parser.add_argument("--check-order", action="store_true",
                        help="run the sweep again as one staircase, forward and reversed, and compare")
    parser.add_argument("--order-settle-ns", type=float,
                        help="hold of each staircase step before its window; five lags by default")
    return parser.parse_args()


def lag(corner, sweep, folder, blocks):
    """Time constant with which the line delay follows a step of vctrl (through the V-to-I and replica loops)."""
    period = 1.0 / sweep.frequency(LAG_BAND, 0.5)
    return line.step_lag(corner, folder, LAG_BAND, LAG_STEP, period, blocks, "line_lag"), period


def check_order(corner, sweep, folder, blocks, settle):
    """The sweep as one staircase in both orders, each segment held settle after its step."""
    periods = 2 * sweep.delay.ravel()
    for reverse in (False, True):
        found = line.staircase_sweep(corner, folder, periods, settle, blocks, reverse,
                                     "line_staircase_reverse" if reverse else "line_staircase")
        worst = np.max(np.abs(found - sweep.delay))
        order = "reverse" if reverse else "forward"
        print(f"line: staircase in {order} order differs from the point sweep by {worst * 1e12:.2f} ps at most",
              flush=True)
        if worst > 1e-12:
            raise sim.SimulationError(f"the {order} staircase differs by {worst * 1e12:.2f} ps, over 1 ps")


def main():
    args = options()
    corner = sim.from_environment(args.corner)
    folder = sim.bench_folder("line", corner)
    decks.count_fallbacks(folder, "line")
    print(f"line: corner {corner.name}, runs in {folder}", flush=True)
    try:
        sweep = line.sweep(corner, folder, args.blocks)
        f_min, f_max, overlap, low, high = sweep.edges()
        for band in range(line.BANDS):
            print(f"line: band {band} locks {low[band] / 1e9:.3f} to {high[band] / 1e9:.3f} GHz", flush=True)
        delay_lag, period = lag(corner, sweep, folder, args.blocks)
        print(f"line: lag {delay_lag * 1e12:.0f} ps, measured with a {period * 1e12:.0f} ps clock", flush=True)
        if args.check_order:
            settle = args.order_settle_ns * 1e-9 if args.order_settle_ns else max(5 * delay_lag, 2e-9)
            check_order(corner, sweep, folder, args.blocks, settle)
    except (sim.SimulationError, ValueError) as error:
        sim.fail(str(error))
    sim.figure("f_min_ghz", f_min / 1e9)
    sim.figure("f_max_ghz", f_max / 1e9)
    sim.figure("overlap_min_pct", overlap)
    for value in sweep.beta():
        sim.figure("beta", value)
    sim.figure("lag_ps", delay_lag * 1e12)


if __name__ == "__main__":
    main()
