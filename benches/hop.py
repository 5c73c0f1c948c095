#!/usr/bin/env python3
"""Band hop up and down on transistors, against the model."""

import argparse
import pickle
import sys
from concurrent.futures import ProcessPoolExecutor
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))
sys.path.insert(0, str(Path(__file__).resolve().parent))
import pd_edges  # noqa: E402
from dll import band_bus, blocks, decks, line, measure, model, sim  # noqa: E402

STROBES = ("band0", "band1", "preset_up", "preset_dn", "pd_hold")
# Old band, new band and lock point past the threshold that fires each hop, in x, with room for the static error
HOPS = {"up": (1, 2, 1.10), "down": (2, 1, -0.10)}
BANDS = tuple(old for old, _, _ in HOPS.values())
# Clock periods in one clk_ctrl period
CTRL_DIVIDE = 16
# Judged time after a hop (the hop down's slow tail lasts about 7 ns), and the reference taken before it
JUDGED = 14e-9
REFERENCE = 3e-9
ENABLE_AT = 1.0e-9
# Time from pd_en to the reference window before the null hop or the hop down. The loop starts at the lock point
# that the line points predict and settles with a time constant of about 9 ns.
SETTLE = 8e-9
# The hop run's timer: current at the hop flip-flop's full output, capacitor and resistor (1 us, 1 V full scale)
TIMER = (1e-6, 1e-12, 1e6)
# Share of the transistors' largest shift, or of 15 ps where that is smaller, that the model's difference is judged
# against
AGREEMENT_FLOOR = 15e-12
# The pump's charge per cycle comes from one level, mid-window: the hops sit at both window ends, and a shift through
# a hop does not depend on the static offset that the level moves
PUMP_LEVELS = (0.5,)
MODEL_SETTLE_CYCLES = 800
# The line's delay follows the clock period by about 0.12 ps a ps (tt, band 1), so a band measured off its lock
# clock is measured again at the clock that this slope predicts rather than at the lock clock it gave
PRIOR_SLOPE = 0.12
# Largest distance of a hop's clock from the clock its band was measured at. The lock point taken from a band held
# 3 % off its clock started the loop 3 ps off at slow, and the loop's 12 ns settling then ran through the null window
CLOCK_TOLERANCE = 0.01
CLOCK_ATTEMPTS = 4


def options():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--corner", default="tt")
    parser.add_argument("--blocks", help="another folder of block netlists, for bring-up")
    return parser.parse_args()


def strobe_logic(corner, direction, arm_at, primed):
    """Kit flip-flops on clk_ctrl that hop as the controller does.

    The threshold flag from vc_window is captured in one flip-flop and kept in a second, and the hop fires on the
    first clk_ctrl edge after the arm at which both hold it, so on the second edge that saw the threshold crossed.
    The hop flip-flop holds once set, and the strobe (preset and pump hold) lasts exactly one clk_ctrl cycle. The
    band bus is Gray-coded, so the hop between bands 1 and 2 moves band1 alone.

    Both flip-flops store the flag inverted. With primed, they are held in reset, which reads as the flag seen,
    until the arm, as after the many cycles that a lock past the threshold would have shown it. The operating point
    starts every flip-flop in an arbitrary state, and three clk_ctrl periods would pass before the flag came through.
    """
    level = decks.pwl([(0, 0), (arm_at, 0), (arm_at + 100e-12, corner.vdd)])
    request = "cmp_hi" if direction == "up" else "cmp_lo"
    old, new = (band_bus.code(band) for band in HOPS[direction][:2])
    if old & 1 != new & 1:
        raise sim.SimulationError(f"hop {direction}: the strobe logic drives band1 alone")
    band1 = "hop" if (new >> 1) else "hop_n"
    preset = "preset_up" if direction == "up" else "preset_dn"
    idle = "preset_dn" if direction == "up" else "preset_up"
    prime = "arm" if primed else "vdd"
    return ["", "* hop logic on clk_ctrl", f"varm arm 0 {level}",
            f"xrequest request_n {request} vdd 0 sg13g2_inv_1",
            f"xcapture missed missed_n clk_ctrl request_n {prime} vdd 0 sg13g2_dfrbp_1",
            f"xbefore missed_before kept_n clk_ctrl missed {prime} vdd 0 sg13g2_dfrbp_1",
            "xboth both missed missed_before vdd 0 sg13g2_nor2_1",
            "xhold_or hop_d both hop vdd 0 sg13g2_or2_1",
            "xhop hop hop_n clk_ctrl hop_d arm vdd 0 sg13g2_dfrbp_1",
            "xdone done done_n clk_ctrl hop arm vdd 0 sg13g2_dfrbp_1",
            "xstrobe strobe hop done_n vdd 0 sg13g2_and2_1",
            f"vband0 band0 0 {corner.vdd * (old & 1)}",
            f"xband1 band1 {band1} vdd 0 sg13g2_buf_1",
            f"x{preset} {preset} strobe vdd 0 sg13g2_buf_1",
            "xpd_hold pd_hold strobe vdd 0 sg13g2_buf_1",
            f"v{idle} {idle} 0 0"]


