#!/usr/bin/env python3
"""Closed loop on transistors."""

import argparse
import os
import pickle
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))
sys.path.insert(0, str(Path(__file__).resolve().parent))
import pd_edges  # noqa: E402
from dll import blocks, decks, line, measure, model, pi_code, sim  # noqa: E402

HOLD_LIMIT = 15e-12
HELD_TARGET = 100
FIRST_ERROR = 40e-12
# Aim a little beyond the first error the bench must see
START_ERROR = 48e-12
# vctrl preset range, in x; the pump and V-to-I stay linear well past the window on the side that moves
START_RANGE = (-0.6, 1.6)
# Band tried first at each frequency, from the typical band plan
FIRST_BAND = {1.5e9: 2, 2.0e9: 1}
# The whole IP with its interpolators runs at the power row's frequency and corner only
POWER_FCLK = 2.0e9
POWER_CORNER = "tt"
IN_LOCK_CYCLES = 24
POWER_CYCLES = 10
# Spread the lanes over the turn, with unequal weights
LANE_CODES = (5, 37, 70, 103)

# Cycles at the end of the run whose mean error is the settled error of the transistors and of the model
OFFSET_CYCLES = 20


def options():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--corner", default="tt")
    parser.add_argument("--fclk", type=float, default=2.0e9)
    parser.add_argument("--blocks", help="another folder of block netlists, for bring-up")
    parser.add_argument("--sign", type=int, choices=(-1, 1),
                        help="sign of the first phase error; by default late at 1.5 GHz and early at 2.0 GHz")
    # The loop came within the hold limit after 6 to 14 ns at every corner (slowest at slow, 2.0 GHz)
    parser.add_argument("--settle-ns", type=float, default=16.0)
    parser.add_argument("--duty", type=duty_cycle, default=0.5,
                        help="share of the period for which ck_p is above ck_n, as a fraction (0.55, not 55)")
    return parser.parse_args()


def duty_cycle(text):
    value = float(text)
    if not 0.0 < value < 1.0:
        raise argparse.ArgumentTypeError(f"duty cycle {text} is not a fraction between 0 and 1")
    return value


def eight_phases(waves):
    """Rising differential edges of the eight phases, 0 to 315 degrees."""
    time = waves["time"]
    rising = [measure.diff_edges(time, waves[f"v(ph{k}_p)"], waves[f"v(ph{k}_n)"], "rise") for k in range(4)]
    falling = [measure.diff_edges(time, waves[f"v(ph{k}_p)"], waves[f"v(ph{k}_n)"], "fall") for k in range(4)]
    return rising + falling


ENABLE_AT = 1.05e-9


def window_ends(corner, fclk, band, folder, blocks):
    """Settled line delay at both window ends of one band, clocked at the loop's own frequency."""
    period = 1.0 / fclk
    return np.array([line.fixed_point(corner, folder, band, x, period, blocks, f"line_band{band}_x{x:g}")
                     for x in (0.0, 1.0)])


def x_for_delay(ends, delay):
    """x at which the line has a given delay, taking 1/D as linear in x."""
    inverse = 1.0 / ends
    return float((1.0 / delay - inverse[0]) / (inverse[1] - inverse[0]))


def start_point(corner, fclk, sign, folder, blocks, duty=0.5):
    """A band that locks at fclk, and a preset x in it for a first phase error of the given sign, or else of the
    other sign.

    Only the bands it needs are measured, at their window ends. A band whose lock point lies outside the window
    hands over to its neighbour. The detector pairs tap 0's rising edge with tap 4's falling edge, so the line
    locks at (1 - duty) T, taking the duty at tap 0 as the one at the pins.
    """
    period = 1.0 / fclk
    lock = (1 - duty) * period
    band = FIRST_BAND.get(fclk, 1)
    seen = {}
    for _ in range(line.BANDS):
        seen[band] = window_ends(corner, fclk, band, folder, blocks)
        x_lock = x_for_delay(seen[band], lock)
        print(f"loop: band {band} {seen[band][0] * 1e12:.1f} to {seen[band][1] * 1e12:.1f} ps, "
              f"lock at x {x_lock:.3f}", flush=True)
        if 0.0 <= x_lock <= 1.0:
            break
        band += 1 if x_lock > 1.0 else -1
        if band in seen or not 0 <= band < line.BANDS:
            raise sim.SimulationError(f"no band locks at {fclk / 1e9:.3f} GHz")
    else:
        raise sim.SimulationError(f"no band locks at {fclk / 1e9:.3f} GHz")
    for first_sign in (sign, -sign):
        x_start = x_for_delay(seen[band], lock + first_sign * START_ERROR)
        if START_RANGE[0] <= x_start <= START_RANGE[1]:
            return band, x_lock, x_start, first_sign, seen[band]
        print(f"loop: a first error of {first_sign * START_ERROR * 1e12:+.0f} ps needs x {x_start:.2f} in band "
              f"{band}, outside {START_RANGE}", flush=True)
    raise sim.SimulationError(f"no preset in band {band} gives a first error of {START_ERROR * 1e12:.0f} ps")


