#!/usr/bin/env python3
"""Cold start on transistors."""

import argparse
import os
import resource
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))
from dll import decks, line, measure, sim  # noqa: E402

# Clock periods in one clk_ctrl period, the length of the cold-start strobes
CTRL_DIVIDE = 16
# Edge of the strobes and of pd_en
EDGE = 30e-12
# Cycles simulated after pd_en: the first pulse starts about a period after it and is read half a period later
# Drift of the line delay before pd_en allowed, as a share of the early pulse that the delay sets
DRIFT_SHARE = 0.02
CYCLES = 2
# Design pump current and integrator, against which the first step is judged
PUMP_CURRENT = 175e-6
INTEGRATOR = 1.0e-12
# Largest distance of vctrl from V_hi when the strobes rise, and of a strobe's width from one clk_ctrl period
START_TOLERANCE = 5e-3
WIDTH_TOLERANCE = 2e-12
# The first step is read from just before the first pulse to half a period after its start
BEFORE_PULSE = 20e-12

STROBES = ("preset_up", "preset_dn", "pd_hold")
DETECTOR = ("xdll.late_p", "xdll.late_n", "xdll.early_p", "xdll.early_n")
SAVES = [f"v({node})" for node in (*STROBES, "pd_en", "xdll.v_lo", "xdll.xwin.v_hi", *DETECTOR)]


def options():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--corner", default="tt")
    parser.add_argument("--fclk", type=float, default=2.0e9)
    parser.add_argument("--blocks", help="another folder of block netlists, for bring-up")
    return parser.parse_args()


def sources(vdd, period):
    """The controller's cold start: both strobes and pd_hold for one clk_ctrl period, then pd_en."""
    fall = CTRL_DIVIDE * period
    strobe = decks.pwl([(0, 0), (EDGE, vdd), (fall, vdd), (fall + EDGE, 0)])
    enable = decks.pwl([(0, 0), (fall, 0), (fall + EDGE, vdd)])
    return {name: strobe for name in STROBES} | {"pd_en": enable}


def wave(waves, name):
    """A saved waveform, which must cover the time axis with finite values."""
    if name not in waves:
        raise sim.SimulationError(f"no {name} in the waveforms")
    values = np.asarray(waves[name], dtype=float)
    if values.shape != np.shape(waves["time"]) or not np.all(np.isfinite(values)):
        raise sim.SimulationError(f"{name} does not hold one finite value for every time point")
    return values


def enable_time(waves, vdd, period):
    """When pd_en rose, after checking that every strobe lasted one clk_ctrl period and fell with it."""
    time = waves["time"]
    enables = measure.crossings(time, wave(waves, "v(pd_en)"), vdd / 2, "rise")
    if len(enables) != 1:
        raise sim.SimulationError(f"pd_en rose {len(enables)} times")
    for name in STROBES:
        level = wave(waves, f"v({name})")
        rises = measure.crossings(time, level, vdd / 2, "rise")
        falls = measure.crossings(time, level, vdd / 2, "fall")
        if len(rises) != 1 or len(falls) != 1:
            raise sim.SimulationError(f"{name} rose {len(rises)} and fell {len(falls)} times")
        width = falls[0] - rises[0]
        if abs(width - CTRL_DIVIDE * period) > WIDTH_TOLERANCE:
            raise sim.SimulationError(f"{name} lasted {width * 1e9:.3f} ns, not {CTRL_DIVIDE} periods")
        if abs(falls[0] - enables[0]) > WIDTH_TOLERANCE:
            raise sim.SimulationError(f"{name} fell {(falls[0] - enables[0]) * 1e12:+.1f} ps from pd_en")
    return float(enables[0]), float(rises[0])


def preset_error(waves, enable_at, strobe_at):
    """vctrl less V_lo when pd_en rises, after checking that the preset started from V_hi."""
    time, vctrl = waves["time"], wave(waves, "v(vctrl)")
    if not time[0] <= strobe_at < enable_at <= time[-1]:
        raise sim.SimulationError("the strobes and pd_en lie outside the run")
    high = np.interp(strobe_at, time, wave(waves, "v(xdll.xwin.v_hi)"))
    start = np.interp(strobe_at, time, vctrl)
    if abs(start - high) > START_TOLERANCE:
        raise sim.SimulationError(f"vctrl was {(start - high) * 1e3:+.1f} mV from V_hi when the strobes rose")
    return float(np.interp(enable_at, time, vctrl) - np.interp(enable_at, time, wave(waves, "v(xdll.v_lo)")))


def first_pulse(waves, enable_at):
    """Start of the first late or early pulse after pd_en, from the detector's outputs."""
    time = waves["time"]
    starts = []
    for side in ("late", "early"):
        level = wave(waves, f"v(xdll.{side}_p)") - wave(waves, f"v(xdll.{side}_n)")
        rises = measure.crossings(time, level, 0.0, "rise")
        starts += list(rises[rises > enable_at])
    if not starts:
        raise sim.SimulationError("the detector gave no pulse after pd_en")
    return min(starts)