def threshold_seen(waves, corner, direction, hop_at):
    """Whether vc_window's flag was high through the clk_ctrl period before the hop's edge, so that its last two
    samples saw the threshold crossed."""
    time = waves["time"]
    edges = measure.crossings(time, waves["v(clk_ctrl)"], corner.vdd / 2, "rise")
    edges = edges[edges < hop_at]
    if edges.size < 2:
        return False
    flag = waves["v(cmp_hi)" if direction == "up" else "v(cmp_lo)"]
    # From a quarter period after the edge before, past the flip-flop's own clock-to-output delay
    window = (time > edges[-2] + 0.25 * (edges[-1] - edges[-2])) & (time < edges[-1])
    return bool(np.any(window) and np.min(flag[window]) > corner.vdd / 2)


def hop_run(corner, fclk, direction, vctrl, arm_at, latest, folder, args, primed):
    """A run from a preset vctrl whose strobe logic leaves reset at arm_at and hops at the next clk_ctrl edge.

    The run ends the judged time and one clock period after the hop, or at latest if there is none: 1 uA from the
    hop flip-flop's output into 1 pF and 1 Mohm times it for a ngspice stop condition. The resistor keeps the timer
    near zero in the operating point, where the flip-flop's output sits a little above zero.
    """
    period = 1.0 / fclk
    enable = decks.pwl([(0, 0), (ENABLE_AT, 0), (ENABLE_AT + 100e-12, corner.vdd)])
    # Fifty steps a cycle, the least that the phases need
    deck = decks.Deck(corner, fclk, latest, blocks=args.blocks, step=period / 50,
                      sources={name: None for name in STROBES} | {"pd_en": enable}, initial={"vctrl": vctrl})
    deck.extra += strobe_logic(corner, direction, arm_at, primed)
    deck.saves = deck.saves + ["v(ck_p)", "v(ck_n)", "v(clk_ctrl)", "v(cmp_hi)", "v(cmp_lo)"] + [
        f"v({name})" for name in STROBES]
    tau = TIMER[1] * TIMER[2]
    level = TIMER[0] * TIMER[2] * (1.0 - np.exp(-(JUDGED + period) / tau))
    deck.extra += ["* time since the hop, for the stop condition",
                   f"bhop_timer 0 hop_timer i={TIMER[0]:g}*v(hop)/{corner.vdd:.4g}",
                   f"chop_timer hop_timer 0 {TIMER[1]:g}", f"rhop_timer hop_timer 0 {TIMER[2]:g}"]
    deck.before_tran = [f"stop when v(hop_timer) > {level:.6g}"]
    return deck.run(f"hop {direction}", f"hop_{direction}", folder)


