#!/usr/bin/env python3
"""Line 1/D against x within the bands of each hop"""

import argparse
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))
sys.path.insert(0, str(Path(__file__).resolve().parent))
import hop  # noqa: E402
from dll import blocks, line, model, sim  # noqa: E402

# Where each hop leaves its old band and lands in its new one, and the window ends the model draws 1/D through
POINTS = (0.0, model.X_UP, 0.5, model.X_DN, 1.0)


def options():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--corner", default="fast")
    parser.add_argument("--blocks", help="another folder of block netlists, for bring-up")
    return parser.parse_args()


def chord(xs, delays):
    """1/D at each x against the straight line through the x = 0 and x = 1 points, which is what the model takes.

    Returns the delay that the chord gives at each x, the measured delay less it (s), and the slope of 1/D over
    each interval between neighbouring points as a share of the chord's slope.
    """
    xs, delays = np.asarray(xs, dtype=float), np.asarray(delays, dtype=float)
    if xs.ndim != 1 or xs.size < 3 or delays.shape != xs.shape or not np.all(np.isfinite(delays)) \
            or np.any(delays <= 0) or np.any(np.diff(xs) <= 0):
        raise sim.SimulationError("1/D needs three or more positive delays at rising x")
    ends = [np.flatnonzero(xs == end) for end in (0.0, 1.0)]
    if any(found.size != 1 for found in ends):
        raise sim.SimulationError("1/D needs the delays at x = 0 and x = 1")
    inverse = 1.0 / delays
    low, high = inverse[ends[0][0]], inverse[ends[1][0]]
    straight = 1.0 / (low + xs * (high - low))
    slopes = np.diff(inverse) / np.diff(xs) / (high - low)
    return straight, delays - straight, slopes


def main():
    args = options()
    corner = sim.from_environment(args.corner)
    folder = sim.bench_folder("line_curve", corner)
    print(f"line_curve: corner {corner.name}, runs in {folder}", flush=True)
    try:
        delays, _ = hop.line_points(corner, folder, args.blocks)
        fclks = hop.lock_clocks(delays)
        for direction, (_, new, _) in hop.HOPS.items():
            period = 1.0 / fclks[direction]
            print(f"line_curve: hop {direction} at {fclks[direction] / 1e9:.3f} GHz, band {new}", flush=True)
            found = [line.fixed_point(corner, folder, new, x, period, args.blocks, f"curve_{direction}_x{x:g}",
                                      blocks.LINE_DECK) for x in POINTS]
            straight, offsets, slopes = chord(POINTS, found)
            for x, delay, each, offset in zip(POINTS, found, straight, offsets):
                print(f"line_curve: hop {direction}, band {new}, x {x:g}: {delay * 1e12:.2f} ps, chord "
                      f"{each * 1e12:.2f} ps, {offset * 1e12:+.2f} ps off it", flush=True)
            print(f"line_curve: hop {direction}, band {new}: slope of 1/D between the points against the chord's "
                  + ", ".join(f"{slope:.3f}" for slope in slopes), flush=True)
            landing = POINTS.index(model.X_UP if direction == "up" else model.X_DN)
            sim.figure("landing_offset_ps", offsets[landing] * 1e12)
    except (sim.SimulationError, ValueError) as error:
        sim.fail(str(error))


if __name__ == "__main__":
    main()
