#!/usr/bin/env python3
"""Band hop up and down on transistors."""

import argparse
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))
from dll import decks, line, measure, sim  # noqa: E402

STROBES = ("band0", "band1", "preset_up", "preset_dn", "pd_hold")


def options():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--corner", default="tt")
    parser.add_argument("--blocks", help="another folder of block netlists, for bring-up")
    parser.add_argument("--hop-ns", type=float, default=8.0, help="time at which the strobes change")
    parser.add_argument("--after-ns", type=float, default=35.0)
    return parser.parse_args()


def strobes(corner, before, after, hop_at):
    """Kit flip-flops on clk_ctrl drive the band bits and strobes, as the controller would.

    Every flip-flop is reset at the start. A signal that starts high is taken from Q_N with its D inverted.
    """
    lines = ["", "* strobes through kit flip-flops on clk_ctrl",
             f"vff_rst ff_rst_n 0 {decks.pwl([(0, 0), (0.4e-9, 0), (0.5e-9, corner.vdd)])}"]
    for name in STROBES:
        invert = before[name]
        start, end = (before[name] ^ invert) * corner.vdd, (after[name] ^ invert) * corner.vdd
        points = [(0, start), (hop_at, start), (hop_at + 100e-12, end)]
        if name in ("preset_up", "preset_dn", "pd_hold") and after[name]:
            # One controller cycle only
            points += [(hop_at + 16.5 / after["fclk"], end), (hop_at + 16.5 / after["fclk"] + 100e-12, start)]
        outputs = f"{name}_spare {name}" if invert else f"{name} {name}_spare"
        lines += [f"vd_{name} d_{name} 0 {decks.pwl(points)}",
                  f"xff_{name} {outputs} clk_ctrl d_{name} ff_rst_n vdd 0 sg13g2_dfrbp_1"]
    return lines


def one_hop(corner, sweep, folder, args, direction):
    """Lock near one end of a band, hop to the next band with the vctrl preset, and judge the phases."""
    if direction == "up":
        band, x_lock, error_ps, new_band = 1, 0.95, 3.0, 2
    else:
        band, x_lock, error_ps, new_band = 2, 0.05, -3.0, 1
    fclk = sweep.frequency(band, x_lock)
    period = 1.0 / fclk
    x_start = sweep.x_for_delay(band, period / 2 + error_ps * 1e-12)
    hop_at = args.hop_ns * 1e-9
    stop = hop_at + args.after_ns * 1e-9
    before = {"band0": band & 1, "band1": band >> 1, "preset_up": 0, "preset_dn": 0, "pd_hold": 0}
    after = {"band0": new_band & 1, "band1": new_band >> 1, "preset_up": int(direction == "up"),
             "preset_dn": int(direction == "down"), "pd_hold": 1, "fclk": fclk}
    print(f"hop {direction}: {fclk / 1e9:.3f} GHz, band {band} to {new_band}, start at x {x_start:.3f}", flush=True)
    enable = decks.pwl([(0, 0), (1e-9, 0), (1.1e-9, corner.vdd)])
    deck = decks.Deck(corner, fclk, stop, blocks=args.blocks,
                      sources={name: None for name in STROBES} | {"pd_en": enable},
                      initial={"vctrl": decks.window(corner.vdd, x_start)})
    deck.extra += strobes(corner, before, after, hop_at)
    deck.saves = deck.saves + ["v(ck_p)", "v(ck_n)"] + [f"v({name})" for name in STROBES]
    waves = deck.run(f"band hop {direction}", f"hop_{direction}", folder)
    return judge(waves, period, hop_at)


def judge(waves, period, hop_at):
    """Largest shift of any phase against the forwarded clock after the hop, and glitches on every phase."""
    time = waves["time"]
    clock = measure.diff_edges(time, waves["v(ck_p)"], waves["v(ck_n)"], "rise")
    worst = 0.0
    count = 0
    for k in list(range(4)) + ["xdll.ph4"]:
        name = f"ph{k}" if isinstance(k, int) else k
        plus, minus = waves[f"v({name}_p)"], waves[f"v({name}_n)"]
        for edge in ("rise", "fall"):
            edges = measure.diff_edges(time, plus, minus, edge)
            offsets = np.array([(edge_time - clock[clock <= edge_time][-1]) for edge_time in edges
                                if np.any(clock <= edge_time)])
            stamps = np.array([edge_time for edge_time in edges if np.any(clock <= edge_time)])
            before = offsets[(stamps > hop_at - 6e-9) & (stamps < hop_at)]
            shifted = offsets[stamps >= hop_at]
            if len(before) == 0 or len(shifted) == 0:
                raise sim.SimulationError(f"{name} has no {edge} edge before or after the hop")
            reference = np.angle(np.mean(np.exp(2j * np.pi * before / period))) * period / (2 * np.pi)
            shifted = (shifted - reference + period / 2) % period - period / 2
            worst = max(worst, float(np.max(np.abs(shifted))))
        window = time > hop_at - 2 * period
        count += measure.glitches(time[window], plus[window], minus[window], period, min_swing=0.2)
    return worst, count


def main():
    args = options()
    corner = sim.from_environment(args.corner)
    folder = sim.bench_folder("hop", corner)
    print(f"hop: corner {corner.name}, runs in {folder}", flush=True)
    try:
        sweep = line.sweep(corner, folder, args.blocks)
        results = {direction: one_hop(corner, sweep, folder, args, direction) for direction in ("up", "down")}
    except (sim.SimulationError, ValueError) as error:
        sim.fail(str(error))
    for direction, (error, count) in results.items():
        print(f"hop {direction}: largest phase shift {error * 1e12:.2f} ps, {count} glitches", flush=True)
    for error, count in results.values():
        sim.figure("phase_error_ps", error * 1e12)
        sim.figure("glitches", count)


if __name__ == "__main__":
    main()