def strobe_time(waves, corner, direction):
    """When the preset strobe rose, and how long it lasted."""
    preset = waves["v(preset_up)" if direction == "up" else "v(preset_dn)"]
    rises = measure.crossings(waves["time"], preset, corner.vdd / 2, "rise")
    falls = measure.crossings(waves["time"], preset, corner.vdd / 2, "fall")
    if len(rises) != 1 or len(falls) != 1 or falls[0] < rises[0]:
        raise sim.SimulationError(f"hop {direction}: {len(rises)} preset strobes rose and {len(falls)} fell, "
                                  "one of each expected")
    return rises[0], falls[0] - rises[0]


def judge(waves, period, mark, until=None):
    """Largest shift of any phase against the forwarded clock after a mark (and before until), from its mean over
    the 3 ns before the mark, and glitches on every phase from two periods before the mark."""
    time = waves["time"]
    until = time[-1] if until is None else until
    clock = measure.diff_edges(time, waves["v(ck_p)"], waves["v(ck_n)"], "rise")
    worst = 0.0
    count = 0
    for name in ("ph0", "ph1", "ph2", "ph3", "xdll.ph4"):
        plus, minus = waves[f"v({name}_p)"], waves[f"v({name}_n)"]
        for edge in ("rise", "fall"):
            edges = measure.diff_edges(time, plus, minus, edge)
            edges = edges[(edges > clock[0]) & (edges < until)]
            offsets = np.array([edge_time - clock[clock <= edge_time][-1] for edge_time in edges])
            before = offsets[(edges > mark - REFERENCE) & (edges < mark)]
            shifted = offsets[edges >= mark]
            if len(before) == 0 or len(shifted) == 0:
                raise sim.SimulationError(f"{name} has no {edge} edge before or after {mark * 1e9:.2f} ns")
            reference = np.angle(np.mean(np.exp(2j * np.pi * before / period))) * period / (2 * np.pi)
            shifted = (shifted - reference + period / 2) % period - period / 2
            worst = max(worst, float(np.max(np.abs(shifted))))
        window = (time > mark - 2 * period) & (time < until)
        count += measure.glitches(time[window], plus[window], minus[window], period, min_swing=0.2)
    return worst, count


def loop_shift(waves, period, mark, until):
    """Reference edges and the shift of the detector's error (b4 falling against b0 rising) from its mean over the
    3 ns before the mark, for each cycle from the mark to until."""
    time = waves["time"]
    ref = measure.diff_edges(time, waves["v(ph0_p)"], waves["v(ph0_n)"], "rise")
    feedback = measure.diff_edges(time, waves["v(xdll.ph4_p)"], waves["v(xdll.ph4_n)"], "fall")
    ref = ref[(ref > ENABLE_AT + period) & (ref < min(until, time[-1] - period / 2))]
    errors = measure.cycle_errors(ref, feedback, period)
    before = errors[(ref > mark - REFERENCE) & (ref < mark)]
    after = ref >= mark
    if before.size == 0 or not np.any(after) or not np.all(np.isfinite(errors[after])):
        raise sim.SimulationError(f"no detector error before or after {mark * 1e9:.2f} ns")
    return ref[after], errors[after] - np.mean(before)


def model_shift(params, fclk, direction, cycles, phase, reference_cycles):
    """The model's shift of its error through the hop, from its own lock point, one value per reference cycle from
    the first reference edge after the strobe.

    phase is the time from the strobe to that edge. Transistor cycle n pairs reference edge n with the feedback
    edge launched a period earlier, which crosses the middle of the line about three quarters of a period before
    edge n, so the band and preset waves are read at that time.
    """
    old, new, _ = HOPS[direction]
    period = 1.0 / fclk
    core = model.Core(params, fclk, band=old, vctrl=params.lock_vctrl(old, period, params.temp_ref))
    for _ in range(MODEL_SETTLE_CYCLES):
        core.step()
    before = [core.step() for _ in range(reference_cycles)]
    elapsed = phase - 0.75 * period
    core.change_band(new, elapsed)
    core.start_preset("up" if direction == "up" else "dn", elapsed)
    errors = [core.step(pd_hold=True) for _ in range(CTRL_DIVIDE)]
    core.end_preset()
    errors += [core.step() for _ in range(cycles - CTRL_DIVIDE)]
    return np.array(errors[:cycles]) - np.mean(before)


