#!/usr/bin/env python3
"""Closed loop on transistors."""

import argparse
import os
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))
from dll import decks, line, measure, sim  # noqa: E402

HOLD_LIMIT = 15e-12
HELD_TARGET = 100


def options():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--corner", default="tt")
    parser.add_argument("--fclk", type=float, default=2.0e9)
    parser.add_argument("--blocks", help="another folder of block netlists, for bring-up")
    parser.add_argument("--error-ps", type=float, default=-25.0, help="phase error at the start; negative (line fast) as at a cold start, which the start-up mask pairs right")
    parser.add_argument("--settle-ns", type=float, default=30.0)
    return parser.parse_args()


def eight_phases(waves):
    """Rising differential edges of the eight phases, 0 to 315 degrees."""
    time = waves["time"]
    rising = [measure.diff_edges(time, waves[f"v(ph{k}_p)"], waves[f"v(ph{k}_n)"], "rise") for k in range(4)]
    falling = [measure.diff_edges(time, waves[f"v(ph{k}_p)"], waves[f"v(ph{k}_n)"], "fall") for k in range(4)]
    return rising + falling


def settle(corner, fclk, sweep, folder, args):
    """Start from a preset band and vctrl with a phase error, and run until the loop has settled and held."""
    period = 1.0 / fclk
    band, x_lock = sweep.lock_point(fclk)
    # The pump and V-to-I stay linear 50 mV beyond the window, so a start a quarter of it outside is allowed
    x_start = float(np.clip(sweep.x_for_delay(band, period / 2 + args.error_ps * 1e-12), -0.25, 1.25))
    print(f"loop: band {band}, lock expected at x {x_lock:.3f}, start at x {x_start:.3f}", flush=True)
    stop = args.settle_ns * 1e-9 + (HELD_TARGET + 12) * period
    bits = {"band0": corner.vdd * (band & 1), "band1": corner.vdd * (band >> 1)}
    enable = decks.pwl([(0, 0), (1e-9, 0), (1.1e-9, corner.vdd)])
    # 60 steps a cycle at most, above the 50 that frequency needs
    deck = decks.Deck(corner, fclk, stop, blocks=args.blocks, sources=bits | {"pd_en": enable}, step=period / 60,
                      initial={"vctrl": decks.window(corner.vdd, x_start)})
    waves = deck.run("loop settling run", "loop_settle", folder)
    return band, waves


def judge(waves, fclk):
    """Held cycles, static error and gaps of the settling run."""
    period = 1.0 / fclk
    time = waves["time"]
    ref = measure.diff_edges(time, waves["v(ph0_p)"], waves["v(ph0_n)"], "rise")
    # b4 inverted: its falling edge meets the next reference edge in lock
    feedback = measure.diff_edges(time, waves["v(xdll.ph4_p)"], waves["v(xdll.ph4_n)"], "fall")
    # Drop reference edges whose feedback edge may fall after the end of the run
    ref = ref[(ref > 2e-9) & (ref < time[-1] - period / 2)]
    loop_error = measure.cycle_errors(ref, feedback, period)
    phase_error = measure.phase_errors(eight_phases(waves), period)
    cycles = min(len(loop_error), len(phase_error))
    worst = np.maximum(np.abs(loop_error[-cycles:]), np.max(np.abs(phase_error[-cycles:]), axis=1))
    held = measure.held_cycles(worst, HOLD_LIMIT)
    static = measure.static_error(loop_error, 100)
    edges = [edges[edges > time[-1] - 100 * period] for edges in eight_phases(waves)]
    gaps, spacing = measure.gaps(edges, period)
    return held, static, gaps, spacing, loop_error


def in_lock(corner, fclk, band, vctrl, folder, args):
    """A short run of the whole IP with four interpolators, for power and the lane clocks."""
    period = 1.0 / fclk
    stop = 24 * period
    bits = {"band0": corner.vdd * (band & 1), "band1": corner.vdd * (band >> 1), "pd_en": corner.vdd}
    # Spread the lanes over the turn, with unequal weights
    codes = [5, 37, 70, 103]
    for lane, code in enumerate(codes):
        for bit in range(7):
            bits[f"c{lane}{bit}"] = corner.vdd * ((code >> bit) & 1)
    deck = decks.Deck(corner, fclk, stop, top="top", blocks=args.blocks, sources=bits, initial={"vctrl": vctrl})
    deck.saves = ["i(vcml)", "i(vdd)"] + [f"v(lane{lane}_{side})" for lane in range(4) for side in "pn"]
    waves = deck.run("loop in-lock run", "loop_lock", folder)
    time = waves["time"]
    late = time > stop - 10 * period
    power = -(np.mean(waves["i(vcml)"][late]) * corner.vcml + np.mean(waves["i(vdd)"][late]) * corner.vdd)
    toggling = [len(measure.diff_edges(time, waves[f"v(lane{lane}_p)"], waves[f"v(lane{lane}_n)"], "rise"))
                for lane in range(4)]
    return power, toggling


def main():
    args = options()
    corner = sim.from_environment(args.corner)
    fclk = float(os.environ.get("SIGNOFF_FCLK") or args.fclk)
    folder = sim.bench_folder("loop", corner, fclk)
    print(f"loop: corner {corner.name}, {fclk / 1e9:.3f} GHz, runs in {folder}", flush=True)
    try:
        print("loop: measuring the line in every band", flush=True)
        sweep = line.sweep(corner, folder, args.blocks, fclk=fclk)
        for band in range(line.BANDS):
            print(f"loop: band {band} delay {sweep.delay[band, 0] * 1e12:.1f} to {sweep.delay[band, 1] * 1e12:.1f} ps",
                  flush=True)
        band, waves = settle(corner, fclk, sweep, folder, args)
        held, static, gaps, spacing, loop_error = judge(waves, fclk)
        print(f"loop: phase error first cycle {loop_error[0] * 1e12:.1f} ps, last {loop_error[-1] * 1e12:.2f} ps",
              flush=True)
        vctrl = float(waves["v(vctrl)"][-1])
        power, toggling = in_lock(corner, fclk, band, vctrl, folder, args)
    except (sim.SimulationError, ValueError) as error:
        sim.fail(str(error))
    print(f"loop: lane clock edges {toggling}", flush=True)
    if min(toggling) < 10:
        sim.fail(f"a lane clock is not toggling: {toggling} edges")
    sim.figure("held_cycles", held)
    sim.figure("static_phase_error_ps", abs(static) * 1e12)
    sim.figure("power_mw", power * 1e3)
    for index, gap in enumerate(gaps):
        sim.figure(f"gap{index}_ps", gap * 1e12)
    sim.figure("spacing_error_ps", spacing * 1e12)


if __name__ == "__main__":
    main()
