#!/usr/bin/env python3
"""Loop model on this corner's block figures."""

import argparse
import math
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))
sys.path.insert(0, str(Path(__file__).resolve().parent))
import pd_edges  # noqa: E402
from dll import blocks, decks, model, rtl_loop, sim  # noqa: E402

# Clocks of the bandwidth search, and of the lock, cold start and drift runs
FCLKS = np.linspace(1.5e9, 2.0e9, 11)
RUN_FCLKS = (1.5e9, 1.75e9, 2.0e9)
RAMP = (-40.0, 125.0)
RAMP_TIME = 100e-6


def options():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--corner", default="tt")
    parser.add_argument("--blocks", help="another folder of block netlists, for bring-up")
    return parser.parse_args()


def bandwidth_figures(params):
    found = model.bandwidths(params, FCLKS)
    for fclk, band, vctrl, bandwidth, margin in found:
        print(f"model: {fclk / 1e9:.2f} GHz band {band} x {params.x_of(vctrl):.3f}: loop gain "
              f"{params.cycle_gain(band, vctrl, params.temp_ref):.4f} a cycle, bandwidth {bandwidth / 1e6:.2f} MHz, "
              f"phase margin {margin:.1f} deg", flush=True)
    widths = [row[3] for row in found]
    return min(widths), max(widths), min(row[4] for row in found)


def controller_runs(params):
    """Lock from preset codes at each lock point, cold starts, and the ramps at each drift clock."""
    runs = [{"kind": "lock", "fclk": fclk, "band": band, "temp": params.temp_ref}
            for fclk, band, _ in model.lock_points(params, RUN_FCLKS)]
    runs += [{"kind": "cold_start", "fclk": fclk, "temp": params.temp_ref} for fclk in RUN_FCLKS]
    runs += [{"kind": "ramps", "fclk": fclk, "legs": [list(RAMP), list(RAMP[::-1])], "duration": RAMP_TIME}
             for fclk in drift_clocks(params)]
    return runs


def lock_figures(runs, records):
    """Longest lock from preset codes and longest cold start (s)."""
    times, starts = [], []
    for run, record in zip(runs, records):
        if run["kind"] not in ("lock", "cold_start"):
            continue
        taken = rtl_loop.lock_after(record["trace"], record["start"], run["fclk"])
        if run["kind"] == "lock":
            times.append(taken)
            print(f"model: {run['fclk'] / 1e9:.2f} GHz band {run['band']} from its cold-start preset: lock after "
                  f"{taken * 1e6:.3f} us", flush=True)
        else:
            starts.append(taken)
            print(f"model: {run['fclk'] / 1e9:.2f} GHz cold start: lock after {taken * 1e6:.3f} us in band "
                  f"{int(record['trace']['band'][-1])}, hops {[hop[1] for hop in record['hops']]}", flush=True)
    if not times or not starts:
        raise model.ParameterError("no lock point or no cold start among the runs")
    return max(times), max(starts)


def search_band(params, fclk, temp):
    """Band in which the search from band 0 ends: the lowest whose window reaches the lock point."""
    for band in range(model.BANDS):
        x = params.x_of(params.lock_vctrl(band, 1.0 / fclk, temp))
        if x <= 1:
            return band if x >= 0 else None
    return None


def ramp_hops(params, fclk, steps=67):
    """Hops of each ramp from the searched band, with a hop wherever the lock point leaves the window."""
    band = search_band(params, fclk, RAMP[0])
    if band is None:
        return 0, 0
    counts = []
    for temps in (np.linspace(*RAMP, steps), np.linspace(*RAMP[::-1], steps)):
        count = 0
        for temp in temps:
            x = params.x_of(params.lock_vctrl(band, 1.0 / fclk, temp))
            if x < 0 and band > 0 or x > 1 and band < model.BANDS - 1:
                band += 1 if x > 1 else -1
                count += 1
        counts.append(count)
    return tuple(counts)