def difference(model_shifts, measured_shifts):
    """Largest difference of the two shift trajectories as a share of the measured largest shift, or of 15 ps
    where that is smaller (%)."""
    model_shifts = np.asarray(model_shifts, dtype=float)
    measured_shifts = np.asarray(measured_shifts, dtype=float)
    if model_shifts.shape != measured_shifts.shape or model_shifts.size == 0:
        raise sim.SimulationError("the model's and the transistors' trajectories differ in length or are empty")
    if not np.all(np.isfinite(model_shifts)) or not np.all(np.isfinite(measured_shifts)):
        raise sim.SimulationError("a hop trajectory holds a non-number")
    scale = max(float(np.max(np.abs(measured_shifts))), AGREEMENT_FLOOR)
    return 100.0 * float(np.max(np.abs(model_shifts - measured_shifts))) / scale


def line_points(corner, folder, blocks_folder=None):
    """The old band of each hop at both window ends, clocked at its hop's own clock, and that clock's period.

    A band is measured at the clock that the design plan (or the band before) gives, and again where its hop's clock
    lies more than 1 % away, at the clock that the delay's slope against the period predicts. The bands are held at
    the hop's clock because the line's delay follows the clock period too.
    """
    known = {}
    delays = np.full((model.BANDS, 2), np.nan)
    periods = np.full(model.BANDS, np.nan)
    for direction, (old, _, x) in HOPS.items():
        if known:
            ends = np.array([line.guess(known, old, end) for end in (0.0, 1.0)])
        else:
            ends = np.array([blocks.FIRST_ESTIMATE * (1 - line.BETA / 2) / (line.RATIO ** old * (1 - line.BETA * end))
                             for end in (0.0, 1.0)])
        period = 1.0 / lock_clock(ends, x)
        for attempt in range(CLOCK_ATTEMPTS):
            ends = np.array([line.fixed_point(corner, folder, old, end, period, blocks_folder,
                                              f"hop_band{old}_x{end:g}" + ("_again" * attempt), blocks.LINE_DECK)
                             for end in (0.0, 1.0)])
            lock = 1.0 / lock_clock(ends, x)
            print(f"hop {direction}: band {old} {ends[0] * 1e12:.2f} to {ends[1] * 1e12:.2f} ps with a "
                  f"{period * 1e12:.1f} ps clock, x {x:g} locks at {lock * 1e12:.1f} ps", flush=True)
            if abs(lock - period) <= CLOCK_TOLERANCE * period:
                break
            period = line.extrapolate(period, lock / 2, PRIOR_SLOPE)[1]
        else:
            raise sim.SimulationError(f"hop {direction}: band {old} does not settle on a clock for x {x:g}")
        known[(old, 0.0)], known[(old, 1.0)] = ends
        delays[old], periods[old] = ends, period
    return delays, periods


def lock_clock(ends, x):
    """Clock at which a band with these delays at x = 0 and 1 locks at x, taking 1/D as linear in x."""
    inverse = 1.0 / np.asarray(ends, dtype=float)
    return (inverse[0] + x * (inverse[1] - inverse[0])) / 2.0


def lock_clocks(delays):
    """Clock of each hop, at which its old band locks at its x, taking 1/D as linear in x."""
    return {direction: lock_clock(delays[old], x) for direction, (old, _, x) in HOPS.items()}