def judge(waves, period, enable_at):
    """The first vctrl step after pd_en, its rise at the end, and when the step began.

    The step is read from just before the detector's first pulse to half a period after its start, after the
    first pulse and before the second. The rise runs from pd_en, so it holds the preset switch's release too.
    """
    time, vctrl = waves["time"], wave(waves, "v(vctrl)")
    began = first_pulse(waves, enable_at)
    if began + period / 2 > time[-1]:
        raise sim.SimulationError("the run ends before the first pump pulse was over")
    first = np.interp(began + period / 2, time, vctrl) - np.interp(began - BEFORE_PULSE, time, vctrl)
    return first, vctrl[-1] - np.interp(enable_at, time, vctrl), began - enable_at


def expected_step(period, delay):
    """One early pulse of T/2 - D_min at the design pump current into the design integrator."""
    if delay >= period / 2:
        raise sim.SimulationError(f"minimum delay {delay * 1e12:.1f} ps is not under half a period")
    return PUMP_CURRENT * (period / 2 - delay) / INTEGRATOR


def minimum_delay(waves, period, enable_at):
    """The line delay over the cycles just before pd_en.

    After the preset the line's delay still creeps (the npn13G2 stages' heating after a large change of tail
    current) by up to about 1 ps a controller period, which the expected step may take: the delay must not drift
    between the window's halves by more than 2 % of the early pulse T/2 - D that it sets.
    """
    for name in line.TAPS:
        wave(waves, f"v({name}_p)"), wave(waves, f"v({name}_n)")
    # The last cycle read starts a period before pd_en, so its edge has left b4 before the detector wakes
    end = enable_at - period
    delays = line.cycle_delays(waves, period, end - line.CYCLES * period, end)
    if delays.size < 2 or not np.all(np.isfinite(delays)):
        raise sim.SimulationError("no line delay in the cycles before pd_en")
    half = delays.size // 2
    drift = float(np.mean(delays[half:]) - np.mean(delays[:half]))
    delay = float(np.mean(delays))
    if abs(drift) > DRIFT_SHARE * abs(period / 2 - delay):
        raise sim.SimulationError(f"line delay still moving {drift * 1e12:+.2f} ps between the halves of the cycles "
                                  f"before pd_en, over 2 % of T/2 - D, so the preset has not settled the line")
    return delay


def main():
    args = options()
    corner = sim.from_environment(args.corner)
    fclk = float(os.environ.get("SIGNOFF_FCLK") or args.fclk)
    period = 1.0 / fclk
    folder = sim.bench_folder("start", corner, fclk)
    decks.count_fallbacks(folder, "start")
    print(f"start: corner {corner.name}, {fclk / 1e9:.3f} GHz, band 0 preset from V_hi to V_lo", flush=True)
    # Fifty steps a cycle: at tt, 2.0 GHz the delay before pd_en read 0.5 ps more than with a hundred, in 27 % less
    # CPU time
    deck = decks.Deck(corner, fclk, (CTRL_DIVIDE + CYCLES) * period, step=period / 50, blocks=args.blocks,
                      sources=sources(corner.vdd, period), initial={"vctrl": decks.window(corner.vdd, 1.0)})
    deck.saves += SAVES

    # run and read the preset
    try:
        waves = deck.run("cold start", "start", folder)
        enable_at, strobe_at = enable_time(waves, corner.vdd, period)
        preset = preset_error(waves, enable_at, strobe_at)
    except (sim.SimulationError, ValueError) as error:
        sim.fail(str(error))
    used = resource.getrusage(resource.RUSAGE_CHILDREN)
    print(f"start: cpu time of every simulation {used.ru_utime + used.ru_stime:.1f} s", flush=True)
    print(f"start: vctrl {preset * 1e3:+.2f} mV from V_lo when pd_en rose", flush=True)
    sim.figure("preset_error_mv", abs(preset) * 1e3)

    # first pump step against the line delay before pd_en
    try:
        delay = minimum_delay(waves, period, enable_at)
        expected = expected_step(period, delay)
        first, last, began = judge(waves, period, enable_at)
    except (sim.SimulationError, ValueError) as error:
        sim.fail(str(error))
    print(f"start: minimum delay {delay * 1e12:.1f} ps, first pump pulse {began * 1e9:.2f} ns after pd_en, "
          f"vctrl stepped {first * 1e3:.2f} mV against {expected * 1e3:.2f} mV for one pulse, "
          f"{last * 1e3:.2f} mV after {CYCLES} cycles", flush=True)
    sim.figure("first_move_mv", first * 1e3)
    sim.figure("expected_move_mv", expected * 1e3)
    sim.figure("first_move_ratio", first / expected)
    sim.figure("rise_mv", last * 1e3)


if __name__ == "__main__":
    main()