def drift_clocks(params):
    """Clocks from 1.5 to 2.0 GHz at which both ramps must hop from the band the search finds at -40 C.

    Each run of such clocks gives its middle clock, the one farthest from either end of the run. Where no clock
    hops, the ramps run at both ends of the range, so that the other drift figures are still measured.
    """
    grid = np.linspace(FCLKS[0], FCLKS[-1], 201)
    hopping = [min(ramp_hops(params, fclk)) > 0 for fclk in grid]
    clocks, first = [], None
    for index, hops in enumerate([*hopping, False]):
        if hops and first is None:
            first = index
        elif not hops and first is not None:
            clocks.append(float(grid[(first + index - 1) // 2]))
            first = None
    return clocks or [float(FCLKS[0]), float(FCLKS[-1])]


def drift_figures(params, runs, records):
    """Both ramps at each drift clock: largest error, fewest hops a ramp, losses, offset and ripple."""
    error, losses, offsets, ripples = 0.0, 0, [], []
    hops = {"up": 0, "down": 0}
    for run, record in zip(runs, records):
        if run["kind"] != "ramps":
            continue
        falls = 0
        for name, (first, stop, start, end) in zip(("up", "down"), record["legs"]):
            found = rtl_loop.ramp_figures(params, record["trace"], first, stop, run["fclk"])
            print(f"model: {run['fclk'] / 1e9:.3f} GHz, {start:+.0f} to {end:+.0f} C in {RAMP_TIME * 1e6:.0f} us: "
                  f"largest error {found['error'] * 1e12:.2f} ps, hops {found['hops']}, lock falls "
                  f"{found['falls']}, offset {found['offset'] * 1e12:+.3f} ps, ripple {found['ripple'] * 1e3:.3f} mV",
                  flush=True)
            error = max(error, found["error"])
            falls += found["falls"]
            hops[name] += len(found["hops"])
            offsets.append(found["offset"])
            ripples.append(found["ripple"])
        # lol counts a loss that lock did not show
        losses += falls or record["lol"]
    if not offsets:
        raise model.ParameterError("no ramp among the runs")
    offset = max(offsets, key=abs)
    return error, min(hops.values()), losses, offset, max(ripples)


def main():
    args = options()
    corner = sim.from_environment(args.corner)
    folder = sim.bench_folder("model", corner)
    decks.count_fallbacks(folder, "model")
    print(f"model: corner {corner.name}, runs in {folder}", flush=True)
    try:
        params = blocks.measure(corner, FCLKS[-1], folder, pd_edges.period_run_figures, args.blocks)
        blocks.report(params)
        bw_min, bw_max, margin = bandwidth_figures(params)
        runs = controller_runs(params)
        records = rtl_loop.run(params, runs, folder / "rtl")
        lock_time, cold_start = lock_figures(runs, records)
        drift_error, drift_steps, drift_losses, drift_offset, drift_ripple = drift_figures(params, runs, records)
    except (sim.SimulationError, model.ParameterError, rtl_loop.RtlError, ValueError) as error:
        sim.fail(str(error))
    sim.figure("bw_min_mhz", bw_min / 1e6)
    sim.figure("bw_max_mhz", bw_max / 1e6)
    sim.figure("phase_margin_deg", margin)
    sim.figure("lock_time_us", lock_time * 1e6)
    sim.figure("drift_error_ps", drift_error * 1e12)
    sim.figure("drift_band_steps", drift_steps)
    sim.figure("drift_lock_losses", drift_losses)
    sim.figure("drift_offset_ps", abs(drift_offset) * 1e12)
    sim.figure("drift_ripple_mv", drift_ripple * 1e3)
    sim.figure("cold_start_us", cold_start * 1e6)
    if not all(math.isfinite(value) for value in (drift_offset, drift_ripple)):
        sim.fail("a ramp had no cycle clear of a hop for the offset and ripple")


if __name__ == "__main__":
    main()