def one_hop(corner, folder, args, direction, fclk, params, null):
    """A hop from the lock point just past its threshold. With null, the strobe logic is armed only after a null
    window as long as the judged time, which shows what the bench reads with no hop at all."""
    old, new, x_lock = HOPS[direction]
    period = 1.0 / fclk
    mark = ENABLE_AT + SETTLE + REFERENCE
    arm_at = mark + (JUDGED + period if null else 0.0)
    # The flag passes two flip-flops before the hop fires, and the divider's first clk_ctrl edge after the arm can
    # come up to a clk_ctrl period late, so the run may need three edges; the timer stops it once the hop is judged
    latest = arm_at + (3 * CTRL_DIVIDE + 2) * period + JUDGED + period
    print(f"hop {direction}: {fclk / 1e9:.3f} GHz locks band {old} at x {x_lock:g}, hop to band {new}, armed at "
          f"{arm_at * 1e9:.2f} ns", flush=True)
    waves = hop_run(corner, fclk, direction, decks.window(corner.vdd, x_lock), arm_at, latest, folder, args,
                    primed=not null)
    hop_at, width = strobe_time(waves, corner, direction)
    print(f"hop {direction}: strobe at {hop_at * 1e9:.2f} ns for {width * 1e9:.2f} ns", flush=True)
    if hop_at < arm_at or hop_at > waves["time"][-1] - JUDGED:
        raise sim.SimulationError(f"hop {direction} fired at {hop_at * 1e9:.2f} ns, outside the judged run")
    if not threshold_seen(waves, corner, direction, hop_at):
        raise sim.SimulationError(f"hop {direction} fired without vc_window's flag high over the clk_ctrl period "
                                  "before it")
    error, count = judge(waves, period, hop_at)
    print(f"hop {direction}: largest phase shift {error * 1e12:.2f} ps, {count} glitches", flush=True)
    null_error = None
    if null:
        null_error, null_count = judge(waves, period, mark, arm_at)
        print(f"hop {direction}: null window {mark * 1e9:.2f} to {arm_at * 1e9:.2f} ns: {null_error * 1e12:.2f} ps, "
              f"{null_count} glitches", flush=True)

    # model from its own lock point, with the strobe on the same cycle
    ref, measured = loop_shift(waves, period, hop_at, hop_at + JUDGED)
    reference_cycles = int(round(REFERENCE / period))
    modelled = model_shift(params, fclk, direction, measured.size, ref[0] - hop_at, reference_cycles)
    np.savetxt(folder / f"hop_{direction}_shift.txt", np.column_stack([ref - hop_at, measured, modelled]) * 1e12,
               fmt="%.4f", header="time from the strobe, shift of the detector error: transistors, model (ps)")
    share = difference(modelled, measured)
    worst = int(np.argmax(np.abs(modelled - measured)))
    print(f"hop {direction}: model against transistors: largest shift {np.max(np.abs(measured)) * 1e12:.2f} ps "
          f"(model {np.max(np.abs(modelled)) * 1e12:.2f} ps), largest difference "
          f"{abs(modelled[worst] - measured[worst]) * 1e12:.2f} ps at {(ref[worst] - hop_at) * 1e9:.2f} ns, "
          f"{share:.1f} %", flush=True)
    return error, count, null_error, share


def main():
    args = options()
    corner = sim.from_environment(args.corner)
    folder = sim.bench_folder("hop", corner)
    decks.count_fallbacks(folder, "hop")
    print(f"hop: corner {corner.name}, runs in {folder}", flush=True)
    try:
        delays, clocks = line_points(corner, folder, args.blocks)
        fclks = lock_clocks(delays)
        slope = blocks.period_slope(corner, folder, delays, args.blocks)
        params = blocks.measure(corner, fclks["up"], folder, pd_edges.period_run_figures, args.blocks,
                                line_bands={band: (delays[band], clocks[band]) for band in BANDS},
                                levels=PUMP_LEVELS, slope=slope)
        blocks.report(params)
        (folder / "params.pickle").write_bytes(pickle.dumps(params))
        # The two directions share no run, so they run side by side, one ngspice each
        with ProcessPoolExecutor(2) as pool:
            runs = [pool.submit(one_hop, corner, folder, args, direction, fclks[direction], params,
                                direction == "up") for direction in HOPS]
            results = [run.result() for run in runs]
    except (sim.SimulationError, model.ParameterError, ValueError) as error:
        sim.fail(str(error))
    for error, count, _, _ in results:
        sim.figure("phase_error_ps", error * 1e12)
        sim.figure("glitches", count)
    sim.figure("null_error_ps", results[0][2] * 1e12)
    for *_, share in results:
        sim.figure("model_difference_pct", share)


if __name__ == "__main__":
    main()
