#!/usr/bin/env python3
"""Band hop up and down on transistors."""

import argparse
import sys
from concurrent.futures import ProcessPoolExecutor
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))
from dll import decks, line, measure, sim  # noqa: E402

STROBES = ("band0", "band1", "preset_up", "preset_dn", "pd_hold")
# Lock points past the threshold that fires each hop, in x, with room for the loop's static error
HOPS = {"up": (1, 2, 1.10), "down": (2, 1, -0.10)}
# First guess of the line delay at each lock point, from the typical band plan
GUESS = {"up": 250e-12, "down": 225e-12}
# Clock periods in one clk_ctrl period
CTRL_DIVIDE = 16
# Time the loop gets to settle at the lock point before its vctrl is taken as the hop runs' start. In 25 ns runs the
# mean vctrl over 12 to 15 ns lay 0.1 to 1.8 mV from that over 22 to 25 ns at every corner, under 0.5 ps of line
# delay, with the pump's servos still settling.
LOCK_TIME = 15e-9
# The hop run's timer: current at the hop flip-flop's full output, capacitor and resistor (1 us, 1 V full scale)
TIMER = (1e-6, 1e-12, 1e6)


def options():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--corner", default="tt")
    parser.add_argument("--blocks", help="another folder of block netlists, for bring-up")
    parser.add_argument("--arm-ns", type=float, default=2.0, help="time at which the strobe logic leaves reset")
    parser.add_argument("--after-ns", type=float, default=14.0, help="time simulated after the latest hop")
    return parser.parse_args()


def strobe_logic(corner, direction, arm_at):
    """Kit flip-flops on clk_ctrl that hop on the first clk_ctrl edge with the threshold crossed, as the controller.

    The hop flip-flop holds once set. The strobe (preset and pump hold) lasts exactly one clk_ctrl cycle. With
    arm_at None the logic stays in reset: the null hop, the same run with no band change.
    """
    level = decks.pwl([(0, 0), (arm_at, 0), (arm_at + 100e-12, corner.vdd)]) if arm_at is not None else "0"
    request = "cmp_hi" if direction == "up" else "cmp_lo"
    low, high = ("hop_n", "hop") if direction == "up" else ("hop", "hop_n")
    preset = "preset_up" if direction == "up" else "preset_dn"
    idle = "preset_dn" if direction == "up" else "preset_up"
    return ["", "* hop logic on clk_ctrl", f"varm arm 0 {level}",
            f"xhold_or hop_d {request} hop vdd 0 sg13g2_or2_1",
            "xhop hop hop_n clk_ctrl hop_d arm vdd 0 sg13g2_dfrbp_1",
            "xdone done done_n clk_ctrl hop arm vdd 0 sg13g2_dfrbp_1",
            "xstrobe strobe hop done_n vdd 0 sg13g2_and2_1",
            f"xband0 band0 {low} vdd 0 sg13g2_buf_1",
            f"xband1 band1 {high} vdd 0 sg13g2_buf_1",
            f"x{preset} {preset} strobe vdd 0 sg13g2_buf_1",
            "xpd_hold pd_hold strobe vdd 0 sg13g2_buf_1",
            f"v{idle} {idle} 0 0"]


def hop_run(corner, fclk, direction, vctrl, stop, folder, args, arm_at=None, name="hop", judged=None):
    """A run from a preset vctrl, whose strobe logic leaves reset at arm_at, or never.

    With judged, the run ends that long and one clock period after the hop, or at stop if there is no hop: 1 uA
    from the hop flip-flop's output into 1 pF and 1 Mohm times it for a ngspice stop condition. The resistor keeps
    the timer near zero in the operating point, where the flip-flop's output sits a little above zero.
    """
    period = 1.0 / fclk
    enable = decks.pwl([(0, 0), (1e-9, 0), (1.1e-9, corner.vdd)])
    deck = decks.Deck(corner, fclk, stop, blocks=args.blocks, step=period / 60,
                      sources={name: None for name in STROBES} | {"pd_en": enable}, initial={"vctrl": vctrl})
    deck.extra += strobe_logic(corner, direction, arm_at)
    deck.saves = deck.saves + ["v(ck_p)", "v(ck_n)", "v(clk_ctrl)"] + [f"v({name})" for name in STROBES]
    if judged is not None:
        deck.extra += ["* time since the hop, for the stop condition",
                       f"bhop_timer 0 hop_timer i={TIMER[0]:g}*v(hop)/{corner.vdd:.4g}",
                       f"chop_timer hop_timer 0 {TIMER[1]:g}", f"rhop_timer hop_timer 0 {TIMER[2]:g}"]
        tau = TIMER[1] * TIMER[2]
        level = TIMER[0] * TIMER[2] * (1.0 - np.exp(-(judged + period) / tau))
        deck.before_tran = [f"stop when v(hop_timer) > {level:.6g}"]
    return deck.run(name.replace("_", " "), name, folder)


