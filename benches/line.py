#!/usr/bin/env python3
"""Line range, band overlap and lag on transistors."""

import argparse
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))
from dll import decks, line, measure, sim  # noqa: E402

LAG_BAND = 1


def options():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--corner", default="tt")
    parser.add_argument("--blocks", help="another folder of block netlists, for bring-up")
    return parser.parse_args()


def lag(corner, sweep, folder, blocks):
    """Time constant with which the line delay follows a step of vctrl (through the V-to-I and replica loops)."""
    fclk = sweep.frequency(LAG_BAND, 0.5)
    period = 1.0 / fclk
    step_at = 6e-9
    low, high = decks.window(corner.vdd, 0.3), decks.window(corner.vdd, 0.7)
    deck = decks.Deck(corner, fclk, step_at + 8e-9, blocks=blocks, step=5e-12,
                      sources={"band0": corner.vdd * (LAG_BAND & 1), "band1": corner.vdd * (LAG_BAND >> 1)})
    deck.extra.append(f"vforce vctrl 0 {decks.pwl([(0, low), (step_at, low), (step_at + 20e-12, high)])}")
    waves = deck.run("line lag", "line_lag", folder)
    time = waves["time"]
    ref = measure.diff_edges(time, waves["v(ph0_p)"], waves["v(ph0_n)"], "rise")
    feedback = measure.diff_edges(time, waves["v(xdll.ph4_p)"], waves["v(xdll.ph4_n)"], "rise")
    ref = ref[(ref > 2e-9) & (ref < time[-1] - period)]
    delays = np.array([feedback[feedback > edge][0] - edge for edge in ref])
    before = delays[ref < step_at - period].mean()
    after = delays[ref > time[-1] - 3e-9].mean()
    share = (delays - before) / (after - before)
    crossing = ref[(ref > step_at) & (share >= 1 - np.exp(-1))]
    if len(crossing) == 0 or abs(after - before) < 2e-12:
        raise sim.SimulationError("the line delay did not follow the vctrl step")
    return crossing[0] - step_at, period


def main():
    args = options()
    corner = sim.from_environment(args.corner)
    folder = sim.bench_folder("line", corner)
    print(f"line: corner {corner.name}, runs in {folder}", flush=True)
    try:
        sweep = line.refined(corner, folder, args.blocks)
        f_min, f_max, overlap, low, high = sweep.edges()
        for band in range(line.BANDS):
            print(f"line: band {band} locks {low[band] / 1e9:.3f} to {high[band] / 1e9:.3f} GHz", flush=True)
        delay_lag, period = lag(corner, sweep, folder, args.blocks)
    except (sim.SimulationError, ValueError) as error:
        sim.fail(str(error))
    print(f"line: lag measured with a {period * 1e12:.0f} ps clock, so it resolves one cycle", flush=True)
    sim.figure("f_min_ghz", f_min / 1e9)
    sim.figure("f_max_ghz", f_max / 1e9)
    sim.figure("overlap_min_pct", overlap)
    for value in sweep.beta():
        sim.figure("beta", value)
    sim.figure("lag_ps", delay_lag * 1e12)


if __name__ == "__main__":
    main()
