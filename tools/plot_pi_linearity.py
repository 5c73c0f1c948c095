#!/usr/bin/env python3
"""Interpolator DNL and INL over a turn, from the interpolator bench's waves."""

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
import pi  # noqa: E402
from dll import line, pi_deck, sim  # noqa: E402


def options():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--folder", default=str(ROOT / "build" / "benches" / "pi_tt"),
                        help="the interpolator bench's run folder")
    parser.add_argument("--corner", default="tt")
    parser.add_argument("--fclk", type=float, nargs="+", default=[1.5e9, 2.0e9])
    parser.add_argument("--run-name", help="how the plot names the run (a commit), in place of the folder's date")
    parser.add_argument("--out", default=str(ROOT / "doc" / "images" / "pi_linearity.png"))
    return parser.parse_args()


def turn(folder, fclk):
    """DNL and INL (LSB) of every code step of the bench's walk at one clock, read as the bench reads them."""
    period = 1.0 / fclk
    waves = line.load(Path(folder) / f"pi_{fclk / 1e9:.1f}ghz.txt")
    dnl, inl, _ = pi_deck.nonlinearity(pi.turn_steps(waves, period), period)
    return dnl, inl


def main():
    args = options()
    folder = Path(args.folder)
    try:
        turns = {fclk: turn(folder, fclk) for fclk in args.fclk}
    except (OSError, ValueError, sim.SimulationError) as error:
        raise SystemExit(f"plot_pi_linearity: {error}; run python3 benches/pi.py --corner {args.corner} "
                         "first") from None
    name = args.run_name or "run of " + time.strftime("%Y-%m-%d", time.localtime(
        (folder / f"pi_{args.fclk[0] / 1e9:.1f}ghz.txt").stat().st_mtime))

    figure, (upper, lower) = plt.subplots(2, 1, figsize=(6.0, 3.6), sharex=True)
    codes = np.arange(pi_deck.CODES)
    for fclk, (dnl, inl) in turns.items():
        label = f"{fclk / 1e9:.1f} GHz"
        upper.step(codes, dnl, where="post", linewidth=0.8, label=label)
        lower.plot(codes, inl, linewidth=0.8, label=label)
        print(f"plot_pi_linearity: {label}: largest DNL {np.max(np.abs(dnl)):.3f} LSB, largest INL "
              f"{np.max(np.abs(inl)):.3f} LSB", flush=True)
    for boundary in range(0, pi_deck.CODES + 1, 16):
        for axis in (upper, lower):
            axis.axvline(boundary, color="0.8", linewidth=0.5, zorder=0)
    upper.set_ylabel("DNL (LSB)", fontsize=8)
    lower.set_ylabel("INL (LSB)", fontsize=8)
    lower.set_xlabel("code step from code", fontsize=8)
    upper.set_title(f"interpolator lanes over a turn, {args.corner}, schematic, {name}", fontsize=8)
    upper.legend(fontsize=7, ncol=2)
    for axis in (upper, lower):
        axis.tick_params(labelsize=7)
        axis.grid(axis="y", linewidth=0.3)
    figure.tight_layout()
    figure.savefig(args.out, dpi=80)
    print(f"plot_pi_linearity: wrote {args.out}", flush=True)
    return 0


if __name__ == "__main__":
    sys.exit(main())
