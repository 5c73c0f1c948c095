#!/usr/bin/env python3
"""Plot one lane's phase, cycle by cycle, through a code step across an octant boundary.

Runs the interpolator lane deck of benches/pi_step.py at one corner and clock twice, on the lane of a named commit
(the binary-weighted lane with its octant decoder, before the even and odd selectors) and on spice/pi.sp, and writes
doc/images/pi_step.png. The plot comes from the schematic.
"""

import argparse
import subprocess
import sys
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402
import numpy as np  # noqa: E402

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))
from dll import measure, pi_code, pi_deck, sim  # noqa: E402
from tools.results import commit  # noqa: E402

BINARY_LINES = pi_deck.Lines(tuple(f"code{bit}" for bit in range(7)),
                             lambda code: {f"code{bit}": (code >> bit) & 1 for bit in range(7)})
BEFORE, AFTER = 16, 15
WARM_CYCLES = 6
SHOWN = (-3, 9)


def options():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--before", default="e553454", help="commit whose spice/pi.sp is the earlier lane")
    parser.add_argument("--corner", default="tt")
    parser.add_argument("--fclk", type=float, default=2.0e9)
    parser.add_argument("--folder", default=str(ROOT / "build" / "plot_pi_step"))
    parser.add_argument("--out", default=str(ROOT / "doc" / "images" / "pi_step.png"))
    return parser.parse_args()


def earlier_blocks(commit, folder):
    """A block folder with the lane of a commit and today's input stage."""
    blocks = folder / f"blocks_{commit}"
    blocks.mkdir(parents=True, exist_ok=True)
    lane = subprocess.run(["git", "show", f"{commit}:spice/pi.sp"], cwd=ROOT, check=True, capture_output=True,
                          text=True).stdout
    (blocks / "pi.sp").write_text(lane)
    (blocks / "pi_input.sp").write_text((ROOT / "spice" / "pi_input.sp").read_text())
    return blocks


def phases(corner, fclk, current, schedule, step_at, folder, name, blocks, lines):
    """Lane phase of each cycle around the step, in LSB from the settled phase after it."""
    period = 1.0 / fclk
    stop = step_at + (SHOWN[1] + 1.5) * period
    try:
        waves = pi_deck.run(corner, fclk, current, [schedule], stop, folder, name, blocks, lines)
    except sim.SimulationError as error:
        # The earlier lane exceeds the switch rating at this step, which is one of its faults; plot it anyway
        if "rating exceeded" not in str(error):
            raise
        print(f"plot_pi_step: {error}", flush=True)
        _, time, waves = measure.read_wrdata(folder / f"{name}.txt")
        waves = dict(waves, time=time)
    cycles, _ = pi_deck.lane_cycles(waves, 0, period, step_at + SHOWN[0] * period, stop - period)
    return pi_deck.wrapped(cycles - cycles[-1], period) / (period / pi_code.CODES)


def main():
    args = options()
    folder = Path(args.folder)
    folder.mkdir(parents=True, exist_ok=True)
    corner = sim.corners()[args.corner]
    period = 1.0 / args.fclk
    step_at = (WARM_CYCLES + 0.25) * period + 2 * period
    current, _ = pi_deck.tune(corner, args.fclk, folder)

    print(f"plot_pi_step: lane of {args.before}, code {BEFORE} to {AFTER}", flush=True)
    before = phases(corner, args.fclk, current, [(0.0, BEFORE), (step_at, AFTER)], step_at, folder, "binary_lane",
                    earlier_blocks(args.before, folder), BINARY_LINES)

    # The selector moves first, as the controller does, after a lane that came down from 17
    print(f"plot_pi_step: spice/pi.sp, code {BEFORE} to {AFTER}", flush=True)
    schedule, steps, _ = pi_deck.walk((BEFORE, 1, 0), [AFTER], step_at - 2 * period, period, SHOWN[1] + 2, 2)
    after = phases(corner, args.fclk, current, schedule, steps[-1], folder, "selector_lane", None,
                   pi_deck.LANE_LINES)

    figure, axes = plt.subplots(figsize=(6.0, 3.2), dpi=100)
    for values, label, marker in ((before, f"binary weights, commit {args.before}", "o"),
                                  (after, f"even and odd selectors, {commit()}", "s")):
        axes.plot(np.arange(len(values)) + SHOWN[0], values, marker=marker, label=label)
    axes.axhspan(-0.5, 0.5, color="0.9", zorder=0)
    axes.set_xlabel("lane cycle from the code step")
    axes.set_ylabel("phase from settled (LSB)")
    axes.set_title(f"code {BEFORE} to {AFTER}, {args.corner}, {args.fclk / 1e9:.1f} GHz, schematic", fontsize=10)
    axes.legend(fontsize=8)
    axes.grid(alpha=0.3)
    figure.tight_layout()
    Path(args.out).parent.mkdir(parents=True, exist_ok=True)
    figure.savefig(args.out)
    print(f"plot_pi_step: wrote {args.out}", flush=True)


if __name__ == "__main__":
    main()
