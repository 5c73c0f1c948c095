#!/usr/bin/env python3
"""Cold start direction on transistors."""

import argparse
import os
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))
from dll import decks, line, sim  # noqa: E402

CYCLES = 12


def options():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--corner", default="tt")
    parser.add_argument("--fclk", type=float, default=2.0e9)
    parser.add_argument("--blocks", help="another folder of block netlists, for bring-up")
    return parser.parse_args()


def judge(waves, period, enable_at, threshold=2e-3):
    """vctrl one cycle after it first moves by the threshold, and at the end, both against its value at pd_en."""
    time, vctrl = waves["time"], waves["v(vctrl)"]
    before = np.interp(enable_at, time, vctrl)
    moved = time[(time > enable_at) & (np.abs(vctrl - before) > threshold)]
    if len(moved) == 0:
        raise sim.SimulationError("vctrl never moved after pd_en")
    if moved[0] + period > time[-1]:
        raise sim.SimulationError("the run ends less than a cycle after vctrl first moved")
    first = np.interp(moved[0] + period, time, vctrl) - before
    return first, vctrl[-1] - before, moved[0] - enable_at


def main():
    args = options()
    corner = sim.from_environment(args.corner)
    fclk = float(os.environ.get("SIGNOFF_FCLK") or args.fclk)
    period = 1.0 / fclk
    folder = sim.bench_folder("start", corner, fclk)
    print(f"start: corner {corner.name}, {fclk / 1e9:.3f} GHz, band 0 at minimum delay", flush=True)
    enable_at = 2e-9
    enable = decks.pwl([(0, 0), (enable_at, 0), (enable_at + 100e-12, corner.vdd)])
    start = decks.window(corner.vdd, 0.0)
    deck = decks.Deck(corner, fclk, enable_at + CYCLES * period, blocks=args.blocks, sources={"pd_en": enable},
                      initial={"vctrl": start})
    try:
        waves = deck.run("cold start", "start", folder)
    except (sim.SimulationError, ValueError) as error:
        sim.fail(str(error))
    try:
        first, last, delay = judge(waves, period, enable_at)
    except sim.SimulationError as error:
        sim.fail(str(error))
    print(f"start: first pump pulse {delay * 1e9:.2f} ns after pd_en moved vctrl {first * 1e3:.2f} mV, "
          f"{last * 1e3:.2f} mV after {CYCLES} cycles", flush=True)
    sim.figure("first_move_mv", first * 1e3)
    sim.figure("rise_mv", last * 1e3)


if __name__ == "__main__":
    main()
