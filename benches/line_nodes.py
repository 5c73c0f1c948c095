#!/usr/bin/env python3
"""Line lag node by node"""

import argparse
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))
from dll import blocks, line, sim  # noqa: E402

BAND = 1
STEP = (0.3, 0.7)
# Long enough for the slow tail at p to show against its end value
LENGTH = 10e-9
GROUPS = ("34", "10", "13", "17")
NODES = {
    "b_out": ["v(xdll.xbias.b_out)"],
    "z": ["v(xdll.xbias.z)"],
    "itail": [f"@n.xdll.xbias.xmg{group}_cas.nsg13_lv_pmos[ids]" for group in GROUPS],
    "load_gate": ["v(xdll.xline.load_gate)"],
    "p": ["v(xdll.xbias.p)"],
}
# Times after the step at which each node's share of its step is read
LATE = (2e-9, 4e-9, 6.5e-9)
# Hold of each vctrl step of the overshoot run, as the model bench holds them
HOLD = 10e-9


def options():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--corner", default="tt")
    parser.add_argument("--fclk", type=float, help="clock of the runs; by default band 1's lock clock at x = 0.5")
    parser.add_argument("--blocks", help="another folder of block netlists, for bring-up")
    parser.add_argument("--extra", nargs="*", default=[], help="more tail_bias nodes to read, such as pf or vcasp")
    parser.add_argument("--overshoot", action="store_true",
                        help="also step x from 0 to 1 and back and print the peak of 1/D against each step")
    return parser.parse_args()


def node_wave(waves, vectors):
    """A node's wave, the sum of its vectors (a current split over devices)."""
    missing = [vector for vector in vectors if vector not in waves]
    if missing:
        raise sim.SimulationError(f"the step run kept no {missing[0]}")
    return np.sum([np.asarray(waves[vector], dtype=float) for vector in vectors], axis=0)


def shares(time, value, start, late=LATE):
    """Share of its step (to the mean of the run's last tenth, as time_constant takes it) at each time after start."""
    before = float(np.interp(start, time, value))
    final = float(np.mean(value[time > time[-1] - 0.1 * (time[-1] - start)]))
    if start + max(late) > time[-1]:
        raise sim.SimulationError(f"the run ends {(time[-1] - start) * 1e9:.1f} ns after the step")
    return [(float(np.interp(start + each, time, value)) - before) / (final - before) for each in late]


def node_lags(waves, step_at, nodes=NODES, late=LATE):
    """Each node's time to 63 % of its own step and its shares of the step at the late times, by node."""
    time = np.asarray(waves["time"], dtype=float)
    found = {}
    for name, vectors in nodes.items():
        value = node_wave(waves, vectors)
        # Scale currents to millivolts per microampere, since time_constant needs a step of 1 mV or more
        if vectors[0].startswith("@"):
            value = value * 1e3
        found[name] = (blocks.time_constant(time, value, step_at), shares(time, value, step_at, late))
    return found


def peak(share):
    """Largest share of a step that a step wave reaches."""
    share = np.asarray(share, dtype=float)
    if share.size < 2 or not np.all(np.isfinite(share)):
        raise sim.SimulationError("the step wave is empty or holds a non-number")
    return float(np.max(share))


def overshoot(corner, folder, period, blocks_folder=None):
    """Peak of 1/D against its step after x steps from 0 to 1 (rise) and back (fall), in band BAND."""
    steps = [(BAND, 0.0, 0.0), (BAND, 1.0, HOLD), (BAND, 0.0, HOLD)]
    responses, _ = line.step_responses(corner, folder, steps, period, blocks_folder, "nodes_overshoot")
    return {direction: peak(share) for direction, (_, share, _) in zip(("rise", "fall"), responses)}


def main():
    args = options()
    corner = sim.from_environment(args.corner)
    folder = sim.bench_folder("line_nodes", corner)
    print(f"line_nodes: corner {corner.name}, band {BAND}, x {STEP[0]:g} to {STEP[1]:g}, runs in {folder}",
          flush=True)
    nodes = NODES | {name: [f"v(xdll.xbias.{name})"] for name in args.extra}
    try:
        if args.fclk:
            period = 1.0 / args.fclk
        else:
            delay, _ = line.settled_point(corner, folder, BAND, 0.5, 250e-12, args.blocks, "nodes_middle")
            period = 2 * delay
        print(f"line_nodes: clock {1e-9 / period:.3f} GHz", flush=True)
        after = line.fixed_point(corner, folder, BAND, STEP[1], period, args.blocks, "nodes_after")
        saves = [vector for vectors in nodes.values() for vector in vectors]
        waves, step_at = line.step_run(corner, folder, BAND, STEP, period, args.blocks, "nodes_step", saves=saves,
                                       length=LENGTH)
        delay_lag = line.delay_lag(waves, period, step_at, after, "nodes_step")
        found = node_lags(waves, step_at, nodes)
        peaks = overshoot(corner, folder, period, args.blocks) if args.overshoot else {}
    except (sim.SimulationError, ValueError) as error:
        sim.fail(str(error))
    for name, (lag, late) in found.items():
        print(f"line_nodes: {name}: 63 % after {lag * 1e12:.0f} ps, "
              + ", ".join(f"{share:.3f} at {each * 1e9:g} ns" for share, each in zip(late, LATE)), flush=True)
    print(f"line_nodes: line delay: 63 % after {delay_lag * 1e12:.0f} ps", flush=True)
    for direction, value in peaks.items():
        print(f"line_nodes: 1/D after the x step ({direction}) peaks at {value:.3f} of its step", flush=True)


if __name__ == "__main__":
    main()
