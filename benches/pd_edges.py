"""Detector and pump on the line's own edges"""

import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))
sys.path.insert(0, str(Path(__file__).resolve().parent))
import pd_pump  # noqa: E402
from dll import blocks, decks, line, measure, sim  # noqa: E402

# Inputs of the detector and the buffer outputs of a line point run that drive them; b4 drives fb inverted
INPUTS = {"ref_p": "v(ph0_p)", "ref_n": "v(ph0_n)", "fb_p": "v(xdll.ph4_n)", "fb_n": "v(xdll.ph4_p)",
          "smp_p": "v(ph2_p)", "smp_n": "v(ph2_n)"}
# Playback grid of the tiled inputs
STEP = 2e-12
# The tile starts an eighth of a period before a b0 rising edge, where no detector input has an edge
TILE_LEAD = 1 / 8


def clock_period(waves):
    """The clock period at the end of a line point run, from its last three b0 rising edges (s)."""
    rises = measure.diff_edges(waves["time"], waves["v(ph0_p)"], waves["v(ph0_n)"], "rise")
    if rises.size < 3:
        raise sim.SimulationError("the line point run holds fewer than three b0 rising edges")
    return float(np.mean(np.diff(rises[-3:])))


def tile(time, waves, period):
    """One settled period of each detector input from a line point run, from an eighth of a period before the
    run's second-last b0 rising edge, and the error of that edge (s): (inputs on their own time axis, error).
    """
    time = np.asarray(time, dtype=float)
    rises = measure.diff_edges(time, waves["v(ph0_p)"], waves["v(ph0_n)"], "rise")
    falls = measure.diff_edges(time, waves["v(xdll.ph4_p)"], waves["v(xdll.ph4_n)"], "fall")
    if rises.size < 3:
        raise sim.SimulationError("the line point run holds fewer than three b0 rising edges")
    origin = rises[-2] - TILE_LEAD * period
    if origin < time[0] or origin + period > time[-1]:
        raise sim.SimulationError("the line point run does not hold a whole period about its second-last b0 edge")
    error = float(measure.cycle_errors(rises[-2:-1], falls, period)[0])
    if not np.isfinite(error):
        raise sim.SimulationError("no b4 falling edge pairs with the line point run's second-last b0 edge")
    grid = np.linspace(0.0, period, int(round(4 * period / STEP)), endpoint=False)
    inputs = {node: np.interp(origin + grid, time, np.asarray(waves[name], dtype=float))
              for node, name in INPUTS.items()}
    return grid, inputs, error


def playback(grid, inputs, error, period, cycle_errors_ps, stop):
    """The tiled inputs repeated from time zero to stop, the reference rising at START + k T, and the feedback of
    cycle k shifted so that it is late on reference edge k + 1 by that cycle's error (ps).

    Each cycle's shift holds from a quarter period before its reference edge, where the feedback is flat.
    """
    time = np.arange(0.0, stop + STEP, STEP)
    lead = TILE_LEAD * period
    cycle = np.floor((time - pd_pump.START + period / 4) / period).astype(int) - 1
    shift = np.zeros_like(time)
    inside = (cycle >= 0) & (cycle < len(cycle_errors_ps))
    shift[inside] = np.asarray(cycle_errors_ps, dtype=float)[cycle[inside]] * 1e-12 - error
    found = {}
    for node, values in inputs.items():
        moved = shift if node.startswith("fb") else 0.0
        phase = np.mod(time - pd_pump.START - moved + lead, period)
        found[f"v({node})"] = np.interp(phase, grid, values, period=period)
    return time, found