def settle(corner, fclk, band, x_start, folder, args):
    """Start from a preset band and vctrl with a phase error, and run until the loop has settled and held."""
    period = 1.0 / fclk
    stop = args.settle_ns * 1e-9 + (HELD_TARGET + 12) * period
    enable = decks.pwl([(0, 0), (ENABLE_AT - 0.05e-9, 0), (ENABLE_AT + 0.05e-9, corner.vdd)])
    # 60 steps a cycle at most, above the 50 that frequency needs
    deck = decks.Deck(corner, fclk, stop, blocks=args.blocks, sources=line.band_sources(corner, band) | {"pd_en": enable},
                      step=period / 60, initial={"vctrl": decks.window(corner.vdd, x_start)}, duty=args.duty)
    return deck.run("loop settling run", "loop_settle", folder)


def detector_errors(waves, fclk):
    """Reference edges of the measured cycles, and the detector's phase error in each."""
    period = 1.0 / fclk
    time = waves["time"]
    ref = measure.diff_edges(time, waves["v(ph0_p)"], waves["v(ph0_n)"], "rise")
    # b4 inverted: its falling edge meets the next reference edge in lock
    feedback = measure.diff_edges(time, waves["v(xdll.ph4_p)"], waves["v(xdll.ph4_n)"], "fall")
    # Drop reference edges whose feedback edge may fall after the end of the run
    ref = ref[(ref > 2e-9) & (ref < time[-1] - period / 2)]
    return ref, measure.cycle_errors(ref, feedback, period)


def judge(waves, fclk):
    """Held cycles, static error and gaps of the settling run."""
    period = 1.0 / fclk
    time = waves["time"]
    _, loop_error = detector_errors(waves, fclk)
    phase_error = measure.phase_errors(eight_phases(waves), period)
    cycles = min(len(loop_error), len(phase_error))
    worst = np.maximum(np.abs(loop_error[-cycles:]), np.max(np.abs(phase_error[-cycles:]), axis=1))
    held = measure.held_cycles(worst, HOLD_LIMIT)
    static = measure.static_error(loop_error, 100)
    edges = [edges[edges > time[-1] - 100 * period] for edges in eight_phases(waves)]
    gaps, spacing = measure.gaps(edges, period)
    return held, static, gaps, spacing, loop_error


