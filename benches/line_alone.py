#!/usr/bin/env python3
"""Drawn delay line alone"""

import argparse
import os
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))
from dll import decks, line, measure, sim  # noqa: E402

BAND = 0
# Hold vctrl at V_lo, where band 0 gives its most tail current: the V-to-I takes vctrl / R_g off a fixed current
X = 0.0
# The row asks for half a period of 2.0 GHz, so the line runs at that clock
FCLK = 2.0e9
TAPS = [f"xdll.tap{index}" for index in range(5)]
# Measure four cycles after two of settling; one cycle after them lets the last edge reach tap 4
WINDOW = line.Window(tail=1)
# Solve the core's operating point with KLU first, then with the default solver. Neither serves every netlist and
# corner: the extracted line's failed at slow after 160 s with the default solver, and at tt with KLU in 9 s.
SOLVERS = [("klu", "KLU", [".options klu"]), ("default", "the default solver", [])]
# Every other block as the core has it; the line under test comes from the netlist that signoff gives
OTHER_BLOCKS = [name for name in sim.BLOCKS if name != "delay_line"]
EXTRACTED = sim.EXTRACTED / "delay_line.spice"


def options():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--corner", default="tt")
    parser.add_argument("--netlist", help="a netlist of delay_line in place of the extraction or the schematic")
    return parser.parse_args()


def line_netlist(chosen):
    """The netlist under test: the given one, signoff's, else the latest extraction, else the schematic."""
    if chosen:
        return Path(chosen).resolve()
    if "SIGNOFF_NETLIST" in os.environ:
        return Path(os.environ["SIGNOFF_NETLIST"])
    return EXTRACTED if EXTRACTED.exists() else sim.ROOT / "spice" / "delay_line.sp"


def block_folder(folder):
    """A folder of links to the project's other block schematics, without delay_line."""
    blocks = folder / "blocks"
    blocks.mkdir(exist_ok=True)
    for name in OTHER_BLOCKS:
        link = blocks / f"{name}.sp"
        if link.is_symlink() or link.exists():
            link.unlink()
        link.symlink_to(sim.ROOT / "spice" / f"{name}.sp")
    return blocks


def tap_crossings(waves, edge):
    """Differential zero crossings of every tap in one direction."""
    missing = [name for tap in TAPS for name in (f"v({tap}_p)", f"v({tap}_n)") if name not in waves]
    if missing or "time" not in waves:
        raise sim.SimulationError(f"the run wrote no {', '.join(missing) or 'time'}")
    time = waves["time"]
    return [measure.diff_edges(time, waves[f"v({tap}_p)"], waves[f"v({tap}_n)"], edge) for tap in TAPS]


def edge_delays(crossings, begin, end, period):
    """Delay from the first tap to the last of every first-tap edge in [begin, end).

    Each edge is followed tap by tap to the next crossing of the same direction, so a line longer than half a
    period still pairs the right edges. A stage that takes half a period or more is a missing edge.
    """
    if len(crossings) < 2:
        raise sim.SimulationError("the line needs two taps at least")
    first = np.asarray(crossings[0], dtype=float)
    chosen = first[(first >= begin) & (first < end)]
    if len(chosen) == 0:
        raise sim.SimulationError(f"no first-tap edge between {begin * 1e9:.2f} and {end * 1e9:.2f} ns")
    delays = []
    for start in chosen:
        edge = start
        for tap, times in enumerate(crossings[1:], start=1):
            later = np.asarray(times, dtype=float)
            later = later[later > edge]
            if len(later) == 0 or later[0] - edge >= period / 2:
                raise sim.SimulationError(f"tap {tap} has no edge within half a period after "
                                          f"{edge * 1e9:.3f} ns")
            edge = later[0]
        delays.append(edge - start)
    return np.array(delays)


def settled(delays, window=WINDOW):
    """Mean of the delays, which must hold the window's cycles and not drift between their halves."""
    if len(delays) < window.cycles:
        raise sim.SimulationError(f"{len(delays)} edges in the window, {window.cycles} needed")
    half = len(delays) // 2
    drift = np.mean(delays[half:]) - np.mean(delays[:half])
    if abs(drift) > max(window.drift_share * np.mean(delays), window.drift_ps * 1e-12):
        raise line.Unsettled(f"delay still moving {drift * 1e12:+.2f} ps between the window's halves")
    return float(np.mean(delays))


def line_delays(waves, begin, end, period, window=WINDOW):
    """Settled rising and falling delay, first tap to last, of the edges that leave the first tap in [begin, end)."""
    return {edge: settled(edge_delays(tap_crossings(waves, edge), begin, end, period), window)
            for edge in ("rise", "fall")}


def line_run(corner, folder, netlist, longer=False):
    """Rising and falling delay, tap 0 to tap 4, settled at band 0, x = 0 in the DLL core."""
    period = 1.0 / FCLK
    settle = (2 if longer else 1) * line.settle_time(period, WINDOW.settle_cycles)
    stop = float(line.held_time(period, settle, WINDOW))
    vctrl = decks.window(corner.vdd, X)
    base = "line_alone_longer" if longer else "line_alone"
    for index, (solver, label, options) in enumerate(SOLVERS):
        deck = decks.Deck(corner, FCLK, stop, blocks=block_folder(folder), step=line.POINT_STEP,
                          sources=line.band_sources(corner, BAND), initial={"vctrl": vctrl},
                          saves=[f"v({tap}_{side})" for tap in TAPS for side in "pn"] + ["v(xdll.itail)"])
        deck.extra += ["* line under test", f'.include "{netlist}"', f"vforce vctrl 0 {vctrl:.6g}", *options]
        deck.before_tran = ["set num_threads=1"]
        name = base if index == 0 else f"{base}_{solver}"
        try:
            waves = deck.run(f"line alone at band {BAND}, x {X:g}", name, folder)
            break
        except sim.SimulationError as error:
            if not decks.op_failed(error) or index == len(SOLVERS) - 1:
                raise
            print(f"line_alone: no operating point with {label}, solve it again with {SOLVERS[index + 1][1]}",
                  flush=True)
    itail = waves["v(xdll.itail)"]
    print(f"line_alone: itail_in at {np.mean(itail[waves['time'] >= settle]):.4f} V", flush=True)
    return line_delays(waves, settle, stop - WINDOW.tail * period, period)


def main():
    args = options()
    corner = sim.from_environment(args.corner)
    folder = sim.bench_folder("line_alone", corner)
    decks.count_fallbacks(folder, "line_alone")
    netlist = line_netlist(args.netlist)
    print(f"line_alone: corner {corner.name}, {netlist.name} at band {BAND}, x {X:g}, "
          f"{FCLK / 1e9:.1f} GHz clock, runs in {folder}", flush=True)
    try:
        if not netlist.is_file():
            raise sim.SimulationError(f"no netlist of delay_line at {netlist}")
        try:
            found = line_run(corner, folder, netlist)
        except line.Unsettled as error:
            print(f"line_alone: {error}, run again with twice the settling time", flush=True)
            found = line_run(corner, folder, netlist, longer=True)
    except (sim.SimulationError, ValueError, KeyError, OSError) as error:
        sim.fail(str(error))
    print(f"line_alone: tap 0 to tap 4 {found['rise'] * 1e12:.2f} ps rising, {found['fall'] * 1e12:.2f} ps "
          f"falling; the figure is the worse of the two", flush=True)
    sim.figure("delay_short_ps", max(found.values()) * 1e12)


if __name__ == "__main__":
    main()