def charge_runs(corner, folder, time, waves, period, levels, errors_ps=pd_pump.MODEL_ERRORS_PS, history=None):
    """(applied error, charge, late width, early width) of every error at each control level, with the detector
    driven by one settled period of a line point run's b0, b4 and b2, tiled.

    The detector and pump run together at the level nearest mid-window and the pump alone at the others, as in
    the detector and pump bench. nbias comes from the bench's own bias. A history, the errors (ps) and vctrl path
    of a loop run (see loop_path), is played first, from the pump's operating point at the path's start, and then
    serves one level alone.
    """
    errors_before, path = history if history is not None else ((), None)
    if history is not None and len(levels) != 1:
        raise ValueError(f"a loop's history serves one level, not {len(levels)}")
    cycles, _ = pd_pump.schedule(errors_ps, errors_before)
    middle = min(levels, key=lambda level: abs(level - pd_pump.MIDDLE))
    grid, inputs, error = tile(time, waves, period)
    print(f"pd_edges: corner {corner.name}, {1 / period / 1e9:.3f} GHz, the line's own b0, b4 and b2 "
          f"(error {error * 1e12:+.2f} ps as run), x {', '.join(map(str, levels))}, {len(cycles)} cycles", flush=True)
    stop = pd_pump.START + (len(cycles) + 1) * period
    played_time, played = playback(grid, inputs, error, period, cycles, stop)

    # detector state at the inputs' first levels
    bias = [*pd_pump.head(corner, "bias"), decks.OPTIONS]
    sim.run("\n".join(bias + decks.op_control("edges_bias.txt")), "edges_bias", folder, analysis="op")
    nbias = decks.read_op(folder / "edges_bias.txt")["nbias"]
    levels_at_zero = {node: float(values[0]) for node, values in
                      ((name[2:-1], wave) for name, wave in played.items())} | {"nbias": nbias}
    models = [*sim.header_lines(corner), *sim.netlist_lines()]
    detector = decks.detector_state(corner, models, levels_at_zero, folder) | {"nbias": nbias}

    # detector and pump on the played inputs
    part = pd_pump.pump_point(corner, detector, folder, middle, path)
    lines = [*pd_pump.head(corner, "detector and pump on the line's own edges"),
             *pd_pump.recorded_sources(played_time, played, tuple(INPUTS)),
             f"ven pd_en 0 pwl(0 0 {pd_pump.ENABLE:.6g} 0 {pd_pump.ENABLE + 50e-12:.6g} {{vdd}})", pd_pump.DETECTOR,
             pd_pump.PUMP, pd_pump.vctrl_source(middle, path), decks.OPTIONS, *pd_pump.initial_lines(part)]
    run_time, run = pd_pump.transient(lines, stop, period, f"pd_edges_{middle * 100:03.0f}", folder, pd_pump.SAVES)
    edges = [pd_pump.differential(run, node) for node in ("ref", "fb", "late", "early")]

    return pd_pump.level_figures(corner, period, detector, folder, "pd_edges", (levels, middle), (run_time, run),
                                 edges, errors_ps, stop, errors_before, digits=3)


def loop_path(time, vctrl, first_edge, cycles, period, target, spacing=50e-12):
    """(time, V) points of a loop run's vctrl through its cycles, and then to the target level in 0.5 ns, on the
    playback's time: the reference edge of the loop's first cycle falls on the playback's second reference edge,
    which meets the first cycle's feedback. The path starts where the loop's vctrl stood one period before it.

    The pump's common-node servos settle over about 1 us from their operating point, so its zero-error charge at
    the end of a loop run depends on where vctrl started and how it moved.
    """
    time, vctrl = np.asarray(time, dtype=float), np.asarray(vctrl, dtype=float)
    shift = first_edge - (pd_pump.START + period)
    end = pd_pump.START + cycles * period
    if time.ndim != 1 or time.size < 2 or vctrl.shape != time.shape or not np.all(np.isfinite(vctrl)) \
            or np.any(np.diff(time) <= 0):
        raise sim.SimulationError("the loop's vctrl is empty, unordered or holds a non-number")
    if shift < time[0] or shift + end > time[-1] + period:
        raise sim.SimulationError(f"the loop run does not hold vctrl over its {cycles} cycles")
    grid = np.append(np.arange(0.0, end, spacing), end)
    values = np.interp(grid + shift, time, vctrl)
    return [(float(at), float(value)) for at, value in zip(grid, values)] + [(end + 0.5e-9, float(target))]


def model_figures(corner, folder, point, levels, history=None):
    """Gain (A), charge at zero error (C) at each level, the mean reset width (s) and the clock period (s), for the
    loop model, of the detector and pump on the edges of a line point run, clocked as its last cycles, and after
    a loop's history if given (see charge_runs)."""
    period = clock_period(point)
    found = charge_runs(corner, folder, point["time"], point, period, levels, history=history)
    errors = list(pd_pump.MODEL_ERRORS_PS)
    gains, zeros, widths = [], [], []
    for level in levels:
        rows = found[level]
        gain, offset = pd_pump.gain_and_offset(errors, [charge for _, charge, _, _ in rows])
        if offset is None:
            raise ValueError(f"the gain has the wrong sign at x = {level:g} ({gain:.1f} uA)")
        _, charge, late_width, early_width = rows[errors.index(0)]
        gains.append(gain * 1e-6)
        zeros.append(charge * 1e-15)
        widths.append((late_width + early_width) / 2 * 1e-12)
    return {"gain": np.array(gains), "charge_zero": np.array(zeros), "reset_width": float(np.mean(widths)),
            "period": period}


def period_run_figures(corner, fclk, folder, levels):
    """The figures of model_figures on the edges of the period slope's run, band 1 mid-window 5 % above its lock
    period, which the model and hop benches make anyway."""
    return model_figures(corner, folder, line.load(folder / f"{blocks.PERIOD_RUN}.txt"), levels)
