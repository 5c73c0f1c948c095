#!/usr/bin/env python3
"""Phase spacing of the eight buffered phases under mismatch."""

import argparse
import os
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))
sys.path.insert(0, str(Path(__file__).resolve().parent))
import pd_pump  # noqa: E402
from loop import FIRST_BAND  # noqa: E402
from dll import decks, line, pi_code, sim, spacing  # noqa: E402

# 2.0 GHz first: its band settles faster after the large first move, and 1.5 GHz then starts near its lock
CLOCKS = (2.0e9, 1.5e9)
# Typical lock point of each clock's band as a window fraction x, and the slope of the line delay against vctrl
# there (s/V), from the band's window ends at tt with 1/D linear in x. Without mismatch the delay there lies
# 0.43 ps from half a period at 2.0 GHz.
TYPICAL = {1.5e9: (0.775, 3.97e-10), 2.0e9: (0.682, 2.71e-10)}
# Largest time step, as a share of the period
STEPS_A_CYCLE = 50
# The search's readings and the waveforms' own delays must agree this closely
ECHO_TOLERANCE = 0.02e-12
# The four lanes on the code that loads one phase pair most unevenly (benches/pi_input.sp: ph0's even input stage
# at 7.330 fF with all 16 units on it, against 7.352 fF unselected)
LANE_CODE = 0
# Detector and pump errors for the offset, and the clock of their run (their charge per cycle does not follow it)
OFFSET_ERRORS_PS = (-10, 0, 10)
OFFSET_FCLK = 2.0e9
# Edge slopes of the search serve once its delays span this much; below it each tap moves with its share of D
SLOPE_SPAN = 2e-12
# Taps and buffer outputs whose high times tell which stage or buffer skews the phases
TAPS = [f"xdll.tap{index}" for index in range(5)]
OUTPUTS = ["ph0", "ph1", "ph2", "ph3", "xdll.ph4"]


def options():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--corner", default="tt")
    parser.add_argument("--fclk", type=float, nargs="+", default=list(CLOCKS))
    parser.add_argument("--lanes", action="store_true",
                        help="run each clock again with the four lane interpolators on one code, and compare")
    parser.add_argument("--offset", action="store_true",
                        help="also run the detector and pump of the same sample, and give the error with their offset")
    return parser.parse_args()


def lane_lines(corner, code):
    """Four lane interpolators on one code, their select and weight lines shared."""
    levels = pi_code.lines(code)
    lines = [f"vlane_{name} lane_{name} 0 {corner.vdd * level}" for name, level in levels.items()]
    selects = " ".join(f"lane_{name}" for name in levels)
    for lane in range(4):
        inputs = " ".join(f"l{lane}{phase}_{side}" for phase in ("e0", "e1", "o0", "o1") for side in "pn")
        lines.append(f"xpi{lane} {inputs} {selects} lane{lane}_p lane{lane}_n nbias vcml vdd 0 pi")
    return lines


def held_run(corner, fclk, folder, name, start, lanes=()):
    """One run: the line held at a start vctrl, then moved by the search until tap 4 lies half a period after
    tap 0. Returns the search, its readings, whether it converged and the waveforms."""
    period = 1.0 / fclk
    search = spacing.Search(period, round(start[0], 6), start[1])
    deck = decks.Deck(corner, fclk, search.stop(), top="line", step=period / STEPS_A_CYCLE,
                      sources=line.band_sources(corner, FIRST_BAND[fclk]), initial={"vctrl": search.vctrl},
                      late=list(lanes))
    deck.extra.append(f"vforce vctrl 0 {search.vctrl:.6f}")
    deck.saves += [f"v({tap}_{side})" for tap in TAPS for side in "pn"]
    deck.before_tran, deck.control = spacing.control(search)
    deck.control.append(f"wrdata {name}.txt {' '.join(deck.saves)}")
    initial = spacing.powered_initial(deck, name, folder)
    text = deck.text(f"phase spacing at {fclk / 1e9:.1f} GHz", f"{name}.txt", initial)
    log, _ = decks.run_with_retries(text, deck.step, name, folder)
    readings, converged = spacing.read_search(log)
    spacing.check_moves(search, readings)
    return search, readings, converged, line.load(folder / f"{name}.txt")


def judge(search, readings, converged, waves):
    """Figures of one clock: residual, gaps and phase deviations at the lock point, and each window's delay and
    deviations for the offset figure."""
    period, cycles = search.period, search.cycles
    begins = [reading.begin(period) for reading in readings]
    delays = spacing.window_delays(waves, period, begins, cycles)
    for reading, delay in zip(readings, delays):
        print(f"line_spacing: window {reading.window} from {reading.first * 1e9:.3f} ns, vctrl {reading.vctrl:.6f} V, "
              f"delay {delay * 1e12:.3f} ps ({(delay - search.target) * 1e12:+.3f} ps)", flush=True)
        if abs(reading.delay - delay) > ECHO_TOLERANCE:
            raise spacing.SearchError(f"the search read {reading.delay * 1e12:.3f} ps in window {reading.window}, "
                                      f"the waveforms {delay * 1e12:.3f} ps")
    residual = delays[-1] - search.target
    if not converged or abs(residual) >= search.tolerance:
        raise spacing.SearchError(f"no vctrl within {search.tolerance * 1e12:.1f} ps after {len(readings) - 1} "
                                  f"steps: {residual * 1e12:+.3f} ps")
    edges = spacing.eight_phases(waves)
    found = [spacing.window_phases(edges, period, begin, cycles) for begin in begins]
    deviations, gaps = found[-1]
    taps = spacing.high_times(waves, TAPS, period, begins[-1], cycles)
    outputs = spacing.high_times(waves, OUTPUTS, period, begins[-1], cycles)
    print("line_spacing: high time less T/2 (ps), taps 0 to 4: " + " ".join(f"{value * 1e12:+.2f}" for value in taps)
          + "; buffers b0 to b4: " + " ".join(f"{value * 1e12:+.2f}" for value in outputs), flush=True)
    return {"residual": residual, "steps": len(readings) - 1, "gaps": gaps, "deviations": deviations,
            "error": spacing.worst(deviations), "gap_error": spacing.worst(gaps - period / 8),
            "delays": delays, "window_deviations": np.array([each for each, _ in found])}


