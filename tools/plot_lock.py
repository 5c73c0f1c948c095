#!/usr/bin/env python3
"""Lock transient of the loop bench's settling run."""

import argparse
import sys
import time
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402
import numpy as np  # noqa: E402

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))
sys.path.insert(0, str(ROOT / "benches"))
import loop  # noqa: E402
from dll import decks, line, measure, sim  # noqa: E402

HOLD_LIMIT_PS = 15.0


def options():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--folder", default=str(ROOT / "build" / "benches" / "loop_tt_2.00GHz"),
                        help="the loop bench's run folder")
    parser.add_argument("--corner", default="tt")
    parser.add_argument("--fclk", type=float, default=2.0e9)
    parser.add_argument("--run-name", help="how the plot names the run (a commit), in place of the folder's date")
    parser.add_argument("--line", default="extracted", help="which delay line the run simulated")
    parser.add_argument("--out", default=str(ROOT / "doc" / "images" / "lock_transient.png"))
    return parser.parse_args()


def cycle_times(waves, fclk, count):
    """Reference edges of the cycles that the bench's loop_error.txt holds, which must match in number."""
    edges, _ = loop.detector_errors(waves, fclk)
    if edges.size != count:
        raise SystemExit(f"plot_lock: {edges.size} measured cycles in the waves, {count} in loop_error.txt")
    return edges


def main():
    args = options()
    folder = Path(args.folder)
    try:
        waves = line.load(folder / "loop_settle.txt")
        errors = np.loadtxt(folder / "loop_error.txt", ndmin=1)
    except (OSError, ValueError) as error:
        raise SystemExit(f"plot_lock: {error}; run python3 benches/loop.py --corner {args.corner} "
                         f"--fclk {args.fclk:g} first") from None
    if errors.size < 100 or not np.all(np.isfinite(errors)):
        raise SystemExit(f"plot_lock: loop_error.txt holds {errors.size} cycles or a cycle without an error")
    edges = cycle_times(waves, args.fclk, errors.size)
    name = args.run_name or "run of " + time.strftime("%Y-%m-%d", time.localtime(
        (folder / "loop_settle.txt").stat().st_mtime))
    vdd = sim.corners()[args.corner].vdd
    held = measure.held_cycles(errors, HOLD_LIMIT_PS)
    print(f"plot_lock: {errors.size} cycles, first error {errors[0]:+.1f} ps, last {errors[-1]:+.2f} ps, the last "
          f"{held} within {HOLD_LIMIT_PS:g} ps at the detector", flush=True)

    figure, (upper, lower) = plt.subplots(2, 1, figsize=(6.0, 3.8), sharex=True)
    upper.axhspan(-HOLD_LIMIT_PS, HOLD_LIMIT_PS, color="0.92", zorder=0)
    upper.plot(edges * 1e9, errors, marker=".", markersize=2, linewidth=0.8)
    upper.set_ylabel("detector error (ps)", fontsize=8)
    upper.set_title(f"loop bench settling run, {args.corner}, {args.fclk / 1e9:.1f} GHz, {args.line} line and "
                    f"block schematics, {name}", fontsize=8)
    time_axis = waves["time"]
    lower.plot(time_axis * 1e9, waves["v(vctrl)"], linewidth=0.8, color="#dd8452")
    for x, label in ((0.0, "V_lo"), (1.0, "V_hi")):
        level = decks.window(vdd, x)
        lower.axhline(level, color="0.5", linewidth=0.6, linestyle="--")
        lower.text(time_axis[-1] * 1e9, level, f" {label}", fontsize=7, va="center")
    lower.set_ylabel("vctrl (V)", fontsize=8)
    lower.set_xlabel("time (ns)", fontsize=8)
    for axis in (upper, lower):
        axis.tick_params(labelsize=7)
        axis.grid(linewidth=0.3)
    figure.tight_layout()
    figure.savefig(args.out, dpi=80)
    print(f"plot_lock: wrote {args.out}", flush=True)
    return 0


if __name__ == "__main__":
    sys.exit(main())