def settled_vctrl(corner, fclk, direction, x_lock, folder, args):
    """vctrl where the loop settles at fclk in the old band, which must lie past the hop's threshold."""
    waves = hop_run(corner, fclk, direction, decks.window(corner.vdd, x_lock), LOCK_TIME, folder, args,
                    name=f"hop_{direction}_lock")
    time, vctrl = waves["time"], waves["v(vctrl)"]
    settled = float(np.mean(vctrl[time > LOCK_TIME - 3e-9]))
    x = (settled / corner.vdd - decks.X_LO) / (decks.X_HI - decks.X_LO)
    print(f"hop {direction}: loop settles at vctrl {settled * 1e3:.1f} mV, x {x:.3f}", flush=True)
    if (direction == "up" and x <= 1.0) or (direction == "down" and x >= 0.0):
        raise sim.SimulationError(f"hop {direction}: the loop settles at x {x:.3f}, inside the window, so no "
                                  "threshold would fire the hop")
    return settled


def strobe_time(waves, corner, direction):
    """When the preset strobe rose, and how long it lasted; None for a run that ends before a whole strobe."""
    preset = waves["v(preset_up)" if direction == "up" else "v(preset_dn)"]
    rises = measure.crossings(waves["time"], preset, corner.vdd / 2, "rise")
    falls = measure.crossings(waves["time"], preset, corner.vdd / 2, "fall")
    if len(rises) <= 1 and len(falls) == 0:
        return None
    if len(rises) != 1 or len(falls) != 1 or falls[0] < rises[0]:
        raise sim.SimulationError(f"hop {direction}: {len(rises)} preset strobes rose and {len(falls)} fell, "
                                  "one of each expected")
    return rises[0], falls[0] - rises[0]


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
            before = offsets[(stamps > hop_at - 3e-9) & (stamps < hop_at)]
            shifted = offsets[stamps >= hop_at]
            if len(before) == 0 or len(shifted) == 0:
                raise sim.SimulationError(f"{name} has no {edge} edge before or after the hop")
            reference = np.angle(np.mean(np.exp(2j * np.pi * before / period))) * period / (2 * np.pi)
            shifted = (shifted - reference + period / 2) % period - period / 2
            worst = max(worst, float(np.max(np.abs(shifted))))
        window = time > hop_at - 2 * period
        count += measure.glitches(time[window], plus[window], minus[window], period, min_swing=0.2)
    return worst, count


def one_hop(corner, folder, args, direction, null=True):
    """Settle just past a threshold and hop with the vctrl preset, then, for the null hop, run the same with no
    band change."""
    band, new_band, x_lock = HOPS[direction]
    delay, _ = line.settled_point(corner, folder, band, x_lock, GUESS[direction], args.blocks,
                                  f"line_band{band}_x{x_lock:g}")
    fclk = 1.0 / (2 * delay)
    period = 1.0 / fclk
    print(f"hop {direction}: {fclk / 1e9:.3f} GHz locks band {band} at x {x_lock:g}, hop to band {new_band}",
          flush=True)
    vctrl = settled_vctrl(corner, fclk, direction, x_lock, folder, args)
    arm_at = args.arm_ns * 1e-9
    after = args.after_ns * 1e-9
    # Room for the second clk_ctrl edge after the arm, the latest that can fire the hop; the run itself ends the
    # judged time after its strobe
    latest = arm_at + (2 * CTRL_DIVIDE + 2) * period + after
    waves = hop_run(corner, fclk, direction, vctrl, latest, folder, args, arm_at, f"hop_{direction}", judged=after)
    strobe = strobe_time(waves, corner, direction)
    if strobe is None:
        raise sim.SimulationError(f"hop {direction}: no whole preset strobe in the run")
    hop_at, width = strobe
    print(f"hop {direction}: strobe at {hop_at * 1e9:.2f} ns for {width * 1e9:.2f} ns", flush=True)
    if hop_at > waves["time"][-1] - after + 1e-12:
        raise sim.SimulationError(f"hop {direction} fired too late to be judged")
    error, count = judge(waves, period, hop_at)
    print(f"hop {direction}: largest phase shift {error * 1e12:.2f} ps, {count} glitches", flush=True)
    if not null:
        return error, count, None
    quiet = hop_run(corner, fclk, direction, vctrl, float(waves["time"][-1]), folder, args, name=f"hop_{direction}_null")
    null_error, null_count = judge(quiet, period, hop_at)
    print(f"hop {direction}: null hop {null_error * 1e12:.2f} ps, {null_count} glitches", flush=True)
    return error, count, null_error


def main():
    args = options()
    corner = sim.from_environment(args.corner)
    folder = sim.bench_folder("hop", corner)
    print(f"hop: corner {corner.name}, runs in {folder}", flush=True)
    try:
        # One null hop serves both directions: it shows what the bench reads with no hop at all. The two
        # directions share no run, so they run side by side, one ngspice each.
        with ProcessPoolExecutor(2) as pool:
            runs = [pool.submit(one_hop, corner, folder, args, "up"),
                    pool.submit(one_hop, corner, folder, args, "down", null=False)]
            results = [run.result() for run in runs]
    except (sim.SimulationError, ValueError) as error:
        sim.fail(str(error))
    for error, count, _ in results:
        sim.figure("phase_error_ps", error * 1e12)
        sim.figure("glitches", count)
    sim.figure("null_error_ps", results[0][2] * 1e12)


if __name__ == "__main__":
    main()
