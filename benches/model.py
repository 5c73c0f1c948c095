#!/usr/bin/env python3
"""Loop model on this corner's block figures."""

import argparse
import math
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))
sys.path.insert(0, str(Path(__file__).resolve().parent))
import pd_pump  # noqa: E402
from dll import blocks, model, sim  # noqa: E402

# Clocks of the bandwidth search, and of the lock, cold start and drift runs
FCLKS = np.linspace(1.5e9, 2.0e9, 11)
RUN_FCLKS = (1.5e9, 1.75e9, 2.0e9)
PUMP_FCLK = 2.0e9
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


def lock_figures(params):
    """Longest lock from preset codes (every lock band, both presets) and longest cold start (s)."""
    times = []
    for fclk, band, _ in model.lock_points(params, RUN_FCLKS):
        for preset in ("up", "dn"):
            times.append(model.lock_time(params, fclk, band, preset))
            print(f"model: {fclk / 1e9:.2f} GHz band {band} from the {preset} preset: lock after "
                  f"{times[-1] * 1e6:.3f} us", flush=True)
    starts = []
    for fclk in RUN_FCLKS:
        starts.append(model.cold_start_time(params, fclk))
        print(f"model: {fclk / 1e9:.2f} GHz cold start: lock after {starts[-1] * 1e6:.3f} us", flush=True)
    return max(times), max(starts)


def drift_clocks(params):
    """Clocks whose lock point crosses a hop threshold half way through the ramp, so each ramp must hop.

    At the middle temperature the clock puts a band's lock point on its V_lo threshold; the ramp that slows
    the line takes it under and hops down, the other ramp hops back up. Only clocks from 1.5 to 2.0 GHz count,
    and the ends of that range are run too.
    """
    middle = sum(RAMP) / 2
    scale = 1.0 + params.temp_coeff[0] * (middle - params.temp_ref) + params.temp_coeff[1] * (middle - params.temp_ref) ** 2
    clocks = [1.0 / (2 * scale * params.delay[band, 0]) for band in range(1, model.BANDS)
              if np.all(np.isfinite(params.delay[band]))]
    return sorted({float(FCLKS[0]), float(FCLKS[-1]), *(f for f in clocks if FCLKS[0] <= f <= FCLKS[-1])})


def drift_figures(params):
    """Both ramps at each drift clock: largest error, fewest hops a ramp, losses, offset and ripple."""
    error, losses, offsets, ripples = 0.0, 0, [], []
    hops = {"up": 0, "down": 0}
    for fclk in drift_clocks(params):
        loop = model.settled_loop(params, fclk, RAMP[0])
        for name, (start, stop) in (("up", RAMP), ("down", RAMP[::-1])):
            record = model.ramp(params, fclk, start, stop, RAMP_TIME, loop)
            worst = float(np.max(np.abs(record["error"])))
            steps = [direction for _, direction in record["hops"]]
            print(f"model: {fclk / 1e9:.3f} GHz, {start:+.0f} to {stop:+.0f} C in {RAMP_TIME * 1e6:.0f} us: "
                  f"largest error {worst * 1e12:.2f} ps, hops {steps}, lock losses {record['losses']}, "
                  f"offset {record['offset'] * 1e12:+.3f} ps, ripple {record['ripple'] * 1e3:.3f} mV", flush=True)
            error = max(error, worst)
            losses += record["losses"]
            hops[name] += len(steps)
            offsets.append(record["offset"])
            ripples.append(record["ripple"])
    offset = max(offsets, key=abs)
    return error, min(hops.values()), losses, offset, max(ripples)


def main():
    args = options()
    corner = sim.from_environment(args.corner)
    folder = sim.bench_folder("model", corner)
    print(f"model: corner {corner.name}, runs in {folder}", flush=True)
    try:
        params = blocks.measure(corner, PUMP_FCLK, folder, pd_pump.model_figures, args.blocks)
        blocks.report(params)
        bw_min, bw_max, margin = bandwidth_figures(params)
        lock_time, cold_start = lock_figures(params)
        drift_error, drift_steps, drift_losses, drift_offset, drift_ripple = drift_figures(params)
    except (sim.SimulationError, model.ParameterError, ValueError) as error:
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
