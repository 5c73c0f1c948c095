#!/usr/bin/env python3
"""Line tuning curves, delay against vctrl in every band."""

import argparse
import json
import sys
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))
from dll import decks, line, sim  # noqa: E402
from tools.results import commit  # noqa: E402

# Points inside the window and a fifth of it past each end; the ends come from the band sweep
POINTS = (-0.2, 0.25, 0.5, 0.75, 1.2)
RESULT = "tuning.json"


def options():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--corner", default="tt")
    parser.add_argument("--blocks", help="another folder of block netlists, for bring-up")
    return parser.parse_args()


def line_source(blocks):
    """Which delay line the runs simulate."""
    if blocks:
        return f"block folder {blocks}"
    return "extracted" if (sim.EXTRACTED / "delay_line.spice").exists() else "schematic"


def estimate(ends, x):
    """Delay at x from a band's window ends, with 1/D linear in x on either side of the window."""
    inverse = 1.0 / np.asarray(ends)
    return 1.0 / (inverse[0] + x * (inverse[1] - inverse[0]))


def band_plan(sweep):
    """Lock range of every band and the overlap of each pair of neighbours, as the line bench reads them."""
    f_min, f_max, _, low, high = sweep.edges()
    overlaps = []
    for band in range(line.BANDS - 1):
        shared = high[band + 1] - low[band]
        narrower = min(high[band] - low[band], high[band + 1] - low[band + 1])
        overlaps.append(100.0 * shared / narrower)
    return {"low_ghz": list(low / 1e9), "high_ghz": list(high / 1e9), "overlap_pct": overlaps,
            "beta": list(sweep.beta()), "f_min_ghz": f_min / 1e9, "f_max_ghz": f_max / 1e9}


def main():
    args = options()
    corner = sim.from_environment(args.corner)
    folder = sim.bench_folder("tuning", corner)
    # Take the commit before the runs, since a commit made while they run must not name them
    run_commit = commit()
    decks.count_fallbacks(folder, "tuning")
    source = line_source(args.blocks)
    print(f"tuning: corner {corner.name}, {source} delay line, runs in {folder}", flush=True)
    try:
        # Measure the window ends as the line bench does
        sweep = line.sweep(corner, folder, args.blocks)
        plan = band_plan(sweep)
        for band in range(line.BANDS):
            print(f"tuning: band {band} locks {plan['low_ghz'][band]:.3f} to {plan['high_ghz'][band]:.3f} GHz, "
                  f"beta {plan['beta'][band]:.3f}", flush=True)

        # Measure the points between and beyond the ends, each clocked at twice its delay as in lock
        points = [(band, x, sweep.delay[band, index]) for band in range(line.BANDS)
                  for index, x in enumerate((0.0, 1.0))]
        slope = None
        for band in range(line.BANDS):
            for x in POINTS:
                delay, slope = line.settled_point(corner, folder, band, x, estimate(sweep.delay[band], x),
                                                  args.blocks, f"tuning_band{band}_x{x:g}", slope)
                points.append((band, x, delay))
    except (sim.SimulationError, ValueError) as error:
        sim.fail(str(error))

    points.sort()
    result = {"corner": corner.name, "commit": run_commit, "line": source, "vdd": corner.vdd,
              "points": [{"band": band, "x": x, "vctrl_v": decks.window(corner.vdd, x), "delay_ps": delay * 1e12}
                         for band, x, delay in points],
              "plan": plan}
    (folder / RESULT).write_text(json.dumps(result, indent=1) + "\n")
    for band, x, delay in points:
        print(f"tuning: band {band} x {x:+.2f} vctrl {decks.window(corner.vdd, x):.4f} V delay "
              f"{delay * 1e12:.2f} ps", flush=True)
    print(f"tuning: wrote {folder / RESULT}", flush=True)


if __name__ == "__main__":
    main()