def model_comparison(corner, fclk, band, ends, x_lock, x_start, waves, loop_error, folder, args):
    """The model, on block figures measured here, from this run's band, vctrl and first error; the largest
    difference of the two error trajectories as a share of the first error (%), and the difference of their
    settled errors (s).

    Model cycle m is the pair of reference edge m + 1 with the feedback of the edge before it, and the pump
    starts with the pair of the first reference edge after pd_en, which the detector swallows.
    """
    # The detector and pump run on the b0, b4 and b2 of the line held at the lock point, clocked as the loop, since
    # their offset and gain follow the edges that drive them: on the pump bench's ideal edges the offset at tt and
    # 2.0 GHz came 1.3 ps early of the one on the line's own, and the gain 13 % low
    period = 1.0 / fclk
    name = f"line_band{band}_lock"
    line.fixed_point(corner, folder, band, x_lock, period, args.blocks, name)
    point = line.load(folder / f"{name}.txt")

    # Play the loop's own errors and vctrl ahead of the table, since at slow the pump's servos still carried the
    # start point: after 30 cycles at zero error the model settled 1.86 ps early at 2.0 GHz, and after the history
    # 0.15 ps late
    time = waves["time"]
    edges = measure.diff_edges(time, waves["v(ph0_p)"], waves["v(ph0_n)"], "rise")
    first = float(edges[edges > 2e-9][0])
    history = (loop_error * 1e12, pd_edges.loop_path(time, waves["v(vctrl)"], first, len(loop_error), period,
                                                       decks.window(corner.vdd, x_lock)))

    def pump_bench(corner, fclk, folder, levels):
        return pd_edges.model_figures(corner, folder, point, levels, history)

    # vctrl moves one way from the start, so the line's step response is measured in that direction alone
    direction = "rise" if x_lock > x_start else "fall"
    params = blocks.measure(corner, fclk, folder, pump_bench, args.blocks, line_bands={band: (ends, period)},
                            levels=(x_lock,), hops=False, directions=(direction,))
    blocks.report(params)
    (folder / "params.pickle").write_bytes(pickle.dumps(params))
    swallowed = int(np.flatnonzero(edges > ENABLE_AT)[0])
    measured = np.flatnonzero((edges > 2e-9) & (edges < time[-1] - 0.5 / fclk))
    if measured.size != loop_error.size:
        raise sim.SimulationError("the measured cycles and the reference edges do not pair")
    steps = measured - 1
    errors = model.step_response(params, fclk, band, decks.window(corner.vdd, x_start), int(steps[-1]) + 1,
                                 swallowed, first_error=float(loop_error[0]), first_at=int(steps[0]))[steps]
    np.savetxt(folder / "model_error.txt", np.column_stack([loop_error, errors]) * 1e12, fmt="%.4f",
               header="phase error per cycle (ps): transistors, model")
    share = model.agreement(errors, loop_error, loop_error[0])
    worst = int(np.argmax(np.abs(errors - loop_error)))
    print(f"loop: model against transistors: largest difference {abs(errors[worst] - loop_error[worst]) * 1e12:.2f} ps "
          f"at cycle {worst}, {share:.1f} % of the first error", flush=True)
    offset = offset_difference(loop_error, errors)
    settled = [np.mean(trajectory[-OFFSET_CYCLES:]) * 1e12 for trajectory in (loop_error, errors)]
    print(f"loop: settled error over the last {OFFSET_CYCLES} cycles: transistors {settled[0]:+.3f} ps, model "
          f"{settled[1]:+.3f} ps", flush=True)
    return share, offset


def offset_difference(measured, modelled, cycles=OFFSET_CYCLES):
    """Magnitude of the difference of two error trajectories' means over their last cycles (s)."""
    measured = np.asarray(measured, dtype=float)
    modelled = np.asarray(modelled, dtype=float)
    if measured.ndim != 1 or measured.shape != modelled.shape or measured.size < cycles:
        raise sim.SimulationError(f"the settled errors need two trajectories of one length and at least {cycles} "
                                  "cycles")
    if not np.all(np.isfinite(measured[-cycles:])) or not np.all(np.isfinite(modelled[-cycles:])):
        raise sim.SimulationError("a settled error holds a non-number")
    return abs(float(np.mean(modelled[-cycles:]) - np.mean(measured[-cycles:])))


def first_error(loop_error):
    """The first cycle's phase error, which the start must put outside the hold limit by a wide margin."""
    if len(loop_error) == 0 or not np.isfinite(loop_error[0]):
        raise sim.SimulationError("the loop run has no first cycle error")
    if abs(loop_error[0]) < FIRST_ERROR:
        raise sim.SimulationError(f"first phase error {loop_error[0] * 1e12:+.1f} ps, under "
                                  f"{FIRST_ERROR * 1e12:.0f} ps, so the run is no step response")
    return float(loop_error[0])


def lane_instances(vdd, supplies=lambda lane: ("vcml", "vdd")):
    """The four lane interpolators with their code sources, on the supply nets that supplies gives each lane."""
    found = []
    for lane, code in enumerate(LANE_CODES):
        lines = pi_code.lines(code)
        found += [f"vp{lane}_{name} p{lane}_{name} 0 {vdd * level}" for name, level in lines.items()]
        inputs = " ".join(f"l{lane}{phase}_{side}" for phase in ("e0", "e1", "o0", "o1") for side in "pn")
        found += [f"xpi{lane} {inputs} " + " ".join(f"p{lane}_{name}" for name in lines)
                  + f" lane{lane}_p lane{lane}_n nbias {' '.join(supplies(lane))} 0 pi"]
    return found