def offset_figures(corner, folder, figures, vctrl):
    """The detector and pump's own offset for this sample, and the phase deviations with the line where that
    offset would set it."""
    x = (vctrl - decks.window(corner.vdd, 0.0)) / (decks.window(corner.vdd, 1.0) - decks.window(corner.vdd, 0.0))
    found = pd_pump.charge_runs(corner, OFFSET_FCLK, folder, levels=(x,), errors_ps=OFFSET_ERRORS_PS, settle=True)[x]
    errors = np.array([applied for applied, *_ in found]) * 1e-12
    charges = np.array([charge for _, charge, *_ in found]) * 1e-15
    zero = list(OFFSET_ERRORS_PS).index(0)
    offset = errors[zero] + spacing.lock_shift(charges[zero], -spacing.fit_slope(errors, charges))
    delays, deviations = figures["delays"], figures["window_deviations"]
    slopes = spacing.fit_slope(delays, deviations) if np.ptp(delays) >= SLOPE_SPAN else spacing.tap_shares()
    shift = offset - figures["residual"]
    print(f"line_spacing: detector and pump offset {offset * 1e12:+.2f} ps; edge slopes against the delay "
          + " ".join(f"{slope:.3f}" for slope in slopes), flush=True)
    if abs(shift) > 2 * max(np.ptp(delays), SLOPE_SPAN):
        print("line_spacing: the offset lies beyond twice the delays that the search read, so the error with it is "
              "extrapolated", flush=True)
    return offset, spacing.worst(spacing.shifted(figures["deviations"], slopes, shift))


def report(fclk, figures):
    print(f"line_spacing: {fclk / 1e9:.1f} GHz, {figures['steps']} steps, residual {figures['residual'] * 1e12:+.3f} ps",
          flush=True)
    print("line_spacing: phase deviations from k T/8 (ps): "
          + " ".join(f"{value * 1e12:+.2f}" for value in figures["deviations"]), flush=True)
    sim.figure("residual_ps", figures["residual"] * 1e12)
    sim.figure("steps", figures["steps"])
    for index, gap in enumerate(figures["gaps"]):
        sim.figure(f"gap{index}_ps", gap * 1e12)
    sim.figure("gap_error_ps", figures["gap_error"] * 1e12)
    sim.figure("error_ps", figures["error"] * 1e12)


def main():
    args = options()
    corner = sim.from_environment(args.corner)
    clocks = [float(os.environ["SIGNOFF_FCLK"])] if os.environ.get("SIGNOFF_FCLK") else args.fclk
    folder = sim.bench_folder("line_spacing", corner)
    print(f"line_spacing: corner {corner.name}, seed {corner.seed}, runs in {folder}", flush=True)
    try:
        carried = None
        for fclk in clocks:
            if fclk not in TYPICAL:
                raise sim.SimulationError(f"no typical lock point for {fclk / 1e9:.3f} GHz")
            period = 1.0 / fclk
            x, slope = TYPICAL[fclk]
            start = (decks.window(corner.vdd, x), slope)
            if carried:
                start = spacing.carried_start(*start, period / 2, *carried)
            print(f"line_spacing: {fclk / 1e9:.1f} GHz, band {FIRST_BAND[fclk]}, start at {start[0]:.6f} V", flush=True)
            name = f"spacing_{fclk / 1e9:.1f}"
            search, readings, converged, waves = held_run(corner, fclk, folder, name, start)
            figures = judge(search, readings, converged, waves)
            carried = spacing.sample_shift(search, readings)
            report(fclk, figures)
            if args.offset:
                offset, error = offset_figures(corner, folder, figures, readings[-1].vctrl)
                sim.figure("offset_ps", offset * 1e12)
                sim.figure("error_offset_ps", error * 1e12)
            if args.lanes:
                lanes = judge(*held_run(corner, fclk, folder, f"{name}_lanes", (readings[-1].vctrl, search.slope),
                                        lane_lines(corner, LANE_CODE)))
                change = lanes["deviations"] - figures["deviations"]
                print(f"line_spacing: {fclk / 1e9:.1f} GHz with four lanes on code {LANE_CODE}: error "
                      f"{lanes['error'] * 1e12:.3f} ps against {figures['error'] * 1e12:.3f} ps, deviations moved by "
                      + " ".join(f"{value * 1e12:+.3f}" for value in change) + " ps", flush=True)
                sim.figure("lanes_change_ps", spacing.worst(change) * 1e12)
    except (sim.SimulationError, ValueError) as error:
        sim.fail(str(error))


if __name__ == "__main__":
    main()