def supply_power(waves, corner, fclk):
    """Mean power from vcml and vdd over the last cycles of an in-lock run (W)."""
    time = waves["time"]
    late = time > time[-1] - POWER_CYCLES / fclk
    return -(np.mean(waves["i(vcml)"][late]) * corner.vcml + np.mean(waves["i(vdd)"][late]) * corner.vdd)


def in_lock(corner, fclk, band, vctrl, folder, args):
    """A short run of the whole IP with four interpolators, for power and the lane clocks.

    The lanes join the core for the transient only: in one operating point with the core, gmin stepping ended at
    tt in a state with the core's supply near 0.04 V inside every block.
    """
    period = 1.0 / fclk
    stop = IN_LOCK_CYCLES * period
    bits = line.band_sources(corner, band) | {"pd_en": corner.vdd}
    deck = decks.Deck(corner, fclk, stop, blocks=args.blocks, sources=bits, initial={"vctrl": vctrl},
                      late=lane_instances(corner.vdd))
    deck.saves = ["i(vcml)", "i(vdd)"] + [f"v(lane{lane}_{side})" for lane in range(4) for side in "pn"]
    waves = deck.run("loop in-lock run", "loop_lock", folder)
    time = waves["time"]
    toggling = [len(measure.diff_edges(time, waves[f"v(lane{lane}_p)"], waves[f"v(lane{lane}_n)"], "rise"))
                for lane in range(4)]
    return supply_power(waves, corner, fclk), toggling


def main():
    args = options()
    corner = sim.from_environment(args.corner)
    fclk = float(os.environ.get("SIGNOFF_FCLK") or args.fclk)
    sign = args.sign or (1 if fclk < 1.75e9 else -1)
    folder = sim.bench_folder("loop", corner, fclk)
    if args.duty != 0.5:
        # Each duty gets its own folder, so that runs side by side keep their decks and waves apart
        folder = folder / f"duty_{args.duty * 100:g}pct"
        folder.mkdir(exist_ok=True)
    decks.count_fallbacks(folder, "loop")
    print(f"loop: corner {corner.name}, {fclk / 1e9:.3f} GHz, runs in {folder}", flush=True)
    try:
        if args.duty != 0.5:
            print(f"loop: ck_p high for {args.duty * 100:g} % of each period, no power run", flush=True)
        print("loop: measuring the line at the ends of the bands it needs", flush=True)
        band, x_lock, x_start, sign, ends = start_point(corner, fclk, sign, folder, args.blocks, args.duty)
        print(f"loop: band {band}, lock expected at x {x_lock:.3f}, start at x {x_start:.3f} "
              f"for a first error near {sign * START_ERROR * 1e12:+.0f} ps", flush=True)
        waves = settle(corner, fclk, band, x_start, folder, args)
        held, static, gaps, spacing, loop_error = judge(waves, fclk)
        first = first_error(loop_error)
        print(f"loop: phase error first cycle {first * 1e12:+.1f} ps, last {loop_error[-1] * 1e12:+.2f} ps, "
              f"held {held} cycles", flush=True)
        np.savetxt(folder / "loop_error.txt", loop_error * 1e12, fmt="%.4f", header="phase error per cycle (ps)")
        print("loop: measuring the blocks for the model at this corner and clock", flush=True)
        agreement, offset = model_comparison(corner, fclk, band, ends, x_lock, x_start, waves, loop_error, folder,
                                             args)
        power = None
        if abs(fclk - POWER_FCLK) < 1e6 and corner.name == POWER_CORNER and args.duty == 0.5:
            power, toggling = in_lock(corner, fclk, band, float(waves["v(vctrl)"][-1]), folder, args)
            print(f"loop: lane clock edges {toggling}", flush=True)
            if min(toggling) < 10:
                raise sim.SimulationError(f"a lane clock is not toggling: {toggling} edges")
    except (sim.SimulationError, ValueError) as error:
        sim.fail(str(error))
    sim.figure("first_error_ps", abs(first) * 1e12)
    sim.figure("step_agreement_pct", agreement)
    sim.figure("offset_difference_ps", offset * 1e12)
    sim.figure("held_cycles", held)
    sim.figure("static_phase_error_ps", abs(static) * 1e12)
    if power is not None:
        sim.figure("power_mw", power * 1e3)
    for index, gap in enumerate(gaps):
        sim.figure(f"gap{index}_ps", gap * 1e12)
    sim.figure("spacing_error_ps", spacing * 1e12)


if __name__ == "__main__":
    main()
